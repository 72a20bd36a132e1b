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
                i1, i2, vals = table_values(t.one(kind))
                if not (np.allclose(i1 * ts, ref.slews_ns, rtol=1e-6) and np.allclose(i2 * cs, ref.loads_pf, rtol=1e-6)):
                    out.append(gates.Gate(f"{arc} {kind} index", 0.0, 1.0, False,
                                          f"(written {i1 * ts}, {i2 * cs}; checked {ref.slews_ns}, {ref.loads_pf})"))
                out.append(gates.worst_error(vals * ts, ref.table(kind), cfg.heldout_rel(cg.name, rel, pin, kind),
                                             lim.heldout_worst_abs_ns, f"{arc} {kind}"))
        out += constraint_gates(cfg, kit, header, info, cg, p, ts)
        caps = reference.check_pin_caps(cfg, kit, header, info, p)
        for pin, (rise, fall) in caps.items():
            attrs = cg.one("pin", pin).attrs
            for name, ref_pf in (("capacitance", (rise + fall) / 2), ("rise_capacitance", rise),
                                 ("fall_capacitance", fall)):
                if name not in attrs:
                    out.append(gates.Gate(f"{cg.name} {pin} {name}", 0.0, 1.0, False, "(not written)"))
                    continue
                out.append(gates.worst_rel([float(attrs[name]) * cs], [ref_pf], cfg.pin_cap_rel,
                                           f"{cg.name} {pin} {name}"))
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
