"""Direct transistor-level characterisation (the calculator's anchors, and the cells
characterised directly at a use corner): deck values, jobs and their measures.

Stimuli are linear 0-100 % ramps whose 20-80 % time (the library's slew thresholds,
slew_derate_from_library = 1) equals the table's input slew."""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..cells import CellInfo, DataPath, data_paths, sensitizing, timing_sense
from ..config import Config, ConfigError
from ..kit import Kit
from ..libheader import Header, LibertyError
from ..sim import stored_state as ss
from ..sim.runner import render_deck, run_many
from ..tables import ArcTable, Point


# Stimulus times are shifted off the simulator's step grid: ngspice 45 stops with
# "timestep too small" when a breakpoint or the stop time lands on a multiple of a
# fixed maximum step.
GRID_OFFSET_NS = 0.000373
# and so are the ramps and a clock's high time: after a breakpoint ngspice's steps grow to the
# maximum step from a tenth of it, so a ramp of a whole number of picoseconds can end exactly on
# the steps that follow its start (a 4.179 ns ramp at a 2 ps step stops ngspice 45 at its end)
RAMP_OFFSET_NS = 0.0000271
# and a stop time a few steps past a round time: a stop just past one (0.373 ps past 6 ns
# at a 2 ps step) stops ngspice 45 with "timestep too small" on the last step
STOP_PAD_NS = 0.0417


def _t(x: float) -> str:
    return f"{x + GRID_OFFSET_NS:.10g}"


def ramp_ns(header: Header, slew_ns: float) -> float:
    lo, hi = header.slew_fracs
    if header.slew_derate != 1.0:
        raise LibertyError("only slew_derate_from_library = 1 is supported")
    return slew_ns / (hi - lo)


def instance_line(kit: Kit, cell: str, nodes: dict[str, str]) -> str:
    """X1 of the cell with its pins on the named nodes (supplies on VDD/VSS, other outputs
    open), preceded by the cell's definition where it comes from a user's netlist."""
    name, definition = kit.instance(cell)
    pins = kit.cell_pins(cell)
    conn = []
    for p in pins:
        if p in ("VDD", "VSS"):
            conn.append(p)
        elif p in nodes:
            conn.append(nodes[p])
        else:
            conn.append(f"nc_{p.lower()}")   # an unloaded output
    return (f"{definition}\n" if definition else "") + f"X1 {' '.join(conn)} {name}"


# A direct deck's period must hold four of its ramps and the stored-state lead: a flop's clock
# is high for half a period between two ramps and quiet again before its next edge; a latch's
# data moves a quarter period after its enable has closed; a combinational input's pulse is half
# a period wide and falls one ramp before the run ends.
PERIOD_RAMPS = 4


def check_period(cfg: Config, header: Header, slew_ns: float, cell: str) -> float:
    """The ramp of slew_ns; ConfigError when transient.period_ns cannot hold it."""
    r = ramp_ns(header, slew_ns)
    need = PERIOD_RAMPS * r + 2 * ss.LEAD_NS
    if cfg.period_ns < need:
        raise ConfigError(f"{cell}: transient.period_ns = {cfg.period_ns:g} ns cannot hold the ramp of an input slew "
                          f"of {slew_ns:g} ns ({r:.4g} ns, 0-100 %): the direct decks need at least {need:.4g} ns")
    return r


def _ramp(header: Header, slew_ns: float) -> float:
    """The 0-100 % ramp a direct deck drives for slew_ns: ramp_ns, off the step grid."""
    return ramp_ns(header, slew_ns) + RAMP_OFFSET_NS


def _common(cfg: Config, header: Header, cell: str, p: Point, slew_ns: float) -> dict:
    check_period(cfg, header, slew_ns, cell)
    lo, hi = header.slew_fracs
    return {"cell": cell, "vdd_v": p.vdd_v, "temp_c": p.temperature_c, "model_lib": cfg.model_lib,
            "process": cfg.process, "slew_ns": slew_ns, "ramp_ns": f"{_ramp(header, slew_ns):.10g}",
            "step_ps": cfg.max_step_ps, "v_in": f"{header.delay_frac * p.vdd_v:.6g}",
            "v_out": f"{header.delay_frac * p.vdd_v:.6g}", "v_slew_lo": f"{lo * p.vdd_v:.6g}",
            "v_slew_hi": f"{hi * p.vdd_v:.6g}"}


def _flop_values(cfg: Config, kit: Kit, header: Header, info: CellInfo, out: str, p: Point, slew_ns: float,
                 path: DataPath | None) -> dict:
    """seq_ckq.sp's stimulus (and seq_ckq_state.sp's settle): every value but the load."""
    path = path or data_paths(info)[0]
    per = cfg.period_ns
    v = _common(cfg, header, info.name, p, slew_ns)
    edge = 0.2 * per                       # data and reset ramps
    inverted = info.outputs[out].strip() == info.ff["state"][1]
    v.update({
        "period_ns": _t(per), "half_ns": f"{per / 2 + RAMP_OFFSET_NS:.10g}", "out": out,
        "data_pin": path.data, "rise_edge": 2 if inverted else 1, "fall_edge": 1 if inverted else 2,
        "d_rise_ns": _t(0.4 * per), "d_rise_end_ns": _t(0.4 * per + edge / 4),
        "d_fall_ns": _t(1.4 * per), "d_fall_end_ns": _t(1.4 * per + edge / 4),
        "rst_ns": _t(0.1 * per), "rst_end_ns": _t(0.1 * per + edge / 4),
        "side_sources": "\n".join(f"VS_{s} s_{s.lower()} 0 dc {p.vdd_v if val else 0}"
                                  for s, val in path.side.items()),
        "instance": instance_line(kit, info.name, {info.clock: "ck", path.data: "d", info.clear: "rb", out: out,
                                                   **{s: f"s_{s.lower()}" for s in path.side}}),
    })
    return v


def flop_deck(cfg: Config, kit: Kit, header: Header, info: CellInfo, out: str, p: Point,
              slew_ns: float, load_pf: float, path: DataPath | None = None) -> str:
    """CK->out of a flop through one data path: the data pin captures 1, then 0; the
    other output is left open. Q rises at the first clock edge and falls at the second;
    an inverted output (IQN) the other way round."""
    v = _flop_values(cfg, kit, header, info, out, p, slew_ns, path)
    v.update({"load_pf": load_pf, "stop_ns": _t(2.6 * cfg.period_ns)})
    return render_deck("seq_ckq.sp", v)


def _state_timing(cfg: Config, p: Point, ramp: float, reads_ns: dict[str, float], loads_pf) -> dict:
    """The stored-state values every *_state.sp deck shares: the settle's step and stop, the
    times its state is read at (name -> time of the measured edge's ramp start in the settle,
    each read LEAD_NS before it), the edge runs' ramp, stop time and `stop when` levels, and
    the loads."""
    lead = ss.LEAD_NS + GRID_OFFSET_NS     # an edge run's ramp starts at _t(LEAD_NS)
    v = {f"{k}_read_ns": f"{t - lead:.9g}" for k, t in reads_ns.items()}
    v.update({f"{k}_rest_from_ns": f"{t - lead - ss.LEAD_NS:.9g}" for k, t in reads_ns.items()})
    v.update(ss.loads_values(loads_pf))
    v.update({
        "lead_ns": f"{ss.LEAD_NS:g}", "settle_step_ps": f"{ss.SETTLE_STEP_PS:g}",
        "settle_max_step_ps": f"{ss.SETTLE_MAX_STEP_PS:g}", "settle_trtol": f"{ss.SETTLE_TRTOL:g}",
        "settle_chgtol": f"{ss.SETTLE_CHGTOL:g}", "trtol": f"{ss.DEFAULT_TRTOL:g}",
        "chgtol": f"{ss.DEFAULT_CHGTOL:g}",
        "settle_stop_ns": f"{max(reads_ns.values()) - lead / 2:.9g}",
        "edge_start_ns": _t(ss.LEAD_NS), "edge_end_ns": _t(ss.LEAD_NS + ramp),
        "edge_stop_ns": _t(ss.LEAD_NS + ramp + cfg.period_ns + STOP_PAD_NS),
        "v_stop_rise": f"{(1 - ss.STOP_FRAC) * p.vdd_v:.6g}", "v_stop_fall": f"{ss.STOP_FRAC * p.vdd_v:.6g}",
    })
    return v


def flop_state_deck(cfg: Config, kit: Kit, header: Header, info: CellInfo, out: str, p: Point,
                    slew_ns: float, loads_pf, path: DataPath | None = None) -> str:
    """flop_deck's arc at every load of loads_pf in one session, each measured clock edge run
    alone from the state the full stimulus leaves before it (stored_state)."""
    path = path or data_paths(info)[0]
    v = _flop_values(cfg, kit, header, info, out, p, slew_ns, path)
    # the clock's k-th rising ramp starts at k times the pulse's delay and period (both _t(period))
    per = float(v["period_ns"])
    v.update(_state_timing(cfg, p, float(v["ramp_ns"]), {"rise": v["rise_edge"] * per, "fall": v["fall_edge"] * per},
                           loads_pf))
    # data is 1 before the first clock edge, 0 before the second
    v.update({"d_rise_v": p.vdd_v if v["rise_edge"] == 1 else 0, "d_fall_v": p.vdd_v if v["fall_edge"] == 1 else 0})
    driven = {info.clock, path.data, info.clear, *path.side}
    v.update(ss.state_values(ss.state_nodes(kit, info.name, driven, {out: out})))
    return render_deck("seq_ckq_state.sp", v)


def _latch_values(cfg: Config, kit: Kit, header: Header, info: CellInfo, out: str, p: Point,
                  slew_ns: float) -> tuple[dict, tuple[float, float], tuple[float, float]]:
    """seq_latch.sp's stimulus (and seq_latch_state.sp's settle): every value but the load; the
    times the enable's two measured openings start; its open and closed levels."""
    per = cfg.period_ns
    r = _ramp(header, slew_ns)
    v = _common(cfg, header, info.name, p, slew_ns)
    hi, lo = (0.0, p.vdd_v) if info.enable_active_low else (p.vdd_v, 0.0)
    # (time, level) corners: open, closing at 0.25 periods, opening at 1, closing at 1.5, opening at 2
    pts = [(0.0, hi)]
    for t0, a, b in ((0.25 * per, hi, lo), (per - r / 2, lo, hi), (1.5 * per, hi, lo), (2 * per - r / 2, lo, hi)):
        pts += [(t0, a), (t0 + r, b)]
    side = {info.clear: 1} if info.clear else {}
    v.update({
        "enable": info.enable, "out": out,
        "enable_pwl": " ".join(f"{_t(t) if t else '0'}n {lv:.6g}" for t, lv in pts),
        "open_edge": "FALL" if info.enable_active_low else "RISE",
        "d_rise_ns": _t(0.5 * per), "d_rise_end_ns": _t(0.5 * per + 0.05 * per),
        "d_fall_ns": _t(1.75 * per), "d_fall_end_ns": _t(1.75 * per + 0.05 * per),
        "side_sources": "\n".join(f"VS_{s} s_{s.lower()} 0 dc {p.vdd_v if val else 0}" for s, val in side.items()),
        "instance": instance_line(kit, info.name, {info.enable: "en", info.data: "d", out: out,
                                                   **{s: f"s_{s.lower()}" for s in side}}),
    })
    openings = (per - r / 2 + GRID_OFFSET_NS, 2 * per - r / 2 + GRID_OFFSET_NS)
    return v, openings, (hi, lo)


def latch_deck(cfg: Config, kit: Kit, header: Header, info: CellInfo, out: str, p: Point,
               slew_ns: float, load_pf: float) -> str:
    """enable->out of a latch: D rises while the latch is closed and the enable opens it at
    one period (out rises), D falls while it is closed again and the enable opens it at two
    periods (out falls). The latch starts open with D = 0; a clear is held inactive."""
    v, _, _ = _latch_values(cfg, kit, header, info, out, p, slew_ns)
    v.update({"load_pf": load_pf, "stop_ns": _t(2.6 * cfg.period_ns)})
    return render_deck("seq_latch.sp", v)


def latch_state_deck(cfg: Config, kit: Kit, header: Header, info: CellInfo, out: str, p: Point,
                     slew_ns: float, loads_pf) -> str:
    """latch_deck's arc at every load of loads_pf in one session, each measured opening of the
    enable run alone from the state the full stimulus leaves before it (stored_state)."""
    v, (first, second), (open_v, closed_v) = _latch_values(cfg, kit, header, info, out, p, slew_ns)
    v.update(_state_timing(cfg, p, float(v["ramp_ns"]), {"rise": first, "fall": second}, loads_pf))
    # data is 1 while the latch is closed before the first opening, 0 before the second
    v.update({"d_rise_v": p.vdd_v, "d_fall_v": 0, "open_v": f"{open_v:.6g}", "closed_v": f"{closed_v:.6g}"})
    driven = {info.enable, info.data, *([info.clear] if info.clear else [])}
    v.update(ss.state_values(ss.state_nodes(kit, info.name, driven, {out: out})))
    return render_deck("seq_latch_state.sp", v)


def _comb_values(cfg: Config, kit: Kit, header: Header, info: CellInfo, pin: str, out: str, p: Point,
                 slew_ns: float, side: dict | None, sense: str | None) -> tuple[dict, dict]:
    """comb_arc.sp's stimulus (and comb_arc_state.sp's settle): every value but the load; and
    the side inputs held."""
    per = cfg.period_ns / 2
    if side is None:
        fn = info.outputs[out]
        side = sensitizing(fn, info.inputs, pin)
        sense = timing_sense(fn, info.inputs, pin)
    if sense == "non_unate":
        raise ValueError(f"{info.name} {pin}->{out}: non_unate combinational arcs are not supported")
    rise_first = sense == "positive_unate"
    v = _common(cfg, header, info.name, p, slew_ns)
    v.update({
        "pin": pin, "out": out, "period_ns": _t(per),
        "out_edge_a": "RISE" if rise_first else "FALL", "out_edge_b": "FALL" if rise_first else "RISE",
        "side_sources": "\n".join(f"VS_{s} s_{s.lower()} 0 dc {p.vdd_v if val else 0}" for s, val in side.items()),
        "instance": instance_line(kit, info.name, {pin: "in", out: out,
                                                   **{s: f"s_{s.lower()}" for s in side}}),
    })
    return v, side


def comb_deck(cfg: Config, kit: Kit, header: Header, info: CellInfo, pin: str, out: str, p: Point,
              slew_ns: float, load_pf: float, side: dict | None = None, sense: str | None = None) -> str:
    """pin->out with the other inputs held: by default the first sensitizing assignment of
    a combinational cell's function; a sequential cell's transparent arc passes its own."""
    v, _ = _comb_values(cfg, kit, header, info, pin, out, p, slew_ns, side, sense)
    v.update({"stop_ns": _t(3 * (cfg.period_ns / 2) + STOP_PAD_NS), "load_pf": load_pf})
    return render_deck("comb_arc.sp", v)


def comb_state_deck(cfg: Config, kit: Kit, header: Header, info: CellInfo, pin: str, out: str, p: Point,
                    slew_ns: float, loads_pf, side: dict | None = None, sense: str | None = None) -> str:
    """comb_deck's arc at every load of loads_pf in one session, each input edge run alone from
    the state the full stimulus leaves before it (stored_state)."""
    v, side = _comb_values(cfg, kit, header, info, pin, out, p, slew_ns, side, sense)
    # comb_arc.sp's pulse: its delay and its width are both _t(period / 2): the input rises after
    # one delay and falls a width after its rise ends
    per, r = float(v["period_ns"]), float(v["ramp_ns"])
    v.update(_state_timing(cfg, p, r, {"in_rise": per, "in_fall": 2 * per + r}, loads_pf))
    lo, hi = v["v_slew_lo"], v["v_slew_hi"]
    for e in ("a", "b"):
        rises = v[f"out_edge_{e}"] == "RISE"
        v.update({f"tran_{e}": "t_out_rise" if rises else "t_out_fall",
                  f"v_from_{e}": lo if rises else hi, f"v_to_{e}": hi if rises else lo,
                  f"stop_{e}": f"> {v['v_stop_rise']}" if rises else f"< {v['v_stop_fall']}"})
    for k in ("v_stop_rise", "v_stop_fall", "v_slew_lo", "v_slew_hi"):
        del v[k]
    v["pulse_period_ns"] = _t(3 * (cfg.period_ns / 2) + STOP_PAD_NS)
    v.update(ss.state_values(ss.state_nodes(kit, info.name, {pin, *side}, {out: out})))
    return render_deck("comb_arc_state.sp", v)


def pin_cap_deck(cfg: Config, kit: Kit, header: Header, info: CellInfo, pin: str, p: Point,
                 slew_ns: float) -> str:
    per = cfg.period_ns / 2
    r = _ramp(header, slew_ns)
    others = [q for q in info.inputs if q != pin]
    # sequential cells: clear and preset released (high), the others low; combinational: others high
    side = {q: 1 for q in others}
    if info.sequential:
        side = {q: (1 if q in (info.clear, info.preset) else 0) for q in others}
    v = _common(cfg, header, info.name, p, slew_ns)
    for k in ("v_in", "v_out", "v_slew_lo", "v_slew_hi", "slew_ns"):
        v.pop(k)
    v.update({
        "pin": pin, "period_ns": _t(per), "stop_ns": _t(3 * per + STOP_PAD_NS),
        # charge delivered from the start of each ramp until the input crosses the
        # delay threshold: the load a driver sees up to its own delay threshold
        "t0_ns": _t(per), "t1_ns": _t(per + header.delay_frac * r),
        "t2_ns": _t(2 * per + r), "t3_ns": _t(2 * per + r + header.delay_frac * r),
        "side_sources": "\n".join(f"VS_{s} s_{s.lower()} 0 dc {p.vdd_v if val else 0}" for s, val in side.items()),
        "instance": instance_line(kit, info.name, {pin: "in", **{s: f"s_{s.lower()}" for s in side}}),
    })
    return render_deck("pin_cap.sp", v)


# ------------------------------------------------------------------ tables

@dataclass
class CellData:
    """What the Liberty writer needs of one cell at one corner."""
    info: CellInfo
    arcs: list[ArcTable]
    pin_cap_pf: dict[str, float]
    pin_cap_rise_pf: dict[str, float] = field(default_factory=dict)
    pin_cap_fall_pf: dict[str, float] = field(default_factory=dict)
    constraints: list = field(default_factory=list)   # a clock gate's setup and hold (constraints.Constraint)


def _grid(cfg, p: Point | None = None, entries=None):
    """The table entries (i, j, slew, load) to run at point p: all of them, or those that
    entries (point -> [(i, j), ...]) names for p."""
    grid = [(i, j, s, c) for i, s in enumerate(cfg.input_slew_ns) for j, c in enumerate(cfg.load_pf)]
    if entries is None:
        return grid
    want = {tuple(e) for e in entries.get(p, ())}
    return [g for g in grid if (g[0], g[1]) in want]


def _empty(cfg) -> list[np.ndarray]:
    """Four tables of NaN: an entry not run at a point stays NaN there."""
    n, m = len(cfg.input_slew_ns), len(cfg.load_pf)
    return [np.full((n, m), np.nan) for _ in range(4)]


# the direct decks run as stored-state edges (stored_state), by kind of deck: the project's choice
STORED_STATE = {"flop": True, "latch": True, "transparent": True, "combinational": True}

FLOP_MEASURES = ["ckq_rise", "ckq_fall", "q_rise_tran", "q_fall_tran"]
COMB_MEASURES = ["d_in_rise", "d_in_fall", "t_out_rise", "t_out_fall"]
COMB_REST = ("rest_in_rise", "rest_in_fall")


def _rows(cfg, p: Point, entries=None):
    """_grid's entries at p by input slew: [(i, slew, [(j, load), ...]), ...]."""
    rows: dict[int, tuple] = {}
    for i, j, s, c in _grid(cfg, p, entries):
        rows.setdefault(i, (i, s, []))[2].append((j, c))
    return list(rows.values())


def _entry_jobs(cfg, kit, points, entries, name: str, measures: list[str], full, state, stored: bool,
                rest: tuple[str, ...] = ("rest_rise", "rest_fall"), rest_per_load: bool = False):
    """The jobs of one arc at every point: (keys, job, measures, fallback) with keys the table
    entries [(p, i, j), ...] the job measures, and fallback None for a full-stimulus job, or for
    a stored-state session the function that gives its entries' full-stimulus jobs.
    full(p, slew, load) is the full-stimulus deck of one entry; state(p, slew, loads) the
    stored-state deck of one input slew at several loads, whose measures carry the load's number
    (name_1, name_2, ...), and whose rest measures (how far the output moved before each state
    read, stored_state.at_rest) are rest, numbered by load too when rest_per_load."""
    jobs = []
    for p in points:
        for i, s, js in _rows(cfg, p, entries):
            tag = f"{name}-{p.vdd_v:g}V{p.temperature_c:g}C-{i}"
            if stored:
                n = len(js)
                checks = [f"{r}_{k}" for k in range(1, n + 1) for r in rest] if rest_per_load else list(rest)
                jobs.append(([(p, i, j) for j, _ in js],
                             (state(p, s, [c for _, c in js]), kit,
                              {"measures": [f"{m}_{k}" for k in range(1, n + 1) for m in measures] + checks,
                               "name": f"{tag}-state"}), measures,
                             lambda p=p, s=s, js=js, tag=tag: [
                                 (full(p, s, c), kit, {"measures": list(measures), "name": f"{tag}{j}"})
                                 for j, c in js]))
            else:
                jobs += [([(p, i, j)], (full(p, s, c), kit, {"measures": list(measures), "name": f"{tag}{j}"}),
                          measures, None) for j, c in js]
    return jobs


def run_entries(jobs) -> list[tuple[int, tuple, dict]]:
    """Every table entry of _entry_jobs' jobs: (the job's index, the entry (p, i, j), its
    measures by their names, unnumbered). A stored-state session whose output was not at rest
    before a state read (stored_state.at_rest) is run again with the full stimulus, and counted
    in stored_state.FALLBACKS."""
    res = run_many([job for _, job, _, _ in jobs])
    out, again = [], []
    for n, ((keys, job, measures, fallback), r) in enumerate(zip(jobs, res)):
        if fallback is None:
            out.append((n, keys[0], {m: r.measures[m] for m in measures}))
            continue
        bad = ss.loads_not_at_rest(ss.at_rest(r.measures, keys[0][0].vdd_v, f"{job[2]['name']} ({r.folder})"),
                                   len(keys))
        if bad:
            again += [(n, key, job_, measures) for k, (key, job_) in enumerate(zip(keys, fallback()), 1) if k in bad]
            ss.FALLBACKS["sessions"] += 1
            ss.FALLBACKS["entries"] += len(bad)
        out += [(n, key, {m: r.measures[f"{m}_{k}"] for m in measures}) for k, key in enumerate(keys, 1)
                if k not in bad]
    if again:
        res = run_many([job for _, _, job, _ in again])
        out += [(n, key, {m: r.measures[m] for m in measures}) for (n, key, _, measures), r in zip(again, res)]
    return out


def flop_jobs(cfg, kit, header, info, points: list[Point], out="Q", path: DataPath | None = None, entries=None,
              stored_state: bool | None = None):
    """The jobs of run_flop_tables (see _entry_jobs): stored-state edges as STORED_STATE chooses,
    or as stored_state says."""
    stored = STORED_STATE["flop"] if stored_state is None else stored_state
    tag = "" if path is None or path.data == info.data else f"-{path.name}"
    return _entry_jobs(cfg, kit, points, entries, f"{info.name}-{out}{tag}", FLOP_MEASURES,
                       lambda p, s, c: flop_deck(cfg, kit, header, info, out, p, s, c, path),
                       lambda p, s, cs: flop_state_deck(cfg, kit, header, info, out, p, s, cs, path), stored)


def run_flop_tables(cfg: Config, kit: Kit, header: Header, info: CellInfo, points: list[Point],
                    out: str = "Q", path: DataPath | None = None, entries=None,
                    stored_state: bool | None = None) -> dict[Point, ArcTable]:
    """Direct CK->out tables of a flop at each point, through one data path (the anchors):
    every entry, or those of entries (point -> [(i, j), ...]; the others stay NaN)."""
    path = path or data_paths(info)[0]
    done = run_entries(flop_jobs(cfg, kit, header, info, points, out, path, entries, stored_state))
    tabs: dict[Point, ArcTable] = {}
    for p in points:
        tabs[p] = ArcTable(info.name, info.clock, out, "rising_edge", "non_unate",
                           cfg.input_slew_ns, cfg.load_pf, *_empty(cfg), path.when, path.sdf_cond)
    for _, (p, i, j), m in done:
        t = tabs[p]
        t.cell_rise[i, j] = m["ckq_rise"] * 1e9
        t.cell_fall[i, j] = m["ckq_fall"] * 1e9
        t.rise_transition[i, j] = m["q_rise_tran"] * 1e9
        t.fall_transition[i, j] = m["q_fall_tran"] * 1e9
    return tabs


@dataclass(frozen=True)
class ArcSpec:
    """One arc of a level-sensitive cell (a latch, a clock gate) for the calculator: its
    pins, Liberty timing type and sense, and the inputs held while it is run."""
    related: str
    out: str
    timing_type: str                 # rising_edge, falling_edge or combinational
    sense: str
    side: tuple = ()                 # ((pin, 0 or 1), ...)


def level_arcs(info: CellInfo) -> list[ArcSpec]:
    """A latch: enable->Q (rising_edge for a latch transparent while its enable is high,
    falling_edge for one transparent while it is low) and D->Q while it is transparent;
    a clock gate: CLK->GCLK with the enable high and the test enable low."""
    if info.kind == "latch":
        open_level = 0 if info.enable_active_low else 1
        clear = ((info.clear, 1),) if info.clear else ()
        return [ArcSpec(info.enable, out, "falling_edge" if info.enable_active_low else "rising_edge", "non_unate")
                for out in info.timed_outputs] + \
               [ArcSpec(info.data, out, "combinational", "positive_unate", ((info.enable, open_level),) + clear)
                for out in info.timed_outputs]
    if info.kind == "clock_gate":
        return [ArcSpec(info.clock, out, "combinational", "positive_unate", ((info.enable, 1), (info.test, 0)))
                for out in info.timed_outputs]
    raise ValueError(f"{info.name} is a {info.kind} cell: no level-sensitive arcs")


def level_jobs(cfg, kit, header, info: CellInfo, spec: ArcSpec, points: list[Point], entries=None,
               stored_state: bool | None = None):
    """The jobs of run_level_tables (see _entry_jobs): stored-state edges as STORED_STATE chooses
    (a latch's enable arc by "latch", a transparent or clock-gate arc by "transparent"), or as
    stored_state says."""
    name = f"{info.name}-{spec.related}{spec.out}"
    if spec.timing_type == "combinational":
        side = dict(spec.side)
        stored = STORED_STATE["transparent"] if stored_state is None else stored_state
        return _entry_jobs(cfg, kit, points, entries, name, COMB_MEASURES,
                           lambda p, s, c: comb_deck(cfg, kit, header, info, spec.related, spec.out, p, s, c, side,
                                                     spec.sense),
                           lambda p, s, cs: comb_state_deck(cfg, kit, header, info, spec.related, spec.out, p, s, cs,
                                                            side, spec.sense), stored, COMB_REST, True)
    stored = STORED_STATE["latch"] if stored_state is None else stored_state
    return _entry_jobs(cfg, kit, points, entries, name, FLOP_MEASURES,
                       lambda p, s, c: latch_deck(cfg, kit, header, info, spec.out, p, s, c),
                       lambda p, s, cs: latch_state_deck(cfg, kit, header, info, spec.out, p, s, cs), stored)


def run_level_tables(cfg: Config, kit: Kit, header: Header, info: CellInfo, spec: ArcSpec,
                     points: list[Point], entries=None, stored_state: bool | None = None) -> dict[Point, ArcTable]:
    """Direct tables of one arc of a latch or clock gate at each point (the anchors):
    every entry, or those of entries (point -> [(i, j), ...]; the others stay NaN)."""
    jobs = level_jobs(cfg, kit, header, info, spec, points, entries, stored_state)
    tabs = {p: ArcTable(info.name, spec.related, spec.out, spec.timing_type, spec.sense, cfg.input_slew_ns,
                        cfg.load_pf, *_empty(cfg)) for p in points}
    for _, (p, i, j), m in run_entries(jobs):
        m_ = [m[k] * 1e9 for k in jobs[0][2]]
        t = tabs[p]
        # a positive-unate transparent arc: the input's rise makes the output's rise
        t.cell_rise[i, j], t.cell_fall[i, j], t.rise_transition[i, j], t.fall_transition[i, j] = m_
    return tabs


def run_pin_caps(cfg, kit, header, info: CellInfo, p: Point, pins=None):
    """Input pin capacitances (pF): (capacitance, rise_capacitance, fall_capacitance), each
    a dict by pin. rise (fall) is the charge the pin's source delivers from the start of a
    rising (falling) ramp until the pin crosses the delay threshold, over that voltage
    step; capacitance is their mean."""
    pins = list(pins or info.inputs)
    slew = cfg.input_slew_ns[0]
    res = run_many([(pin_cap_deck(cfg, kit, header, info, pin, p, slew), kit,
                     {"measures": ["q_rise", "q_fall"], "name": f"cap-{info.name}-{pin}"}) for pin in pins])
    dv = header.delay_frac * p.vdd_v
    rise = {pin: float(abs(r.measures["q_rise"]) / dv * 1e12) for pin, r in zip(pins, res)}
    fall = {pin: float(abs(r.measures["q_fall"]) / dv * 1e12) for pin, r in zip(pins, res)}
    return {pin: (rise[pin] + fall[pin]) / 2 for pin in pins}, rise, fall


def comb_tables(cfg: Config, kit: Kit, header: Header, info: CellInfo, p: Point,
                stored_state: bool | None = None) -> list[ArcTable]:
    """Every arc of a combinational cell at one corner: stored-state edges as
    STORED_STATE["combinational"] chooses, or as stored_state says."""
    stored = STORED_STATE["combinational"] if stored_state is None else stored_state
    n, m = len(cfg.input_slew_ns), len(cfg.load_pf)
    arcs: dict[tuple[str, str], ArcTable] = {}
    jobs, arc_of = [], []
    for out in info.outputs:
        for pin in info.inputs:
            js = _entry_jobs(cfg, kit, [p], None, f"{info.name}-{pin}{out}", COMB_MEASURES,
                             lambda p_, s, c, pin=pin, out=out: comb_deck(cfg, kit, header, info, pin, out, p_, s, c),
                             lambda p_, s, cs, pin=pin, out=out: comb_state_deck(cfg, kit, header, info, pin, out,
                                                                                 p_, s, cs), stored, COMB_REST, True)
            jobs += js
            arc_of += [(out, pin)] * len(js)
    for k, (_, i, j), r in run_entries(jobs):
        out, pin = arc_of[k]
        sense = timing_sense(info.outputs[out], info.inputs, pin)
        t = arcs.get((out, pin))
        if t is None:
            t = arcs[(out, pin)] = ArcTable(info.name, pin, out, "combinational", sense, cfg.input_slew_ns,
                                            cfg.load_pf, *(np.zeros((n, m)) for _ in range(4)))
        rise_in, fall_in = r["d_in_rise"] * 1e9, r["d_in_fall"] * 1e9
        # positive unate: input rise -> output rise; negative: input rise -> output fall
        t.cell_rise[i, j], t.cell_fall[i, j] = (rise_in, fall_in) if sense == "positive_unate" else (fall_in, rise_in)
        t.rise_transition[i, j] = r["t_out_rise"] * 1e9
        t.fall_transition[i, j] = r["t_out_fall"] * 1e9
    return list(arcs.values())


def run_comb_cell(cfg: Config, kit: Kit, header: Header, info: CellInfo, p: Point,
                  stored_state: bool | None = None) -> CellData:
    """A combinational cell characterised directly at one corner: its arcs (comb_tables) and
    its pin capacitances."""
    return CellData(info, comb_tables(cfg, kit, header, info, p, stored_state),
                    *run_pin_caps(cfg, kit, header, info, p))
