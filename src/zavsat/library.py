"""The library at one use corner: device sweep -> fits -> anchors -> calculator -> Liberty,
with the held-out check. Each stage's products land in one output folder."""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from .characterise import anchors as placing
from .characterise import arcs
from .calculator import scaling as calculator, heldout
from . import devices, gates
from .reference import flops, latches
from .characterise.arcs import CellData
from .tables import ArcTable, Point
from .cells import cell_info
from .config import Config, Corner
from .kit import Kit
from .libheader import Header, read_header
from .liberty.writer import LibraryContent, write_liberty


@dataclass
class FlopArc:
    """One arc of a sequential cell through the calculator (a flop's CLK->output through one
    data path; a latch's enable->Q and D->Q; a clock gate's CLK->GCLK): its anchors,
    calculator, the table it writes at the use corner, and its held-out pairs and gates."""
    info: object
    out: str
    path: object                     # cells.DataPath of a flop; None for the others
    anchors: dict
    calc: calculator.ArcCalculator
    predicted: ArcTable
    heldout: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)
    path_gates: list = field(default_factory=list)   # a merged scan arc: the other path's own runs
                                                     # against the written table (check_merged_paths)

    @property
    def related(self) -> str:
        return self.calc.template.related_pin

    @property
    def label(self) -> str:
        return self.predicted.label

    @property
    def primary(self) -> bool:
        """The cell's first arc: its clock's (or enable's) to its first output, not conditioned."""
        return (self.related in (self.info.clock, self.info.enable) and self.out == self.info.timed_outputs[0]
                and not self.predicted.when)

    @property
    def arc_class(self) -> str:
        return heldout.arc_class(self.info, self.related, self.out)

    @property
    def file_name(self) -> str:
        if self.path is not None:
            return calculator_file(self.info.name, self.out, self.path.name if self.predicted.when else "")
        return calculator_file(self.info.name, self.out, "" if self.primary else self.related, self.primary)


def calculator_file(cell: str, out: str = "Q", path: str = "", primary: bool | None = None) -> str:
    """calculator_<cell>.json for the cell's first arc (a flop's CLK->Q),
    calculator_<cell>__<out>[__<path or related pin>].json for the others."""
    if primary if primary is not None else (out == "Q" and not path):
        return f"calculator_{cell}.json"
    return f"calculator_{cell}__{out}" + (f"__{path}" if path else "") + ".json"


@dataclass
class LeftOut:
    """An arc, or a whole cell, left out of the written Liberty file: the accuracy gates
    its model missed (held-out, inversion, the shipped tables, a refused anchor fit)."""
    arc: str                         # an arc's label, or a cell's name for the whole cell
    gates: list

    def line(self) -> str:
        return f"{self.arc}: " + "; ".join(f"{g.name}: measured {g.measured:.6g}, limit {g.limit:.6g}"
                                           for g in self.gates)


@dataclass
class LibraryResult:
    corner: Corner
    extrapolated: bool
    out_dir: Path
    liberty: Path | None             # written by write_library, once the arcs' gates are known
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
    arcs: list = field(default_factory=list)             # every arc with a calculator (FlopArc), the lead flop's first
    refused: list = field(default_factory=list)          # LeftOut: the arcs whose anchor fit was refused
    all_cells: list = field(default_factory=list)        # every cell characterised (cells: those written)
    left_out: list = field(default_factory=list)         # LeftOut: arcs and cells not written
    cost: object = None                                  # runner.StageCost: each stage's ngspice runs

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


def heldout_gate(cfg: Config, pairs: dict, entries=None) -> gates.Gate:
    """Every kind together, over the entries run (every entry, or those of entries); a
    missing reference entry, tables that do not match or a prediction that is not finite
    fails it."""
    name = "heldout CK->Q (calculator vs independent direct runs)"
    try:
        found = [heldout.errors(pairs, k, entries)[1:] for k in ArcTable.KINDS]
        pred = np.concatenate([pr for pr, _ in found])
        ref = np.concatenate([ck for _, ck in found])
        return gates.worst_error(pred, ref, cfg.limits.heldout_worst_rel, cfg.limits.heldout_worst_abs_ns, name)
    except ValueError as exc:          # refused by errors() (MissingReference among them) or by the gate
        return gates.Gate(name, float("inf"), 1.0, False, f"({exc})")


def _fit(cfg: Config, kit: Kit, anchors: dict, currents, drive, cell: str, related: str, out: str, label: str,
         refused: list | None) -> calculator.ArcCalculator | None:
    """An arc's calculator. A refused fit raises, or with a refused list is recorded there
    (LeftOut: the failed gate with its measured anchor residual) and the arc gets none."""
    try:
        calc = calculator.fit(anchors, currents, drive, lambda k: cfg.heldout_rel(cell, related, out, k),
                              cfg.heldout.max_anchor_points)
        calc.netlist_sha256 = kit.netlist_digest(cell)
        return calc
    except calculator.AnchorFitError as exc:
        if refused is None:
            raise
        refused.append(LeftOut(label, [gates.Gate(f"calculator anchor fit {label}", exc.measured, exc.limit, False,
                                                  f"({exc})")]))
        return None


def _chosen(cell: str, names: list[str], arc: str | None) -> list[str]:
    """The arcs ("related->pin") to build: all, or the one named (an unknown one is an error)."""
    if arc is None:
        return names
    if arc not in names:
        raise calculator.CalculatorError(f"{cell} has no arc {arc!r}; its arcs: {', '.join(names)}")
    return [arc]


def flop_arcs(cfg: Config, kit: Kit, header: Header, cell: str, currents, refused: list | None = None,
              arc: str | None = None) -> list[FlopArc]:
    """Every CK->output arc of a flop (or the one named by arc, "CLK->Q"): anchors through
    each data path, and a calculator per arc. A scan flop's two paths are kept apart only
    where their anchors differ by more than the held-out tolerance; otherwise the D path
    stands for both."""
    from .cells import data_paths
    info = cell_info(cell)
    if info.kind != "flop":
        raise calculator.CalculatorError(f"{cell} is a {info.kind} cell: the calculator covers flops")
    outs = [o for o in info.timed_outputs
            if f"{info.clock}->{o}" in _chosen(cell, [f"{info.clock}->{o}" for o in info.timed_outputs], arc)]
    paths = data_paths(info)
    anchors = {}
    drives = {out: calculator.output_drive(kit, cell, out, currents) for out in outs}
    for out in outs:
        middles = None           # placed by the first data path's first fit, the same for the others
        for p in paths:
            def run(pts, entries, out=out, p=p):
                return arcs.run_flop_tables(cfg, kit, header, info, pts, out, p, entries)
            anchors[(out, p.name)], middles = placing.entry_anchors(cfg, currents, drives[out], run, middles)
    if paths_merge(anchors, outs, paths, cfg.limits.heldout_worst_rel):
        keep = [paths[0]]
        for out in outs:
            for t in anchors[(out, paths[0].name)].values():
                t.when, t.sdf_cond = "", ""
    else:
        keep = paths
    found = []
    for out in outs:
        drive = drives[out]
        for p in keep:
            a = anchors[(out, p.name)]
            when = next(iter(a.values())).when
            label = f"{cell} {info.clock}->{out}" + (f" when {when}" if when else "")
            calc = _fit(cfg, kit, a, currents, drive, cell, info.clock, out, label, refused)
            if calc is not None:
                found.append(FlopArc(info, out, p, a, calc, calc.template))
    return found


def level_arcs(cfg: Config, kit: Kit, header: Header, cell: str, currents, refused: list | None = None,
               arc: str | None = None) -> list[FlopArc]:
    """Every arc of a latch (enable->Q, D->Q) or a clock gate (CLK->GCLK), or the one named
    by arc: anchors and a calculator each, the same calculator as the flops'."""
    info = cell_info(cell)
    found = []
    specs = arcs.level_arcs(info)
    names = _chosen(cell, [f"{s.related}->{s.out}" for s in specs], arc)
    for spec in [s for s in specs if f"{s.related}->{s.out}" in names]:
        drive = calculator.output_drive(kit, cell, spec.out, currents)

        def run(pts, entries, spec=spec):
            return arcs.run_level_tables(cfg, kit, header, info, spec, pts, entries)
        a, _ = placing.entry_anchors(cfg, currents, drive, run)
        calc = _fit(cfg, kit, a, currents, drive, cell, spec.related, spec.out, f"{cell} {spec.related}->{spec.out}",
                    refused)
        if calc is not None:
            found.append(FlopArc(info, spec.out, None, a, calc, calc.template))
    return found


def cell_arcs(cfg: Config, kit: Kit, header: Header, cell: str, currents, refused: list | None = None,
              arc: str | None = None) -> list[FlopArc]:
    """Every calculated arc of one sequential cell, its first arc first (or the one named by
    arc, "related->pin"). refused: as _fit."""
    info = cell_info(cell)
    if info.kind == "flop":
        return flop_arcs(cfg, kit, header, cell, currents, refused, arc)
    if info.kind in ("latch", "clock_gate"):
        return level_arcs(cfg, kit, header, cell, currents, refused, arc)
    raise calculator.CalculatorError(f"{cell} is a {info.kind} cell: the calculator covers sequential cells")


def check_arc(cfg: Config, kit: Kit, header: Header, fa: FlopArc, points: list[Point], entries=None) -> dict:
    """The independent reference's tables of one arc at each point."""
    if fa.info.kind == "flop":
        return flops.check_flop(cfg, kit, header, fa.info, points, fa.out,
                                    fa.path.data if fa.predicted.when else None, entries)
    return latches.check_level(cfg, kit, header, fa.info, points, fa.related, fa.out, entries)


def merged_paths(fa: FlopArc) -> list:
    """The data paths (cells.DataPath) that a flop arc's written table stands for besides its
    own: a scan flop's arc whose paths merged (no when condition) stands for every path after
    the first; any other arc for none."""
    from .cells import data_paths
    if fa.info.kind != "flop" or fa.path is None or fa.predicted.when:
        return []
    paths = data_paths(fa.info)
    if fa.path.name != paths[0].name:
        return []
    return paths[1:]


def merged_path_gates(cfg: Config, label: str, arc: tuple[str, str, str], written: dict, runs: dict,
                      entries=None) -> list[gates.Gate]:
    """The held-out gates of a data path that a merged arc's written table stands for: its
    own reference runs (runs, Point -> ArcTable) against the written table at the same points
    (written, Point -> ArcTable, the first path's calculator), one gate per kind over the
    entries run, each within the arc's held-out allowance (cfg.heldout_rel, and
    limits.heldout_worst_abs_ns) as heldout.class_gates. label names the arc and the path.
    No points, or points of one that the other lacks, fail every gate."""
    lacking = sorted(set(written) ^ set(runs), key=lambda p: (p.vdd_v, p.temperature_c))
    if not written or lacking:
        why = "no held-out points" if not written else \
            f"{len(lacking)} points run on one side only, first {lacking[0].vdd_v:g} V {lacking[0].temperature_c:g} C"
        return [gates.Gate(f"heldout {label} {kind} over {len(written)} (VDD, T) points", float("inf"), 1.0, False,
                           f"({why})") for kind in ArcTable.KINDS]
    return heldout.class_gates(cfg, {p: (written[p], runs[p]) for p in written}, label, arc, entries)


def check_merged_paths(cfg: Config, kit: Kit, header: Header, fa: FlopArc, points: list[Point],
                       entries=None) -> list[gates.Gate]:
    """The held-out gates of every data path that fa's written table stands for
    (merged_paths): each path's own reference runs (flops.check_flop through that path)
    at points on entries, against fa's table there. None for an arc that stands for no
    other path."""
    found = []
    for p in merged_paths(fa):
        runs = flops.check_flop(cfg, kit, header, fa.info, points, fa.out, p.data, entries)
        written = {q: predicted_at(fa, q.vdd_v, q.temperature_c) for q in points}
        found += merged_path_gates(cfg, f"{fa.label} through {p.name} (the {fa.path.name} path's table)",
                                   (fa.info.name, fa.related, fa.out), written, runs, entries)
    return found


def paths_merge(anchors: dict, outs, paths, limit: float) -> bool:
    """Whether a flop's data paths merge into its first: the first path's table then stands
    for every path. They merge where worst_path_difference is at most limit (the held-out
    relative bound), never where it is not a finite number; a single path has nothing to
    merge. A limit that is not a positive number, or anchors that lack a path's tables or
    whose tables differ in their points or entries, are refused (ValueError)."""
    try:
        limit = float(limit)
    except (TypeError, ValueError):
        raise ValueError(f"paths_merge: the limit {limit!r} is not a number") from None
    if not (np.isfinite(limit) and limit > 0):
        raise ValueError(f"paths_merge: the limit {limit} must be positive")
    if len(paths) < 2:
        return False
    d = worst_path_difference(anchors, outs, paths)
    return bool(np.isfinite(d) and d <= limit)


def worst_path_difference(anchors: dict, outs, paths) -> float:
    """The greatest difference of any data path after the first against the first, either
    way, over every output: anchors[(out, path name)] are the tables at the anchor points.
    path_difference is relative to its first argument; the figure is the worse of the two
    directions (larger over smaller, less one), so it does not depend on which of two paths
    comes first, and the first path's table as a prediction of another path's is within it
    relative to that path's own delays. A missing path's tables are refused (ValueError)."""
    if not outs or len(paths) < 2:
        raise ValueError("worst_path_difference: needs an output and at least two data paths")
    worst = None
    for out in outs:
        for p in paths[1:]:
            try:
                a, b = anchors[(out, paths[0].name)], anchors[(out, p.name)]
            except KeyError as exc:
                raise ValueError(f"worst_path_difference: no anchors for {exc.args[0]}") from None
            for d in (path_difference(a, b), path_difference(b, a)):
                if not np.isfinite(d):
                    return float("nan") if np.isnan(d) else float("inf")
                worst = d if worst is None else max(worst, d)
    return worst


def path_difference(a: dict, b: dict) -> float:
    """Worst relative difference of two sets of tables over the same points and the same
    entries run (NaN where an entry was not run at a point, in both). Tables that do not
    hold the same points or entries, or that hold no entry at all, are refused (ValueError)."""
    if set(a) != set(b):
        raise ValueError("path_difference: the two sets of tables are not at the same points")
    worst = None
    for p in a:
        for k in ArcTable.KINDS:
            x, y = np.asarray(a[p].table(k), float), np.asarray(b[p].table(k), float)
            if x.shape != y.shape or not np.array_equal(np.isfinite(x), np.isfinite(y)):
                raise ValueError(f"path_difference: at {p} the {k} tables do not hold the same entries")
            run = np.isfinite(x)
            if run.any():
                d = float(np.max(np.abs(y[run] / x[run] - 1.0)))
                worst = d if worst is None else max(worst, d)
    if worst is None:
        raise ValueError("path_difference: no entry was run")
    return worst


def build_calculator(cfg: Config, kit: Kit, cell: str, out_dir: Path, kit_spec: Path | None = None,
                     arc: str | None = None) -> list[calculator.ArcCalculator]:
    """The calculators of a cell's arcs (or of the one named by arc) from the device fits
    and its anchors (replayed from the simulation cache where they were run before), saved
    beside the other outputs."""
    info = cell_info(cell)              # an unknown cell is an error of its own
    if cell not in cfg.calculated_cells:
        raise calculator.CalculatorError(f"no calculator for {cell} in this release: the sequential cells are "
                                         f"{', '.join(cfg.calculated_cells)}")
    header = read_header(kit.liberty(cfg.shipped_liberty))
    dev = devices.extract_devices(cfg, kit, kit_spec, with_playback=False)
    currents = devices.currents.CellCurrents.from_surfaces(dev.surfaces, dev.models)
    found = cell_arcs(cfg, kit, header, info.name, currents, arc=arc)
    for fa in found:
        calculator.save(Path(out_dir) / fa.file_name, fa.calc, kit=kit, cfg=cfg)
    return [fa.calc for fa in found]


def adhoc_corner(cfg: Config, vdd_v: float, temperature_c: float) -> Corner:
    """A corner named from its supply and temperature, e.g. adhoc_1p00V_m10C."""
    extrapolated = cfg.check_operating_point(vdd_v, temperature_c)
    t = f"{temperature_c:g}".replace("-", "m").replace(".", "p")
    return Corner(f"adhoc_{vdd_v:.2f}V_{t}C".replace(".", "p"), cfg.process, vdd_v, temperature_c,
                  "typical", extrapolated)


def build_library(cfg: Config, kit: Kit, out_dir: Path, corner_name: str | None = None,
                  kit_spec: Path | None = None, heldout_entries=None, heldout_arcs=None) -> LibraryResult:
    """Devices, every arc's anchors and calculator, the cells at the use corner, and the
    held-out runs. heldout_entries, heldout_arcs: the table entries and the arcs (labels) of
    the held-out runs; None runs every entry of every arc (the main job). The lead flop's arc is
    always run. The Liberty file is written afterwards (write_library), once every arc's
    accuracy gates are known."""
    corner = cfg.corner(corner_name or cfg.default_corner)
    extrapolated = cfg.check_operating_point(corner.vdd_v, corner.temperature_c)
    if corner.process != cfg.process:
        raise ValueError(f"corner {corner.name} asks for process {corner.process}; this release has {cfg.process}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    header = read_header(kit.liberty(cfg.shipped_liberty))

    from .sim.runner import StageCost
    cost = StageCost()
    # stage 1: devices
    dev = devices.extract_devices(cfg, kit, kit_spec)
    cost.mark("devices: sweeps, fits, kit spec, playback, surfaces", "builds the models (the playback checks them)")
    devices.save(out_dir / "devices.json", dev, kit=kit, cfg=cfg)
    models = dev.models

    # stage 4: anchors, calculators, prediction at the use corner, for every sequential cell;
    # an arc whose anchor fit is refused has no calculator (refused)
    currents = devices.currents.CellCurrents.from_surfaces(dev.surfaces, models)
    use = Point(corner.vdd_v, corner.temperature_c)
    every: list[FlopArc] = []
    cells: list[CellData] = []
    refused: list[LeftOut] = []
    for cell in cfg.calculated_cells:
        found = cell_arcs(cfg, kit, header, cell, currents, refused)
        for fa in found:
            calculator.save(out_dir / fa.file_name, fa.calc, kit=kit, cfg=cfg)
            fa.predicted = predicted_at(fa, corner.vdd_v, corner.temperature_c)
        if found:
            cells.append(sequential_cell_data(cfg, kit, header, found[0].info, [fa.predicted for fa in found], use))
        every += found
    if not every or (every[0].info.name, every[0].out, every[0].related) != (cfg.lead_flop, "Q", "CLK"):
        raise calculator.CalculatorError(f"the lead flop's arc {cfg.lead_flop} CLK->Q has no calculator: "
                                         + "; ".join(lo.line() for lo in refused))
    lead_arc = every[0]

    # stage 5: every other cell of the path, directly at the use corner
    comb = [arcs.run_comb_cell(cfg, kit, header, cell_info(c), use) for c in cfg.direct_cells]
    cost.mark("anchors and calculators; the cells characterised directly", "builds the models")

    # held-out direct runs by the independent reference: every arc on every table entry
    # (the main job) or (CI) the arcs of heldout_arcs on heldout_entries
    hp = heldout_points(cfg, corner)
    seen = sorted({(p.vdd_v, p.temperature_c) for fa in every for p in fa.calc.anchors}
                  & {(p.vdd_v, p.temperature_c) for p in hp})
    if seen:
        raise calculator.CalculatorError(f"anchors {seen} lie on held-out points: the fit has seen them")
    for fa in every:
        if heldout_arcs is not None and fa is not lead_arc and fa.label not in heldout_arcs:
            continue
        checked = check_arc(cfg, kit, header, fa, hp, heldout_entries)
        fa.heldout = {p: (predicted_at(fa, p.vdd_v, p.temperature_c), checked[p]) for p in hp}
        fa.gates = heldout.class_gates(cfg, fa.heldout, fa.label, (fa.info.name, fa.related, fa.out),
                                       heldout_entries)
        fa.path_gates = check_merged_paths(cfg, kit, header, fa, hp, heldout_entries)
    cost.mark("held-out runs of the independent reference (with the scan flop's merged path)", "checks them")
    pairs = lead_arc.heldout
    res = LibraryResult(corner, extrapolated, out_dir, None, header, dev, lead_arc.calc, lead_arc.predicted,
                      cells + comb, pairs, heldout_gate(cfg, pairs, heldout_entries), cfg, lead_arc.gates,
                      lead_arc.anchors, every, refused, cells + comb, cost=cost)
    classes = held_out_classes(every)
    heldout.write_csv(out_dir / "heldout_summary.csv", heldout.class_summary(cfg, classes))
    lo, hi = cfg.model_temperature_range_c
    flagged = sorted({p.temperature_c for p in pairs if not lo <= p.temperature_c <= hi})
    heldout.class_histograms(out_dir / "heldout_histograms.png", classes,
                             f"Every arc class, calculator vs independent direct runs, {len(pairs)} (VDD, T) points"
                             + (f"; EXTRAPOLATED: {', '.join(f'{t:g}' for t in flagged)} C" if flagged else ""))
    return res


def held_out_classes(every: list[FlopArc]) -> dict[str, list[tuple[str, dict]]]:
    """Arc class -> (label, held-out pairs) of each of its arcs that ran held-out points."""
    out: dict[str, list] = {c: [] for c in heldout.ARC_CLASSES}
    for fa in every:
        if fa.heldout:
            out[fa.arc_class].append((fa.label, fa.heldout))
    return out


def write_library(cfg: Config, kit: Kit, res: LibraryResult, left_out: list[LeftOut]) -> Path:
    """The use corner's Liberty file: every characterised cell and arc but those left out
    (a cell whose every delay arc is left out goes with them). Sets res.liberty, res.cells
    and res.left_out, and writes summary.json."""
    gone = {lo.arc for lo in left_out}
    cells = []
    for cd in res.all_cells:
        kept = [t for t in cd.arcs if t.label not in gone]
        if cd.info.name in gone or (cd.arcs and not kept):
            continue
        cells.append(cd if len(kept) == len(cd.arcs) else replace(cd, arcs=kept))
    c = res.corner
    content = LibraryContent(liberty_name(c), c, cells, res.extrapolated,
                             [f"sequential cells ({', '.join(cfg.calculated_cells)}): scaling calculator from device "
                              f"fits, {cfg.heldout.max_anchor_points} (VDD, T) anchors per table entry, its middle "
                              "supply placed at the crossing a first fit predicts",
                              "other cells: direct transient runs at this corner"]
                             + [f"left out, its model missed an accuracy gate (the run's report says which): {lo.arc}"
                                for lo in left_out])
    res.liberty = write_liberty(res.out_dir / f"{liberty_name(c)}.lib", content, res.header, kit)
    res.cells, res.left_out = cells, list(left_out)
    write_summary(res)
    return res.liberty


def sequential_cell_data(cfg: Config, kit: Kit, header: Header, info, tables: list[ArcTable], p: Point) -> CellData:
    """A sequential cell at one point: its arcs' tables (from the calculator), its pin
    capacitances and, for a clock gate, its enables' setup and hold, run directly there."""
    cd = CellData(info, tables, *arcs.run_pin_caps(cfg, kit, header, info, p))
    if info.kind == "clock_gate":
        from .characterise.constraints import clock_gate_constraints
        cd.constraints = clock_gate_constraints(cfg, kit, header, info, p)
    return cd


def predicted_at(fa: FlopArc, vdd_v: float, temperature_c: float) -> ArcTable:
    t = fa.calc.predict(vdd_v, temperature_c)
    t.when, t.sdf_cond = fa.predicted.when, fa.predicted.sdf_cond
    return t


def write_verdict(res: LibraryResult, failed: list) -> Path:
    """The run's verdict and its failed gates, added to summary.json."""
    path = res.out_dir / "summary.json"
    d = json.loads(path.read_text())
    d["verdict"] = "FAIL" if failed else "PASS"
    d["failed_gates"] = [{"name": g.name, "measured": g.measured, "limit": g.limit} for g in failed]
    path.write_text(json.dumps(d, indent=1))
    return path


def write_summary(res: LibraryResult) -> Path:
    """Machine-readable figures of the run (summary.json beside the Liberty file)."""
    d = {
        "corner": asdict(res.corner), "extrapolated": res.extrapolated, "liberty": res.liberty.name,
        "devices": "devices.json",
        "anchor_residual_rel": res.calc.anchor_residual_rel,
        "heldout_gate": asdict(res.heldout_gate),
        "left_out": [{"arc": lo.arc, "failed_gates": [{"name": g.name, "measured": g.measured, "limit": g.limit}
                                                      for g in lo.gates]} for lo in res.left_out],
        "heldout": {f"{p.vdd_v}V_{p.temperature_c}C": {k: {"predicted": pr.table(k).tolist(),
                                                           "direct": [[None if np.isnan(x) else float(x) for x in row]
                                                                      for row in ck.table(k)]}
                                                       for k in ArcTable.KINDS}
                    for p, (pr, ck) in res.heldout.items()},
    }
    path = res.out_dir / "summary.json"
    path.write_text(json.dumps(d, indent=1))
    return path
