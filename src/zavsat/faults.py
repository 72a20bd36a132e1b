"""The mission's planted faults, each applied to a copy of what it corrupts, so that a
test can show that a gate fails by value on the arc the fault touches."""
from __future__ import annotations

import re
from contextlib import contextmanager
from dataclasses import dataclass, replace
from pathlib import Path

from .devices.model import DeviceModel


def flip_vt_tempco(models: dict[str, DeviceModel], polarities: tuple[str, ...] = ("n", "p")
                   ) -> dict[str, DeviceModel]:
    """The threshold's temperature coefficient with its sign flipped, in every fitted
    geometry of the named polarities ("n", "p" or both)."""
    unknown = set(polarities) - {"n", "p"}
    if unknown:
        raise ValueError(f"unknown polarity {sorted(unknown)}: 'n' or 'p'")
    out = dict(models)
    for pol in polarities:
        m = models[pol]
        fits = {g: replace(f, model=replace(f.model, coef={**f.model.coef,
                                                            "dvt_dt_v_per_k": -f.model.coef["dvt_dt_v_per_k"]}))
                for g, f in m.fits.items()}
        out[pol] = replace(m, fits=fits)
    return out


@contextmanager
def ec_l_units(factor: float):
    """Ec L of the drive model with L off by factor: 1e-3 is L in um treated as nm,
    1e3 the opposite error. Every fit and evaluation inside the block sees it."""
    from .devices import physics
    saved = physics.EC_L_CM_PER_UM
    physics.EC_L_CM_PER_UM = saved * factor
    try:
        yield
    finally:
        physics.EC_L_CM_PER_UM = saved


def ec_l_um_as_nm():
    return ec_l_units(1e-3)


def ec_l_x1000():
    return ec_l_units(1e3)


def output_stage(kit, cell: str, pin: str) -> list[str]:
    """The instance names of the transistors whose drain or source is the output pin:
    the cell's output inverter."""
    names = []
    for line in kit.cell_subckt(cell).splitlines()[1:]:
        parts = line.split()
        if len(parts) > 5 and parts[0].upper().startswith(("X", "M")) and pin in (parts[1], parts[3]):
            names.append(parts[0])
    if not names:
        raise ValueError(f"{cell}: no transistor drives {pin}")
    return names


def slave_inverter_length(kit, cell: str, folder: Path, factor: float = 2.0, pin: str = "Q") -> Path:
    """A copy of the cell's subcircuit, named <cell>_fault, whose slave output inverter
    (the transistors driving pin) has its length multiplied by factor."""
    stage = set(output_stage(kit, cell, pin))
    lines = kit.cell_subckt(cell).splitlines()
    out = [lines[0].replace(f".subckt {cell} ", f".subckt {cell}_fault ", 1)]
    for line in lines[1:]:
        if line.split() and line.split()[0] in stage:
            line = re.sub(r"\b([lL])=([0-9.eE+-]+)([uUnN]?)",
                          lambda m: f"{m.group(1)}={float(m.group(2)) * factor:g}{m.group(3)}", line)
        out.append(line)
    path = (Path(folder) / f"{cell}_fault.spice").resolve()     # included from the run folders
    path.write_text("\n".join(out) + "\n")
    return path


def instance_with(cell: str, netlist: Path, instance_line):
    """An instance_line() that puts the faulty copy of cell in place of the cell, with
    the copy's netlist included: the anchors' decks see the fault, the reference's not."""
    def faulty(kit, name, nodes):
        line = instance_line(kit, name, nodes)
        if name != cell:
            return line
        return f".include {netlist}\n{line}_fault"
    return faulty


# ----------------------------------------------------------------- the campaign

@dataclass
class Caught:
    """One planted fault: the gate that sees it and its value against the limit."""
    fault: str
    gate: str
    measured: float
    limit: float
    caught: bool
    detail: str = ""

    def line(self) -> str:
        return (f"| {self.fault} | {self.gate} | {self.measured:.4g} | {self.limit:.4g} | "
                f"{'caught' if self.caught else 'NOT CAUGHT'} | {self.detail} |")


def _worst_failing(gs, prefix=""):
    bad = [g for g in gs if not g and g.name.startswith(prefix)]
    return max(bad, key=lambda g: g.measured / g.limit if g.limit else g.measured) if bad else None


def _from_gates(fault: str, gs, prefix: str = "") -> Caught:
    g = _worst_failing(gs, prefix)
    if g is None:
        sel = [x for x in gs if x.name.startswith(prefix)] or list(gs)
        w = max(sel, key=lambda x: x.measured / x.limit if x.limit else x.measured)
        return Caught(fault, w.name, w.measured, w.limit, False, "no gate fails")
    return Caught(fault, g.name, g.measured, g.limit, True, g.detail)


def _heldout_of(cfg, run, calc):
    from . import heldout
    pairs = {p: (calc.predict(p.vdd_v, p.temperature_c), ck) for p, (_, ck) in run.heldout.items()}
    t = run.calc.template
    return heldout.class_gates(cfg, pairs, f"{t.cell} {t.related_pin}->{t.pin}")


def _refit(cfg, run, anchors, currents=None):
    from . import calculator
    return calculator.fit(anchors, currents or run.calc.currents, run.calc.drive, cfg.limits.heldout_worst_rel,
                          cfg.heldout.max_anchor_points)


def campaign(cfg, kit, run, inv, workdir: Path) -> list[Caught]:
    """Plant every fault of the mission on a copy of what it corrupts and record the gate
    that fails on its arc, by value. run is the spine's result, inv the inversion study."""
    from . import arcs, calculator, devices, entries, inversion
    from .cells import cell_info
    from .devices.currents import CellCurrents
    from .devices.playback import in_sample_gate
    from .liberty import LibraryContent, write_liberty
    from .tables import Point

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    flop = cfg.spine_flop
    out: list[Caught] = []
    content = LibraryContent(f"zavsat_{run.corner.name}", run.corner, run.cells)

    # the Liberty writer's faults, against the reference's entry checks
    for fault, cell, arc in (("swap_rise_fall", flop, f"{flop} CLK->Q"),
                             ("time_unit_x1000", flop, f"{flop} CLK->Q"),
                             ("wrong_sense", flop, f"{flop} CLK->Q timing_sense"),
                             ("wrong_sense", "sg13g2_nand2_1", "sg13g2_nand2_1 A->Y timing_sense")):
        lib = write_liberty(workdir / f"{fault}_{cell}.lib", content, run.header, kit, {fault: cell})
        out.append(_from_gates(f"{fault} on {cell}", entries.check_entries(cfg, kit, lib, run.corner), arc))

    # the threshold's temperature coefficient with its sign flipped
    lo, hi = cfg.supply_range_v
    cross = [r for r in inv.rows if r.target.name == "cross"]
    for pols in (("n",), ("p",), ("n", "p")):
        name = f"VT tempco sign flipped ({'+'.join(pols)}MOS)"
        flipped = flip_vt_tempco(run.calc.currents.models, pols)
        bad = replace(run.calc, currents=CellCurrents(run.calc.currents.tables, flipped))
        rows = [replace(r, calc_v=inversion.calc_supply(bad, r.entry, r.target, lo, hi)) for r in cross]
        g = inversion.inversion_gate(cfg, rows, f"V_cross {flop} CLK->Q, saved calculator with the fault")
        out.append(Caught(f"{name}, in the saved calculator", g.name, g.measured, g.limit, not g.ok, g.detail))
        pb = devices.run_default_playback(cfg, kit, flipped, flipped)
        g = in_sample_gate(cfg, pb)
        out.append(Caught(f"{name}, in the device fit", g.name, g.measured, g.limit, not g.ok, g.detail))
        try:
            hg = _heldout_of(cfg, run, _refit(cfg, run, run.anchors, CellCurrents(run.calc.currents.tables,
                                                                                    flipped)))
            c = _from_gates(f"{name}, in the device fit", hg)
            out.append(replace(c, detail=c.detail + " (the calculator refitted on the faulty models)"))
        except calculator.CalculatorError as exc:
            out.append(Caught(f"{name}, in the device fit", "calculator fit", 1.0, 0.0, True, str(exc)))

    # Ec L with L in um read as nm, and the opposite
    for name, ctx in (("Ec L with L in um treated as nm", ec_l_um_as_nm), ("Ec L off by x1000", ec_l_x1000)):
        with ctx():
            ds = devices.extract_devices(cfg, kit, None, with_surfaces=False)
            g = in_sample_gate(cfg, ds.playback)
            out.append(Caught(name, g.name, g.measured, g.limit, not g.ok, g.detail))
            try:
                hg = _heldout_of(cfg, run, _refit(cfg, run, run.anchors, CellCurrents(run.calc.currents.tables,
                                                                                        ds.models)))
                out.append(_from_gates(name, hg))
            except calculator.CalculatorError as exc:
                out.append(Caught(name, "calculator fit", 1.0, 0.0, True, str(exc)))

    # the characterisation's own stimulus and netlist, against the reference's
    info = cell_info(flop)
    pts = [Point(v, t) for v, t in cfg.anchor_corners]
    netlist = slave_inverter_length(kit, flop, workdir, 2.0)
    for name, attr, value in (
            ("shared-stimulus bug: anchor ramp slew/1.0 in place of slew/0.6", "ramp_ns",
             lambda header, slew_ns: slew_ns / 1.0),
            ("the slave output inverter's length doubled (anchors)", "instance_line",
             instance_with(flop, netlist, arcs.instance_line))):
        saved = getattr(arcs, attr)
        setattr(arcs, attr, value)
        try:
            anchors = arcs.run_flop_tables(cfg, kit, run.header, info, pts)
        finally:
            setattr(arcs, attr, saved)
        try:
            out.append(_from_gates(name, _heldout_of(cfg, run, _refit(cfg, run, anchors))))
        except calculator.CalculatorError as exc:
            out.append(Caught(name, "calculator fit", 1.0, 0.0, True, str(exc)))
    return out


def table_lines(rows: list[Caught]) -> list[str]:
    return ["| planted fault | gate | measured | limit | result | where |", "|---|---|---|---|---|---|"] + \
        [r.line() for r in rows]
