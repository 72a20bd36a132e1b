"""Stage 10: every Liberty entry type written (delays, transitions, pin capacitances,
timing_sense, functions, the ff group) against the independent reference
(reference.py), read back from the written file with its own units. Senses, functions
and the ff group are compared with what the reference simulates, never with the
strings the writer printed them from."""
from __future__ import annotations

import numpy as np

from . import gates, reference
from .tables import ArcTable, Point
from .cells import cell_info
from .config import Config, Corner
from .kit import Kit
from .libheader import read_header
from .liberty import arc_group, read_liberty, table_values, time_scale_ns

_CAP_SCALE_PF = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}


def _cap_scale_pf(lib) -> float:
    v, unit = lib.complex["capacitive_load_unit"]
    return float(v) * _CAP_SCALE_PF[unit.lower()]


def check_entries(cfg: Config, kit: Kit, liberty, corner: Corner) -> list[gates.Gate]:
    """One gate per entry type per arc or pin; every cell of the file is checked."""
    lib = read_liberty(liberty)
    header = read_header(kit.liberty(cfg.shipped_liberty))
    p = Point(corner.vdd_v, corner.temperature_c)
    ts, cs = time_scale_ns(lib), _cap_scale_pf(lib)
    lim = cfg.limits
    out: list[gates.Gate] = []
    for cg in lib.find("cell"):
        info = cell_info(cg.name)
        written = {pin.name: pin.attrs.get("function") for pin in cg.find("pin")
                   if pin.attrs.get("direction") == "output"}
        if info.kind == "flop":
            refs = {}
            for pin in info.timed_outputs:
                for t in cg.one("pin", pin).find("timing"):
                    when = t.attrs.get("when", "")
                    path = None if not when else (info.scan_data if when == info.scan_enable else info.data)
                    refs[(t.attrs.get("related_pin"), pin, when)] = (
                        t, reference.check_flop(cfg, kit, header, info, [p], pin, path)[p])
            ff = cg.one("ff")
            state_vars = tuple(x.strip() for x in ff.name.split(","))
            bad = reference.ff_group_matches(state_vars, ff.attrs, written,
                                             reference.flop_states(cfg, kit, info, p))
            ok = not bad and set(written) == set(info.outputs)
            out.append(gates.Gate(f"{cg.name} ff group and functions", float(ok), 1.0, ok,
                                  f"(simulated clear, preset, capture and hold of {', '.join(sorted(written))}"
                                  f"{': ' + bad[0] if bad else ''})"))
        elif info.kind in ("latch", "clock_gate"):
            refs = {}
            for pin in info.timed_outputs:
                for t in cg.one("pin", pin).find("timing"):
                    rel = t.attrs.get("related_pin")
                    ref = reference.check_level(cfg, kit, header, info, [p], rel, pin)[p]
                    refs[(rel, pin, "")] = (t, ref)
                    written_type = t.attrs.get("timing_type", "combinational")
                    ok = written_type == ref.timing_type
                    out.append(gates.Gate(f"{cg.name} {rel}->{pin} timing_type", float(ok), 1.0, ok,
                                          f"(written {written_type}, simulated {ref.timing_type})"))
            if info.kind == "latch":
                lt = cg.one("latch")
                state_vars = tuple(x.strip() for x in lt.name.split(","))
                bad = reference.latch_group_matches(state_vars, lt.attrs, written,
                                                    reference.latch_states(cfg, kit, info, p))
                what = "latch group and functions"
                ok = not bad and set(written) == set(info.outputs)
            else:
                st = cg.one("statetable")
                names = [x.strip() for x in st.name.split(",")]
                functions = {pin.name: pin.attrs.get("state_function") for pin in cg.find("pin")
                             if pin.attrs.get("direction") == "output"}
                bad = reference.statetable_matches({"inputs": names[0], "table": st.attrs.get("table", "")},
                                                   names[1], functions, reference.clock_gate_states(cfg, kit, info, p))
                what = "statetable and state_function"
                ok = not bad and None not in functions.values()
            out.append(gates.Gate(f"{cg.name} {what}", float(ok), 1.0, ok,
                                  f"(simulated sequence{': ' + bad[0] if bad else ''})"))
        else:
            truth = reference.truth_table(cfg, kit, info, p)
            refs = {(t.related_pin, t.pin, ""): (arc_group(lib, cg.name, t.pin, t.related_pin), t)
                    for t in reference.check_comb(cfg, kit, header, info, p, truth)}
            for pin in info.outputs:
                fn = written.get(pin)
                ok = fn is not None and reference.function_matches(fn, info.inputs, truth[pin])
                out.append(gates.Gate(f"{cg.name} {pin} function", float(ok), 1.0, ok,
                                      f"(written {fn!r} against the simulated truth table)"))
        for (rel, pin, when), (t, ref) in refs.items():
            arc = f"{cg.name} {rel}->{pin}" + (f" when {when}" if when else "")
            sense = t.attrs.get("timing_sense")
            ok = sense == ref.timing_sense
            out.append(gates.Gate(f"{arc} timing_sense", float(ok), 1.0, ok,
                                  f"(written {sense}, simulated {ref.timing_sense})"))
            for kind in ArcTable.KINDS:
                found = t.find(kind)
                if len(found) > 1:
                    out.append(gates.Gate(f"{arc} {kind}", 0.0, 1.0, False, f"(written {len(found)} times)"))
                    continue
                try:
                    written = table_values(found[0]) if found else None
                except (KeyError, IndexError, ValueError) as exc:
                    out.append(gates.Gate(f"{arc} {kind}", float("nan"), 1.0, False,
                                          f"(written table unreadable: {exc})"))
                    continue
                out += table_gates(f"{arc} {kind}", written, ts, cs, ref.slews_ns, ref.loads_pf, ref.table(kind),
                                   cfg.heldout_rel(cg.name, rel, pin, kind), lim.heldout_worst_abs_ns)
        out += constraint_gates(cfg, kit, header, info, cg, p, ts)
        caps = reference.check_pin_caps(cfg, kit, header, info, p)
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
    simulation (reference_constraints.py): the pin's change a margin later than the written
    value must pass and a margin earlier fail. A gate per pin, timing type and edge."""
    from . import reference_constraints
    reqs, names = [], []
    for pin in info.inputs:
        for t in cg.one("pin", pin).find("timing"):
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
