"""The latches in the independent reference: the transparent level and the latch group from
a simulated sequence, enable->Q and D->Q runs with their own stimulus. Reads a cell and its
points; returns ArcTables and the simulated states."""
from __future__ import annotations

import numpy as np

from ..sim import measure
from ..cells import CellInfo
from ..config import Config
from ..kit import Kit
from ..libheader import Header
from ..sim.runner import render_deck, run_many
from ..tables import ArcTable, Point
from .combinational import transparent_runs
from .logic import disagreements, evaluate
from .stimulus import OFF_GRID_NS, base_values, dut, full_ramp_ns, new_tables, sequence_text, sources, thresholds, times


# ----------------------------------------------------------------- latches

def latch_steps(info: CellInfo) -> list[dict[str, int]]:
    """The inputs of each step of the latch's state sequence (one period each): the data
    toggles at each level of the enable, then a clear (active low) is asserted at each
    level. Which level is transparent is what the sequence finds out."""
    e, d = info.enable, info.data
    steps = [{e: 1, d: 0}, {e: 1, d: 1}, {e: 1, d: 0}, {e: 1, d: 1},
             {e: 0, d: 1}, {e: 0, d: 0}, {e: 0, d: 1}, {e: 0, d: 0},
             {e: 1, d: 0}, {e: 0, d: 0}, {e: 0, d: 1}]
    if info.clear:
        c = info.clear
        steps = [{**s, c: 1} for s in steps]
        steps += [{e: 0, d: 1, c: 1}, {e: 1, d: 1, c: 1}, {e: 1, d: 1, c: 0}, {e: 0, d: 1, c: 0},
                  {e: 0, d: 1, c: 1}, {e: 1, d: 1, c: 1}, {e: 0, d: 1, c: 1}, {e: 0, d: 1, c: 0}]
    return steps


def _sequence_deck(cfg: Config, kit: Kit, info: CellInfo, p: Point, steps: list[dict[str, int]],
                   nodes_out: dict[str, str], title: str) -> str:
    """A transient that holds each step's inputs for one period (2 % ramps at 5 % of it)."""
    per = cfg.period_ns
    edge = 0.02 * per
    waves = {pin: [f"0 {'{supply}' if steps[0][pin] else 0}"] for pin in steps[0]}
    for k, inputs in enumerate(steps[1:], start=1):
        t0 = k * per + OFF_GRID_NS
        for pin, val in inputs.items():
            prev = waves[pin][-1].split()[1]
            waves[pin] += [f"{t0 + 0.05 * per:.6g}n {prev}", f"{t0 + 0.05 * per + edge:.6g}n "
                           f"{'{supply}' if val else 0}"]
    return sequence_text(cfg, kit, info, p, title, waves, {}, nodes_out, len(steps) * per)


def latch_states(cfg: Config, kit: Kit, info: CellInfo, p: Point) -> list[dict]:
    """Each output at the end of each step of latch_steps, as 0/1, with the step's inputs."""
    steps = latch_steps(info)
    outs = {pin: f"o_{pin.lower()}" for pin in info.outputs}
    r = run_many([(_sequence_deck(cfg, kit, info, p, steps, outs, "latch sequence"), kit,
                   {"outputs": ["waves.dat"], "name": f"state-{info.name}"})])[0]
    w = r.data("waves.dat")
    t = w[:, 0]
    found = []
    for k, inputs in enumerate(steps):
        i = int(np.searchsorted(t, ((k + 0.97) * cfg.period_ns + OFF_GRID_NS) * 1e-9))
        found.append({**inputs, **{pin: int(w[i, 1 + n] > p.vdd_v / 2) for n, pin in enumerate(outs)}})
    return found


def transparent_level(info: CellInfo, states: list[dict]) -> int:
    """The enable level at which the simulated output followed the data (a clear inactive)."""
    e, d = info.enable, info.data
    out = next(iter(info.outputs))
    seen = set()
    for a, b in zip(states, states[1:]):
        if a[e] == b[e] and a[d] != b[d] and (not info.clear or (a[info.clear] and b[info.clear])):
            seen.add((b[e], b[out] == b[d] and a[out] != b[out]))
    levels = {lv for lv, followed in seen if followed}
    if len(levels) != 1 or any(not f for lv, f in seen if lv in levels):
        raise ValueError(f"reference: {info.name} follows its data at enable levels {sorted(levels)}: "
                         "not a latch")
    return levels.pop()


def latch_group_matches(state_vars: tuple[str, str], group: dict[str, str], functions: dict[str, str],
                        states: list[dict]) -> list[str]:
    """Where the written latch group (enable, data_in, clear, preset) and the output pins'
    functions of its state variables disagree with the simulated sequence; empty when
    they agree."""
    var, var_n = state_vars
    bad, env = [], None
    for k, s in enumerate(states):
        pins = {n: v for n, v in s.items() if n not in functions}
        if "enable" not in group or "data_in" not in group:
            return [f"the latch group lacks enable or data_in: {sorted(group)}"]
        if "clear" in group and evaluate(group["clear"], pins):
            env = {var: 0, var_n: 1}
        elif "preset" in group and evaluate(group["preset"], pins):
            env = {var: 1, var_n: 0}
        elif evaluate(group["enable"], pins):
            nxt = evaluate(group["data_in"], pins)
            env = {var: nxt, var_n: 1 - nxt}
        if env is not None:
            bad += disagreements(functions, env, s, f"step {k} ({pins})")
    return bad


def _enable_pwl(level: int, corners: list[float], ramp_ns: float) -> str:
    """An enable open (at level) from 0, then switching at each corner time with linear ramps."""
    v = ["{supply}", "0"] if level else ["0", "{supply}"]
    pts, now = [f"0 {v[0]}"], 0
    for t0 in corners:
        pts += [f"{t0 + OFF_GRID_NS:.7g}n {v[now]}", f"{t0 + ramp_ns + OFF_GRID_NS:.7g}n {v[1 - now]}"]
        now = 1 - now
    return " ".join(pts)


def latch_runs(cfg: Config, kit: Kit, header: Header, info: CellInfo, requests: list[tuple[Point, float, float]],
               out: str, level: int) -> list[dict]:
    """enable->out of the latch at each (point, slew_ns, load_pf): the data rises while the
    latch is closed and the enable opens it (out rises), falls while it is closed and the
    enable opens it again (out falls). level: the simulated transparent level. Each result
    holds the four kinds (ns), the output's sense and the opening edge of the enable."""
    per = cfg.period_ns
    side = {info.clear: 1} if info.clear else {}
    jobs = []
    for p, s, c in requests:
        r = full_ramp_ns(header, s)
        v = base_values(cfg, info, p, c)
        v.update({"enable": info.enable, "out": out, "ramp_ns": f"{r:.6g}",
                  "enable_pwl": _enable_pwl(level, [0.2 * per, per - r / 2, 1.55 * per, 2 * per - r / 2], r),
                  **times(t_d1=0.35 * per, t_d1e=0.4 * per, t_d0=1.8 * per, t_d0e=1.85 * per, stop_ns=3.0 * per),
                  "side_sources": sources(side),
                  "instance": dut(kit, info.name, {info.enable: "gate", info.data: "din", out: out,
                                                   **{q: f"side_{q.lower()}" for q in side}})})
        jobs.append((render_deck("latch_check.sp", v), kit,
                     {"outputs": ["waves.dat"],
                      "name": f"chk-{info.name}-{out}-{p.vdd_v:g}V{p.temperature_c:g}C-{s:g}ns{c:g}pF"}))
    res = run_many(jobs)
    dfrac, lo, hi = thresholds(header)
    opening = "rise" if level else "fall"
    found = []
    for (p, s, c), r in zip(requests, res):
        w = r.data("waves.dat")
        t, en, q = w[:, 0], w[:, 1], w[:, 2]
        lv = dfrac * p.vdd_v
        try:
            t1 = measure.nth_crossing(t, en, lv, opening, 1)
            t2 = measure.nth_crossing(t, en, lv, opening, 2)
            found.append({"cell_rise": (measure.nth_crossing(t, q, lv, "rise", 1, t1) - t1) * 1e9,
                          "cell_fall": (measure.nth_crossing(t, q, lv, "fall", 1, t2) - t2) * 1e9,
                          "rise_transition": measure.transition(t, q, lo * p.vdd_v, hi * p.vdd_v, "rise", t1) * 1e9,
                          "fall_transition": measure.transition(t, q, lo * p.vdd_v, hi * p.vdd_v, "fall", t2) * 1e9,
                          "sense": _opening_sense(t, en, q, lv, opening), "opens_on": opening})
        except measure.MeasureError as exc:
            raise measure.MeasureError(f"reference {info.name} {info.enable}->{out} at {p.vdd_v:g} V, "
                                       f"{p.temperature_c:g} C, slew {s:g} ns, load {c:g} pF: {exc}; "
                                       f"waveforms in {r.folder}") from None
    return found


def _opening_sense(t, en, q, lv, opening) -> str:
    """The output's response to the enable's two opening edges (data 1, then 0), read
    between each opening and the next closing."""
    closing = "fall" if opening == "rise" else "rise"
    edges = set()
    for n in (1, 2):
        to = measure.nth_crossing(t, en, lv, opening, n)
        tc = measure.nth_crossing(t, en, lv, closing, 1, to) if n == 1 else t[-1]
        before = q[max(int(np.searchsorted(t, to)) - 1, 0)] > lv
        after = q[min(int(np.searchsorted(t, tc)) - 1, len(t) - 1)] > lv
        if before != after:
            edges.add("rise" if after else "fall")
    return {frozenset({"rise"}): "positive_unate", frozenset({"fall"}): "negative_unate",
            frozenset({"rise", "fall"}): "non_unate"}.get(frozenset(edges), "none")


def transparent_side(cfg: Config, kit: Kit, info: CellInfo, p: Point) -> dict[str, int]:
    """The inputs held while a level-sensitive cell passes its data (or clock) through: a
    latch's enable at its simulated transparent level and its clear inactive (high); a
    clock gate's enable high and its test enable low."""
    if info.kind == "latch":
        side = {info.enable: transparent_level(info, latch_states(cfg, kit, info, p))}
        if info.clear:
            side[info.clear] = 1
        return side
    if info.kind == "clock_gate":
        return {info.enable: 1, info.test: 0}
    raise ValueError(f"reference: {info.name} is a {info.kind} cell")


def check_level(cfg: Config, kit: Kit, header: Header, info: CellInfo, points: list[Point], related: str,
                out: str, entries=None) -> dict[Point, ArcTable]:
    """related->out tables of a latch or clock gate at each point: the enable's opening
    edge (a latch's "CK->Q") or, with the side of transparent_side held, the transparent
    arc. entries: the (slew, load) indices to run, all by default."""
    ij = entries or [(i, j) for i in range(len(cfg.input_slew_ns)) for j in range(len(cfg.load_pf))]
    keys = [(p, i, j) for p in points for i, j in ij]
    reqs = [(p, cfg.input_slew_ns[i], cfg.load_pf[j]) for p, i, j in keys]
    side = transparent_side(cfg, kit, info, points[0])
    if info.kind == "latch" and related == info.enable:
        runs = latch_runs(cfg, kit, header, info, reqs, out, side[info.enable])
        ttype = "rising_edge" if side[info.enable] else "falling_edge"
    else:
        held = {k: v for k, v in side.items() if k != related}
        runs = transparent_runs(cfg, kit, header, info, reqs, related, out, held)
        ttype = "combinational"
    tabs = {}
    for (p, i, j), m in zip(keys, runs):
        tb = tabs.get(p) or tabs.setdefault(p, new_tables(cfg, info, related, out, ttype, m["sense"]))
        if tb.timing_sense != m["sense"]:
            tb.timing_sense = "inconsistent"
        for kind in ArcTable.KINDS:
            tb.table(kind)[i, j] = m[kind]
    return tabs
