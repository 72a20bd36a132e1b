"""The spine: device sweep -> fits -> anchors -> calculator -> Liberty at one use corner,
with the held-out check. Each stage's products land in one output folder."""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import arcs, calculator, devices, gates, heldout, reference
from .arcs import CellData
from .tables import ArcTable, Point
from .cells import cell_info
from .config import Config, Corner
from .kit import Kit
from .libheader import Header, read_header
from .liberty import LibraryContent, write_liberty


@dataclass
class SpineResult:
    corner: Corner
    extrapolated: bool
    out_dir: Path
    liberty: Path
    header: Header
    devices: devices.DeviceSet
    calc: calculator.ArcCalculator
    predicted: ArcTable
    cells: list[CellData]
    heldout: dict = field(default_factory=dict)       # Point -> (predicted, checked) ArcTables
    heldout_gate: gates.Gate | None = None
    cfg: Config | None = None
    heldout_gates: list = field(default_factory=list)    # one per arc class
    anchors: dict = field(default_factory=dict)          # Point -> the anchors' ArcTable

    @property
    def models(self) -> dict:
        return self.devices.models

    @property
    def spec_rows(self) -> list:
        return self.devices.spec_rows


def liberty_name(corner: Corner) -> str:
    return f"zavsat_{corner.name}"


def heldout_points(cfg: Config, corner: Corner) -> list[Point]:
    """The use corner, then the spec's held-out grid, then the configuration's extra points."""
    pts = [Point(corner.vdd_v, corner.temperature_c)]
    for p in heldout.grid_points(cfg) + [Point(v, t) for v, t in cfg.heldout_corners]:
        if p not in pts:
            pts.append(p)
    anchors = {(p[0], p[1]) for p in cfg.anchor_corners}
    for p in pts:
        if (p.vdd_v, p.temperature_c) in anchors:
            raise ValueError(f"held-out point {p} is an anchor: the fit has seen it")
    return pts


def heldout_gate(cfg: Config, pairs: dict) -> gates.Gate:
    pred = np.concatenate([np.ravel(pr.table(k)) for pr, ck in pairs.values() for k in ArcTable.KINDS])
    ref = np.concatenate([np.ravel(ck.table(k)) for pr, ck in pairs.values() for k in ArcTable.KINDS])
    return gates.worst_error(pred, ref, cfg.limits.heldout_worst_rel, cfg.limits.heldout_worst_abs_ns,
                             "heldout CK->Q (calculator vs independent direct runs)")


def build_calculator(cfg: Config, kit: Kit, cell: str, out_dir: Path, kit_spec: Path | None = None
                     ) -> calculator.ArcCalculator:
    """The calculator of one cell from the device fits and its anchors (replayed from the
    simulation cache where they were run before), saved beside the other outputs."""
    if cell != cfg.spine_flop:
        cell_info(cell)                 # an unknown cell is an error of its own
        raise ValueError(f"no calculator for {cell} in this release: only {cfg.spine_flop} is characterised")
    header = read_header(kit.liberty(cfg.shipped_liberty))
    dev = devices.extract_devices(cfg, kit, kit_spec, with_playback=False)
    info = cell_info(cell)
    anchors = arcs.run_flop_tables(cfg, kit, header, info, [Point(v, t) for v, t in cfg.anchor_corners])
    currents = devices.currents.CellCurrents.from_surfaces(dev.surfaces, dev.models)
    calc = calculator.fit(anchors, currents, calculator.output_drive(kit, cell, "Q", currents),
                          cfg.limits.heldout_worst_rel, cfg.heldout.max_anchor_points)
    calculator.save(Path(out_dir) / f"calculator_{cell}.json", calc)
    return calc


def adhoc_corner(cfg: Config, vdd_v: float, temperature_c: float) -> Corner:
    """A corner named from its supply and temperature, e.g. adhoc_1p00V_m10C."""
    extrapolated = cfg.check_operating_point(vdd_v, temperature_c)
    t = f"{temperature_c:g}".replace("-", "m").replace(".", "p")
    return Corner(f"adhoc_{vdd_v:.2f}V_{t}C".replace(".", "p"), cfg.process, vdd_v, temperature_c,
                  "typical", extrapolated)


def run_spine(cfg: Config, kit: Kit, out_dir: Path, corner_name: str | None = None,
              kit_spec: Path | None = None, faults: dict | None = None) -> SpineResult:
    corner = cfg.corner(corner_name or cfg.spine_corner)
    extrapolated = cfg.check_operating_point(corner.vdd_v, corner.temperature_c)
    if corner.process != cfg.process:
        raise ValueError(f"corner {corner.name} asks for process {corner.process}; this release has {cfg.process}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    header = read_header(kit.liberty(cfg.shipped_liberty))

    # stage 1: devices
    dev = devices.extract_devices(cfg, kit, kit_spec)
    devices.save(out_dir / "devices.json", dev)
    models = dev.models

    # stage 4: anchors, calculator, prediction at the use corner
    info = cell_info(cfg.spine_flop)
    anchor_pts = [Point(v, t) for v, t in cfg.anchor_corners]
    anchors = arcs.run_flop_tables(cfg, kit, header, info, anchor_pts)
    currents = devices.currents.CellCurrents.from_surfaces(dev.surfaces, models)
    drive = calculator.output_drive(kit, info.name, "Q", currents)
    calc = calculator.fit(anchors, currents, drive, cfg.limits.heldout_worst_rel, cfg.heldout.max_anchor_points)
    calculator.save(out_dir / f"calculator_{info.name}.json", calc)
    predicted = calc.predict(corner.vdd_v, corner.temperature_c)
    use = Point(corner.vdd_v, corner.temperature_c)
    flop = CellData(info, [predicted], arcs.run_pin_caps(cfg, kit, header, info, use))

    # stage 5: every other cell of the path, directly at the use corner
    comb = [arcs.run_comb_cell(cfg, kit, header, cell_info(c), use) for c in cfg.direct_cells]
    content = LibraryContent(liberty_name(corner), corner, [flop] + comb, extrapolated,
                             [f"{cfg.spine_flop} CK->Q: scaling calculator from device fits, "
                              f"anchors at {len(anchor_pts)} (VDD, T) points",
                              "other cells: direct transient runs at this corner"])
    lib = write_liberty(out_dir / f"{liberty_name(corner)}.lib", content, header, kit, faults)

    # held-out direct runs by the independent deck and measurement
    hp = heldout_points(cfg, corner)
    checked = reference.check_flop(cfg, kit, header, info, hp)
    pairs = {p: (calc.predict(p.vdd_v, p.temperature_c), checked[p]) for p in hp}
    res = SpineResult(corner, extrapolated, out_dir, lib, header, dev, calc, predicted,
                      [flop] + comb, pairs, heldout_gate(cfg, pairs), cfg,
                      heldout.class_gates(cfg, pairs, f"{info.name} CK->Q"), anchors)
    heldout.write_csv(out_dir / "heldout_summary.csv", heldout.summary(cfg, pairs))
    lo, hi = cfg.model_temperature_range_c
    flagged = sorted({p.temperature_c for p in pairs if not lo <= p.temperature_c <= hi})
    heldout.histograms(out_dir / "heldout_histograms.png", pairs,
                       f"{info.name} CK->Q, calculator vs independent direct runs, {len(pairs)} (VDD, T) points"
                       + (f"; EXTRAPOLATED: {', '.join(f'{t:g}' for t in flagged)} C" if flagged else ""))
    write_summary(res)
    return res


def write_verdict(res: SpineResult, failed: list) -> Path:
    """The run's verdict and its failed gates, added to summary.json."""
    path = res.out_dir / "summary.json"
    d = json.loads(path.read_text())
    d["verdict"] = "FAIL" if failed else "PASS"
    d["failed_gates"] = [{"name": g.name, "measured": g.measured, "limit": g.limit} for g in failed]
    path.write_text(json.dumps(d, indent=1))
    return path


def write_summary(res: SpineResult) -> Path:
    """Machine-readable figures of the run (summary.json beside the Liberty file)."""
    d = {
        "corner": asdict(res.corner), "extrapolated": res.extrapolated, "liberty": res.liberty.name,
        "devices": "devices.json",
        "anchor_residual_rel": res.calc.anchor_residual_rel,
        "heldout_gate": asdict(res.heldout_gate),
        "heldout": {f"{p.vdd_v}V_{p.temperature_c}C": {k: {"predicted": pr.table(k).tolist(),
                                                           "direct": ck.table(k).tolist()}
                                                       for k in ArcTable.KINDS}
                    for p, (pr, ck) in res.heldout.items()},
    }
    path = res.out_dir / "summary.json"
    path.write_text(json.dumps(d, indent=1))
    return path
