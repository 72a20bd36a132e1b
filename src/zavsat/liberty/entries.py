"""Stage 10: every Liberty entry type written (delays, transitions, pin capacitances,
timing_sense, functions, the ff group) against the independent reference
(reference/), read back from the written file with its own units. Senses, functions
and the ff group are compared with what the reference simulates, never with the
strings the writer printed them from.

Which timing groups, timing types, related pins and functions a cell must carry comes
from the project's own arc list (expected_arcs: the arcs the calculator and the direct
characterisation build), never from the file: a group, attribute or function missing
from the file fails its gate (structure_gates). An arc the run left out of the file (its
model missed an accuracy gate) is expected absent, and only that one; its cell is
expected absent when it was the cell's only delay arc left, as the writer leaves it."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import gates
from ..reference import clock_gate, combinational, flops, latches, logic, pin_caps
from ..characterise.arcs import level_arcs
from ..cells import CellInfo, data_paths, load_cells
from ..config import Config, Corner
from ..characterise.constraints import TIMING_TYPES as CONSTRAINT_TYPES
from ..kit import Kit
from ..libheader import read_header
from .reader import Group, read_liberty, table_values, time_scale_ns
from ..tables import ArcTable, Point

_CAP_SCALE_PF = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}


def _cap_scale_pf(lib) -> float:
    v, unit = lib.complex["capacitive_load_unit"]
    return float(v) * _CAP_SCALE_PF[unit.lower()]


# ------------------------------------------------------------------ what the file must hold

DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")
FLOP_TIMING_TYPE = "rising_edge"     # a flop's CLK->output arc (arcs.run_flop_tables, library.flop_arcs)


@dataclass(frozen=True)
class ExpectedArc:
    """One timing group a written cell must carry: a delay arc (combinational, rising_edge,
    falling_edge) on its output pin, or a setup or hold constraint on its input pin. when
    and sdf_cond: a scan flop's data path, when the run keeps its paths apart; data: the
    pin that path captures (the reference's path), None for the default one."""
    cell: str
    related: str
    pin: str
    timing_type: str
    when: str = ""
    sdf_cond: str = ""
    data: str | None = None

    @property
    def delay(self) -> bool:
        return self.timing_type in DELAY_TYPES

    @property
    def label(self) -> str:
        """A delay arc's label as ArcTable.label and the run's left-out list spell it
        ("cell related->pin [when cond]"); a constraint's with its timing type after it."""
        base = f"{self.cell} {self.related}->{self.pin}" + (f" when {self.when}" if self.when else "")
        return base if self.delay else f"{base} {self.timing_type}"

    @property
    def key(self) -> tuple:
        """What tells its timing group apart from the others on the same pin."""
        return (self.related, self.when, "delay" if self.delay else self.timing_type)


def group_key(t: Group) -> tuple:
    """ExpectedArc.key of a written timing group (no timing_type: combinational, Liberty's default)."""
    ttype = t.attrs.get("timing_type", "combinational")
    return (t.attrs.get("related_pin"), t.attrs.get("when", ""), "delay" if ttype in DELAY_TYPES else ttype)


def expected_arcs(info: CellInfo, split_paths: bool = False) -> list[ExpectedArc]:
    """Every timing group the project characterises for a cell, from its roles in cells.toml:
    - a flop: CLK->each timed output, rising_edge; a scan flop whose data paths the run
      keeps apart (split_paths) one per data path, with its when and sdf_cond (data_paths);
    - a latch or a clock gate: its level-sensitive arcs (arcs.level_arcs); a clock gate also
      setup_rising and hold_rising of its enable and test enable against its clock (the
      constraints constraints.clock_gate_constraints characterises);
    - a combinational cell: every input to every output (arcs.run_comb_cell)."""
    if info.kind == "flop":
        paths = [p for p in data_paths(info) if p.when] if split_paths and info.scan_enable else []
        return [ExpectedArc(info.name, info.clock, out, FLOP_TIMING_TYPE, p.when, p.sdf_cond, p.data)
                if p is not None else ExpectedArc(info.name, info.clock, out, FLOP_TIMING_TYPE)
                for out in info.timed_outputs for p in (paths or [None])]
    if info.kind in ("latch", "clock_gate"):
        out = [ExpectedArc(info.name, s.related, s.out, s.timing_type) for s in level_arcs(info)]
        if info.kind == "clock_gate":
            out += [ExpectedArc(info.name, info.clock, pin, tt) for pin in (info.enable, info.test)
                    for tt in CONSTRAINT_TYPES]
        return out
    if info.kind == "combinational":
        return [ExpectedArc(info.name, pin, out, "combinational") for out in info.outputs for pin in info.inputs]
    raise ValueError(f"{info.name}: no arcs for a {info.kind} cell")


@dataclass(frozen=True)
class CellExpectation:
    """What the file must hold of one cell: the timing groups (arcs), those the run left out
    (left_out: never written), and whether the cell is written at all."""
    info: CellInfo
    arcs: tuple[ExpectedArc, ...]
    left_out: tuple[ExpectedArc, ...]
    written: bool

    @property
    def function_attr(self) -> str:
        """A clock gate's output carries a state_function; every other output a function."""
        return "state_function" if self.info.kind == "clock_gate" else "function"


def expected_cell(info: CellInfo, left_out=(), split_paths: bool = False) -> CellExpectation:
    """The cell's expected arcs less those the run left out (left_out: the labels of the
    run's LeftOut list, an arc's label or a whole cell's name). The cell is not written when
    it is left out whole or when every delay arc of it is (library.write_library)."""
    gone = set(left_out)
    every = expected_arcs(info, split_paths)
    delay = [a for a in every if a.delay]
    written = info.name not in gone and not (delay and all(a.label in gone for a in delay))
    return CellExpectation(info, tuple(a for a in every if a.label not in gone),
                           tuple(a for a in every if a.label in gone), written)


def split_cells(labels) -> set[str]:
    """The cells whose data paths a run keeps apart: those with an arc label carrying a
    when (labels: every arc the run characterised, with those it left out)."""
    return {label.split(" ", 1)[0] for label in labels if " when " in label}


def _written_split(info: CellInfo, cg: Group | None, left_out) -> bool:
    """For a file written outside a run (no split_paths given): a scan flop's paths are
    apart when a left-out arc of it or a written clock group of its outputs carries a when;
    each form is then checked whole."""
    if not info.scan_enable:
        return False
    if any(label.startswith(f"{info.name} ") and " when " in label for label in left_out):
        return True
    return cg is not None and any(t.attrs.get("when") for pin in info.timed_outputs for p in cg.find("pin", pin)
                                  for t in p.find("timing") if t.attrs.get("related_pin") == info.clock)


def _gate(name: str, ok: bool, detail: str) -> gates.Gate:
    return gates.Gate(name, float(ok), 1.0, ok, detail)


def cell_structure_gates(cg: Group | None, exp: CellExpectation) -> tuple[list[gates.Gate], dict]:
    """The gates of what one cell's group (cg, None when the file has no such cell) holds
    against exp, and the timing group of each expected arc found once (ExpectedArc -> Group).

    A cell left out must be absent and one not left out present; each output pin written
    once with its function (state_function); each expected arc's timing group written
    once, with the expected timing_type (none written reads as combinational), a delay
    arc's timing_sense, a conditioned arc's sdf_cond, a constraint's rise_constraint and
    fall_constraint; an arc left out not written; and a timing group of no expected arc
    (without related_pin, or of an arc the project does not characterise) fails."""
    cell = exp.info.name
    if not exp.written:
        ok = cg is None
        return [_gate(f"{cell} left out", ok, "(absent, as the run left it out)" if ok else
                      "(written, though the run left it out or every delay arc of it)")], {}
    if cg is None:
        return [_gate(f"{cell} written", False, "(not in the file, and the run did not leave it out)")], {}
    out: list[gates.Gate] = []
    for pin in exp.info.outputs:
        groups = cg.find("pin", pin)
        fn = groups[0].attrs.get(exp.function_attr) if len(groups) == 1 else None
        ok = bool(fn and fn.strip())
        why = (f"(pin written {len(groups)} times)" if len(groups) != 1 else
               f"(written {fn!r})" if ok else "(not written)")
        out.append(_gate(f"{cell} {pin} {exp.function_attr} written", ok, why))
    written = [(p.name, t) for p in cg.find("pin") for t in p.find("timing")]
    claimed: set[int] = set()
    matched = {}
    for a in exp.arcs + exp.left_out:
        found = [t for pin, t in written if pin == a.pin and group_key(t) == a.key]
        claimed |= {id(t) for t in found}
        if a in exp.left_out:
            out.append(_gate(f"{a.label} left out", not found, "(absent, as the run left it out)" if not found else
                             f"(written {len(found)} times, though the run left it out)"))
            continue
        out.append(_gate(f"{a.label} timing group", len(found) == 1,
                         "(written once)" if len(found) == 1 else "(not written)" if not found else
                         f"(written {len(found)} times)"))
        if len(found) != 1:
            continue
        t = matched[a] = found[0]
        if a.delay:
            ttype = t.attrs.get("timing_type")
            ok = (ttype or "combinational") == a.timing_type
            out.append(_gate(f"{a.label} timing_type", ok, f"(written {ttype or 'none, combinational by default'}; "
                                                           f"the arc is {a.timing_type})"))
            sense = t.attrs.get("timing_sense")
            out.append(_gate(f"{a.label} timing_sense written", bool(sense),
                             f"(written {sense})" if sense else "(not written)"))
            if a.when:
                cond = t.attrs.get("sdf_cond")
                out.append(_gate(f"{a.label} sdf_cond", cond == a.sdf_cond,
                                 f"(written {cond!r}; the path's {a.sdf_cond!r})"))
        else:
            for kind in ("rise_constraint", "fall_constraint"):
                n = len(t.find(kind))
                out.append(_gate(f"{a.label} {kind} written", n == 1,
                                 "(written once)" if n == 1 else f"(written {n} times)"))
    for pin, t in written:
        if id(t) in claimed:
            continue
        rel, when, ttype = t.attrs.get("related_pin"), t.attrs.get("when", ""), t.attrs.get("timing_type", "")
        if rel is None:
            out.append(_gate(f"{cell} {pin} timing group without related_pin", False,
                             f"(timing_type {ttype or 'none'}{', when ' + when if when else ''})"))
        else:
            out.append(_gate(f"{cell} {rel}->{pin}" + (f" when {when}" if when else "") +
                             f" {ttype or 'combinational'} timing group", False,
                             "(written, but not an arc the project characterises)"))
    return out, matched


def structure_gates(lib: Group, cells=None, left_out=(), split_paths=None) -> tuple[list[gates.Gate], list]:
    """The structure gates of a read Liberty file (cell_structure_gates of each cell) and the
    cells to check by simulation: (CellExpectation, cell group, its matched timing groups).

    cells: the cells the run characterised, each of which the file must hold unless the run
    left it out (a cell of the file not among them fails); None takes the file's own cells
    and the cells the left-out labels name (a file written of chosen cells). left_out: the
    labels of the run's LeftOut list. split_paths: the cells whose data paths the run keeps
    apart (split_cells); None reads it per scan flop from the file and the left-out labels
    (_written_split), each form checked whole. A left-out label that names no cell or arc
    expected here fails."""
    known = load_cells()
    gone = tuple(left_out)
    in_file: dict[str, list[Group]] = {}
    for cg in lib.find("cell"):
        in_file.setdefault(cg.name, []).append(cg)
    if cells is None:
        named = [label.split(" ", 1)[0] for label in gone]
        want = list(in_file) + [c for c in dict.fromkeys(named) if c in known and c not in in_file]
    else:
        want = list(dict.fromkeys(cells))
    out: list[gates.Gate] = []
    todo = []
    claimed: set[str] = set()
    for name in in_file:
        if name not in want:
            out.append(_gate(f"{name} written", False, f"(not among the cells characterised: {', '.join(want)})"))
    for name in want:
        found = in_file.get(name, [])
        if name not in known:
            out.append(_gate(f"{name} written", False, f"(not a cell Zavsat knows: {', '.join(sorted(known))})"))
            continue
        if len(found) > 1:
            out.append(_gate(f"{name} written", False, f"(written {len(found)} times)"))
            continue
        info = known[name]
        cg = found[0] if found else None
        split = _written_split(info, cg, gone) if split_paths is None else name in split_paths
        exp = expected_cell(info, gone, split)
        claimed |= {name} | {a.label for a in exp.left_out}
        gs, matched = cell_structure_gates(cg, exp)
        out += gs
        if cg is not None and exp.written:
            todo.append((exp, cg, matched))
    for label in gone:
        if label not in claimed:
            out.append(_gate(f"{label} left out", False, "(names no cell or arc expected in this file)"))
    return out, todo


# ------------------------------------------------------------------ the entries against simulation

def _functions(cg: Group, info: CellInfo, attr: str) -> dict:
    """Each output pin's written function (state_function), None where it is not written once."""
    out = {}
    for pin in info.outputs:
        groups = cg.find("pin", pin)
        out[pin] = groups[0].attrs.get(attr) if len(groups) == 1 else None
    return out


def _state_gate(name: str, info: CellInfo, cg: Group, kind: str, functions: dict, match) -> gates.Gate:
    """The gate of a cell's state group (kind: ff, latch, statetable) and its outputs'
    functions: match(group, present functions) -> its disagreements with the simulated
    sequence (run beforehand: a simulator's error is raised, never a gate). A group not
    written once, a function missing, an output the cell does not have, or a group that
    cannot be read fails."""
    outputs = {p.name for p in cg.find("pin") if p.attrs.get("direction") == "output"}
    groups = cg.find(kind)
    missing = sorted(pin for pin, fn in functions.items() if not fn)
    if len(groups) != 1:
        return _gate(name, False, f"({kind} group written {len(groups)} times)")
    try:
        bad = match(groups[0], {pin: fn for pin, fn in functions.items() if fn})
    except (KeyError, ValueError) as exc:
        return _gate(name, False, f"(cannot be read: {exc})")
    extra = sorted(outputs - set(info.outputs))
    ok = not bad and not missing and not extra
    why = "; ".join(x for x in (bad[0] if bad else "", f"not written: {', '.join(missing)}" if missing else "",
                                f"outputs the cell does not have: {', '.join(extra)}" if extra else "") if x)
    return _gate(name, ok, f"(simulated sequence of {', '.join(sorted(info.outputs))}{': ' + why if why else ''})")


def check_entries(cfg: Config, kit: Kit, liberty, corner: Corner, left_out=(), cells=None,
                  split_paths=None) -> list[gates.Gate]:
    """The structure gates (structure_gates: left_out, cells and split_paths as there), then
    one gate per entry type per arc or pin found, against the independent reference."""
    lib = read_liberty(liberty)
    header = read_header(kit.liberty(cfg.shipped_liberty))
    p = Point(corner.vdd_v, corner.temperature_c)
    ts, cs = time_scale_ns(lib), _cap_scale_pf(lib)
    lim = cfg.limits
    out, todo = structure_gates(lib, cells, left_out, split_paths)
    for exp, cg, matched in todo:
        info = exp.info
        delay = {a: t for a, t in matched.items() if a.delay}
        functions = _functions(cg, info, exp.function_attr)
        if info.kind == "flop":
            refs = {a: (t, flops.check_flop(cfg, kit, header, info, [p], a.pin, a.data)[p])
                    for a, t in delay.items()}

            states = flops.flop_states(cfg, kit, info, p)

            def match(ff, fns):
                return flops.ff_group_matches(tuple(x.strip() for x in ff.name.split(",")), ff.attrs, fns, states)
            out.append(_state_gate(f"{cg.name} ff group and functions", info, cg, "ff", functions, match))
        elif info.kind in ("latch", "clock_gate"):
            refs = {a: (t, latches.check_level(cfg, kit, header, info, [p], a.related, a.pin)[p])
                    for a, t in delay.items()}
            for a, (t, ref) in refs.items():
                written_type = t.attrs.get("timing_type", "combinational")
                ok = written_type == ref.timing_type
                out.append(_gate(f"{a.label} timing_type against simulation", ok,
                                 f"(written {written_type}, simulated {ref.timing_type})"))
            if info.kind == "latch":
                states = latches.latch_states(cfg, kit, info, p)

                def match(lt, fns):
                    return latches.latch_group_matches(tuple(x.strip() for x in lt.name.split(",")), lt.attrs,
                                                         fns, states)
                out.append(_state_gate(f"{cg.name} latch group and functions", info, cg, "latch", functions,
                                       match))
            else:
                states = clock_gate.clock_gate_states(cfg, kit, info, p)

                def match(st, fns):
                    names = [x.strip() for x in st.name.split(",")]
                    if len(names) != 2:
                        raise ValueError(f"statetable ({st.name}) names {len(names)} lists, not inputs and node")
                    return clock_gate.statetable_matches({"inputs": names[0], "table": st.attrs.get("table", "")},
                                                        names[1], fns, states)
                out.append(_state_gate(f"{cg.name} statetable and state_function", info, cg, "statetable",
                                       functions, match))
        else:
            truth = combinational.truth_table(cfg, kit, info, p)
            sims = {(t.related_pin, t.pin): t for t in combinational.check_comb(cfg, kit, header, info, p, truth)}
            refs = {a: (t, sims[(a.related, a.pin)]) for a, t in delay.items()}
            for pin in info.outputs:
                fn = functions[pin]
                try:
                    ok = fn is not None and logic.function_matches(fn, info.inputs, truth[pin])
                except ValueError as exc:
                    ok, fn = False, f"{fn} (cannot be read: {exc})"
                out.append(_gate(f"{cg.name} {pin} function", ok,
                                 f"(written {fn!r} against the simulated truth table)"))
        for a, (t, ref) in refs.items():
            sense = t.attrs.get("timing_sense")
            if sense is not None:          # not written: its structure gate fails
                ok = sense == ref.timing_sense
                out.append(_gate(f"{a.label} timing_sense", ok, f"(written {sense}, simulated {ref.timing_sense})"))
            for kind in ArcTable.KINDS:
                found = t.find(kind)
                name = f"{a.label} {kind}"
                if len(found) > 1:
                    out.append(gates.Gate(name, 0.0, 1.0, False, f"(written {len(found)} times)"))
                    continue
                try:
                    written = table_values(found[0]) if found else None
                except (KeyError, IndexError, ValueError) as exc:
                    out.append(gates.Gate(name, float("nan"), 1.0, False, f"(written table unreadable: {exc})"))
                    continue
                out += table_gates(name, written, ts, cs, ref.slews_ns, ref.loads_pf, ref.table(kind),
                                   cfg.heldout_rel(cg.name, a.related, a.pin, kind), lim.heldout_worst_abs_ns)
        out += constraint_gates(cfg, kit, header, info, cg, p, ts)
        caps = pin_caps.check_pin_caps(cfg, kit, header, info, p)
        pins = {pin: [g.attrs for g in cg.find("pin", pin)] for pin in caps}
        out += pin_cap_gates(cg.name, {pin: a[0] if len(a) == 1 else None for pin, a in pins.items()}, caps, cs,
                             cfg.pin_cap_rel)
    if not out:
        out.append(gates.Gate(f"Liberty entries of {getattr(liberty, 'name', liberty)}", 0.0, 1.0, False,
                              "(no cell in the file: nothing checked)"))
    return out

def table_gates(name: str, written, ts: float, cs: float, ref_slews_ns, ref_loads_pf, ref_table, rel: float,
                abs_ns: float) -> list[gates.Gate]:
    """The gates of one written table (name: "<arc> <kind>") against the reference's.

    written is (index_1, index_2, values) in the file's units (liberty.table_values),
    None when the table is not written; ts (ns per time unit) and cs (pF per capacitance
    unit) scale it. A failing "<name> index" gate when the written indices are not the
    reference's; the table's gate: the worst error over every entry (gates.worst_error,
    each entry off by at most max(rel * |ref|, abs_ns)), with the entry it is on. A table
    not written, of another shape than the reference's, or that gates.py refuses
    (ValueError: NaN, empty) is a failing gate, never a pass."""
    ref = np.asarray(ref_table, float)
    if written is None:
        return [gates.Gate(name, 0.0, 1.0, False, "(not written)")]
    i1, i2, vals = (np.asarray(x, float) for x in written)
    if ref.ndim != 2 or vals.shape != ref.shape or i1.shape != (ref.shape[0],) or i2.shape != (ref.shape[1],):
        return [gates.Gate(name, float("nan"), 1.0, False,
                           f"(written {i1.size} x {i2.size} indices, {vals.shape} values; checked {ref.shape})")]
    out = []
    if not (np.allclose(i1 * ts, ref_slews_ns, rtol=1e-6) and np.allclose(i2 * cs, ref_loads_pf, rtol=1e-6)):
        out.append(gates.Gate(f"{name} index", 0.0, 1.0, False,
                              f"(written {i1 * ts}, {i2 * cs}; checked {ref_slews_ns}, {ref_loads_pf})"))
    pred = vals * ts
    try:
        g = gates.worst_error(pred, ref, rel, abs_ns, name)
    except ValueError as exc:
        return out + [gates.Gate(name, float("nan"), 1.0, False, f"(cannot be judged: {exc})")]
    ratio = np.abs(pred - ref) / np.maximum(rel * np.abs(ref), abs_ns)
    i, j = np.unravel_index(int(np.argmax(np.where(np.isnan(ratio), np.inf, ratio))), ref.shape)
    where = (f"(worst at slew {ref_slews_ns[i]:g} ns, load {ref_loads_pf[j]:g} pF: written {pred[i, j]:.6g} ns, "
             f"simulated {ref[i, j]:.6g} ns)")
    return out + [gates.Gate(g.name, g.measured, g.limit, g.ok, f"{g.detail} {where}".strip())]


def pin_cap_gates(cell: str, written: dict, caps: dict, cs: float, rel: float) -> list[gates.Gate]:
    """The gates of a cell's input pin capacitances: for each pin the reference checked
    (caps: pin -> (rise, fall) pF), the written capacitance against (rise + fall) / 2,
    rise_capacitance against rise and fall_capacitance against fall, each within rel
    (cfg.pin_cap_rel) of it (gates.worst_rel). written is pin -> its attributes (None
    when the pin is not written once); cs is pF per capacitance unit. An entry not
    written, not a number, or that gates.py refuses (ValueError: NaN) is a failing gate,
    never a pass; no pin checked is a failing gate too."""
    out = []
    if not caps:
        return [gates.Gate(f"{cell} pin capacitances", 0.0, 1.0, False, "(no input pin checked)")]
    for pin, (rise, fall) in caps.items():
        attrs = written.get(pin)
        for name, ref_pf in (("capacitance", (rise + fall) / 2), ("rise_capacitance", rise),
                             ("fall_capacitance", fall)):
            gname = f"{cell} {pin} {name}"
            if attrs is None:
                out.append(gates.Gate(gname, 0.0, 1.0, False, "(pin not written)"))
                continue
            if name not in attrs:
                out.append(gates.Gate(gname, 0.0, 1.0, False, "(not written)"))
                continue
            try:
                value_pf = float(attrs[name]) * cs
            except ValueError:
                out.append(gates.Gate(gname, float("nan"), rel, False, f"(written {attrs[name]!r}: not a number)"))
                continue
            try:
                out.append(gates.worst_rel([value_pf], [ref_pf], rel, gname))
            except ValueError as exc:
                out.append(gates.Gate(gname, float("nan"), rel, False, f"(cannot be judged: {exc})"))
    return out


def constraint_gates(cfg: Config, kit: Kit, header, info, cg, p: Point, ts: float) -> list[gates.Gate]:
    """Each written setup and hold value of a cell's input pins against the reference's own
    simulation (reference/constraints.py): the pin's change a margin later than the written
    value must pass and a margin earlier fail. A gate per pin, timing type and edge."""
    from ..reference import constraints as reference_constraints
    reqs, names = [], []
    for pin in info.inputs:
        for t in [t for g in cg.find("pin", pin) for t in g.find("timing")]:
            ttype = t.attrs.get("timing_type", "")
            if ttype not in ("setup_rising", "hold_rising"):
                continue
            for group, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
                for g in t.find(group):
                    reqs.append((pin, ttype, edge, float(g.complex["values"][0]) * ts))
                    names.append(f"{cg.name} {pin} {ttype} {group} (related {t.attrs.get('related_pin')})")
    if not reqs:
        return []
    found = reference_constraints.check_constraints(cfg, kit, header, info, p, reqs)
    out = []
    for name, (pin, ttype, edge, v), (later, earlier) in zip(names, reqs, found):
        ok = later and not earlier
        m = reference_constraints.margin_ns(v)
        out.append(gates.Gate(name, float(ok), 1.0, ok,
                              f"(written {v:g} ns: the reference {'passes' if later else 'FAILS'} at {v + m:g} ns "
                              f"and {'PASSES' if earlier else 'fails'} at {v - m:g} ns)"))
    return out
