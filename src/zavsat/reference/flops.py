"""The flops in the independent reference: CK->output delay and transition runs per data
path, the timing sense from the output's response, the ff group (next_state, clear) and the
Q and Q_N functions from a simulated sequence of clear, capture and hold. Reads a cell and
its points; returns ArcTables and the simulated states."""
from __future__ import annotations

import numpy as np

from ..sim import measure
from ..cells import CellInfo
from ..config import Config
from ..kit import Kit
from ..libheader import Header
from ..sim.runner import render_deck, run_many
from ..tables import ArcTable, Point
from .logic import disagreements, evaluate
from .stimulus import OFF_GRID_NS, STOP_AFTER_NS, base_values, dut, full_ramp_ns, new_tables, sources, thresholds, times


# ----------------------------------------------------------------- flops: CK->Q

def flop_paths(info: CellInfo) -> list[tuple[str, str, dict[str, int]]]:
    """(name, the pin whose value is captured, the other inputs held) of each way data
    reaches the flop's state, from the pins' roles: D, and SCD with the scan enable high;
    a preset held inactive (high)."""
    held = {info.preset: 1} if info.preset else {}
    if not info.scan_enable:
        return [(info.data, info.data, held)]
    return [(info.data, info.data, {**held, info.scan_enable: 0, info.scan_data: 0}),
            (info.scan_data, info.scan_data, {**held, info.scan_enable: 1, info.data: 0})]


def _path(info: CellInfo, name: str | None):
    paths = flop_paths(info)
    for p in paths:
        if name in (None, p[0]):
            return p
    raise ValueError(f"reference: {info.name} has no data path {name!r}")


def flop_check_deck(cfg, kit, header, info: CellInfo, out: str, p: Point, slew_ns, load_pf,
                    path: str | None = None) -> str:
    # data: 1 well before the first clock edge, 0 soon after it (the master is closed
    # while the clock is high), so that the slowest corner meets setup at both edges
    per = cfg.period_ns
    r = full_ramp_ns(header, slew_ns)
    _, data, side = _path(info, path)
    v = base_values(cfg, info, p, load_pf)
    v.update({"out": out, "ramp_ns": f"{r:.6g}",
              **times(t_rb=0.05 * per, t_rb1=0.1 * per, t_d1=0.3 * per, t_d1e=0.35 * per,
                       t_c1=per - r / 2, t_c1e=per + r / 2, t_c1f=1.5 * per, t_c1fe=1.5 * per + r,
                       t_d0=1.35 * per, t_d0e=1.4 * per, t_c2=2 * per - r / 2, t_c2e=2 * per + r / 2,
                       stop_ns=3.0 * per),
              "side_sources": sources(side),
              "instance": dut(kit, info.name, {info.clock: "clk", data: "din", info.clear: "rstb", out: out,
                                               **{s: f"side_{s.lower()}" for s in side}})})
    return render_deck("seq_ckq_check.sp", v)


def flop_runs(cfg: Config, kit: Kit, header: Header, info: CellInfo,
              requests: list[tuple[Point, float, float]], out: str = "Q", path: str | None = None
              ) -> list[dict[str, float]]:
    """CK->out of the flop at each (point, slew_ns, load_pf), the data pin capturing 1 at the
    first clock edge and 0 at the second: the four kinds (ns) of one run, each edge of the
    output measured after the clock edge that makes it, and the output's sense."""
    tag = "" if path in (None, info.data) else f"-{path}"
    jobs = [(flop_check_deck(cfg, kit, header, info, out, p, s, c, path), kit,
             {"outputs": ["waves.dat"],
              "name": f"chk-{info.name}-{out}{tag}-{p.vdd_v:g}V{p.temperature_c:g}C-{s:g}ns{c:g}pF"})
            for p, s, c in requests]
    res = run_many(jobs)
    dfrac, lo, hi = thresholds(header)
    found = []
    for (p, s, c), r in zip(requests, res):
        w = r.data("waves.dat")
        t, ck, q = w[:, 0], w[:, 1], w[:, 2]
        lv = dfrac * p.vdd_v
        try:
            t1 = measure.nth_crossing(t, ck, lv, "rise", 1)
            t2 = measure.nth_crossing(t, ck, lv, "rise", 2)
            rises_first = rises_on_first_edge(t, q, t1, t2, lv)
            (t_r, n_r), (t_f, n_f) = ((t1, 1), (t2, 2)) if rises_first else ((t2, 2), (t1, 1))
            found.append({"cell_rise": measure.delay(t, ck, q, lv, lv, "rise", "rise", n_r) * 1e9,
                          "cell_fall": measure.delay(t, ck, q, lv, lv, "rise", "fall", n_f) * 1e9,
                          "rise_transition": measure.transition(t, q, lo * p.vdd_v, hi * p.vdd_v, "rise", t_r) * 1e9,
                          "fall_transition": measure.transition(t, q, lo * p.vdd_v, hi * p.vdd_v, "fall", t_f) * 1e9,
                          "sense": _edge_sense(t, ck, q, lv)})
        except measure.MeasureError as exc:
            raise measure.MeasureError(f"reference {info.name} CK->{out} at {p.vdd_v:g} V, {p.temperature_c:g} C, "
                                       f"slew {s:g} ns, load {c:g} pF: {exc}; waveforms in {r.folder}") from None
    return found


def rises_on_first_edge(t, q, t1, t2, lv) -> bool:
    """Whether the first of the two rising clock edges (at t1 < t2, s) makes the output rise
    (it follows the data), not the second: the output stands above lv just before the
    second edge. Read 2 % of the edges' spacing before t2 (a slow corner's delay takes half
    a period), at the last sample before that time, the first sample when none is."""
    return bool(q[max(int(np.searchsorted(t, t2 - 0.02 * (t2 - t1))) - 1, 0)] > lv)


def _edge_sense(t, ck, q, lv) -> str:
    """The output's response to the two rising clock edges (D = 1, then D = 0):
    positive_unate when it only rises after them, negative_unate when it only falls,
    non_unate when it does both."""
    t1 = measure.nth_crossing(t, ck, lv, "rise", 1)
    t2 = measure.nth_crossing(t, ck, lv, "rise", 2)
    edges = set()
    for tc, ta in ((t1, t2 - 0.02 * (t2 - t1)), (t2, t[-1])):
        before = q[max(int(np.searchsorted(t, tc)) - 1, 0)] > lv
        after = q[min(int(np.searchsorted(t, ta)), len(t) - 1)] > lv
        if before != after:
            edges.add("rise" if after else "fall")
    return {frozenset({"rise"}): "positive_unate", frozenset({"fall"}): "negative_unate",
            frozenset({"rise", "fall"}): "non_unate"}.get(frozenset(edges), "none")


def check_flop(cfg: Config, kit: Kit, header: Header, info: CellInfo, points: list[Point],
               out: str = "Q", path: str | None = None, entries=None) -> dict[Point, ArcTable]:
    """CK->out tables at each point (entries: the (slew, load) indices to run, all by
    default; the others stay nan)."""
    ij = entries or [(i, j) for i in range(len(cfg.input_slew_ns)) for j in range(len(cfg.load_pf))]
    keys = [(p, i, j) for p in points for i, j in ij]
    runs = flop_runs(cfg, kit, header, info, [(p, cfg.input_slew_ns[i], cfg.load_pf[j]) for p, i, j in keys],
                     out, path)
    tabs = {}
    for (p, i, j), m in zip(keys, runs):
        tb = tabs.get(p) or tabs.setdefault(p, new_tables(cfg, info, info.clock, out, "rising_edge", m["sense"]))
        if tb.timing_sense != m["sense"]:
            tb.timing_sense = "inconsistent"
        for kind in ArcTable.KINDS:
            tb.table(kind)[i, j] = m[kind]
    return tabs


# ----------------------------------------------------------------- flops: the state

def state_steps(info: CellInfo) -> list[tuple[dict[str, int], bool]]:
    """The event sequence of the state check, one step per period: the inputs held during
    the step, and whether the clock rises in it. Q and Q_N are sampled at each step's end.
    Clear and preset are active low; the scan enable picks SCD."""
    base = {info.clear: 1, info.data: 0}
    if info.preset:
        base[info.preset] = 1
    if info.scan_enable:
        base.update({info.scan_enable: 0, info.scan_data: 0})
    clr, d = info.clear, info.data
    steps = [({clr: 0, d: 1}, True),      # clear asserted: a clock edge with D = 1 must not set the state
             ({d: 1}, False),             # clear released, clock idle: the state holds
             ({d: 1}, True),              # capture a 1
             ({d: 0}, False),             # D falls with the clock idle: the state holds
             ({d: 0}, True),              # capture a 0
             ({d: 1}, False),             # D rises with the clock idle: the state holds
             ({d: 1}, True),              # capture a 1
             ({clr: 0, d: 1}, False)]     # clear asserted with the clock idle: cleared at once
    if info.preset:
        pre = info.preset
        steps += [({pre: 0}, False),               # preset asserted, clock idle: set at once
                  ({d: 0}, False),                 # released: the state holds
                  ({clr: 0, pre: 0}, False),       # both asserted
                  ({d: 0}, True)]                  # both released, a clock edge captures D = 0
    if info.scan_enable:
        se, sd = info.scan_enable, info.scan_data
        steps += [({se: 1, sd: 1, d: 0}, True),   # scan: SCD captured, D ignored
                  ({se: 1, sd: 0, d: 1}, True),
                  ({se: 0, sd: 0, d: 1}, True)]   # back to D
    return [({**base, **inputs}, edge) for inputs, edge in steps]


def flop_state_deck(cfg: Config, kit: Kit, info: CellInfo, p: Point) -> str:
    per = cfg.period_ns
    edge = 0.02 * per
    steps = state_steps(info)
    clk = ["0 0"]
    waves = {pin: ["0 0"] for pin in steps[0][0]}
    for k, (inputs, ck) in enumerate(steps):
        t0 = k * per + OFF_GRID_NS
        for pin, val in inputs.items():
            prev = waves[pin][-1].split()[1]
            waves[pin] += [f"{t0 + 0.05 * per:.6g}n {prev}", f"{t0 + 0.05 * per + edge:.6g}n "
                           f"{'{supply}' if val else 0}"]
        if ck:
            clk += [f"{t0 + 0.5 * per:.6g}n 0", f"{t0 + 0.5 * per + edge:.6g}n {{supply}}",
                    f"{t0 + 0.75 * per:.6g}n {{supply}}", f"{t0 + 0.75 * per + edge:.6g}n 0"]
    q_n = next((o for o in info.outputs if o != "Q"), None)
    nodes = {info.clock: "clk", "Q": "q", **{pin: f"in_{pin.lower()}" for pin in waves}}
    if q_n:
        nodes[q_n] = "qn"
    lines = [f"* Zavsat reference: {info.name} state sequence (clear, preset, capture, hold), {p.vdd_v} V, "
             f"{p.temperature_c} C", f".lib {cfg.model_lib} {cfg.process}", ".include sg13g2_stdcell.spice",
             f".temp {p.temperature_c}", f".param supply={p.vdd_v}", "Vsupply VDD 0 dc {supply}",
             "Vground VSS 0 dc 0", f"Vclk clk 0 PWL({' '.join(clk)})"]
    lines += [f"V_{pin} in_{pin.lower()} 0 PWL({' '.join(w)})" for pin, w in waves.items()]
    lines += [dut(kit, info.name, nodes), "Cq q 0 1f"]
    if q_n:
        lines.append("Cqn qn 0 1f")
    stop = len(steps) * per + STOP_AFTER_NS + OFF_GRID_NS
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran {cfg.max_step_ps}p {stop:.7g}n 0 {cfg.max_step_ps}p",
              f"wrdata waves.dat v(q) {'v(qn)' if q_n else 'v(q)'}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flop_states(cfg: Config, kit: Kit, info: CellInfo, p: Point) -> list[dict]:
    """Q and Q_N at the end of each step of state_steps, as 0/1, with the step's inputs."""
    r = run_many([(flop_state_deck(cfg, kit, info, p), kit, {"outputs": ["waves.dat"],
                                                              "name": f"state-{info.name}"})])[0]
    w = r.data("waves.dat")
    t, q, qn = w[:, 0], w[:, 1], w[:, 2]
    out = []
    for k, (inputs, ck) in enumerate(state_steps(info)):
        i = int(np.searchsorted(t, ((k + 0.97) * cfg.period_ns + OFF_GRID_NS) * 1e-9))
        out.append({**inputs, "edge": ck, "Q": int(q[i] > p.vdd_v / 2), "Q_N": int(qn[i] > p.vdd_v / 2)})
    return out


_BOTH = {"H": 1, "L": 0}


def ff_group_matches(state_vars: tuple[str, str], ff: dict[str, str], functions: dict[str, str],
                     states: list[dict]) -> list[str]:
    """Where the written ff group (next_state, clear, preset, clear_preset_var1/2) and the
    output pins' functions of its state variables disagree with the simulated sequence;
    empty when they agree."""
    bad = []
    var, var_n = state_vars
    env = None
    for k, s in enumerate(states):
        pins = {n: v for n, v in s.items() if n not in ("edge", "Q", "Q_N")}
        clear = "clear" in ff and evaluate(ff["clear"], pins)
        preset = "preset" in ff and evaluate(ff["preset"], pins)
        if clear and preset:
            v1, v2 = ff.get("clear_preset_var1"), ff.get("clear_preset_var2")
            if v1 not in _BOTH or v2 not in _BOTH:
                bad.append(f"step {k} ({pins}): clear and preset both asserted, but the ff group gives "
                           f"clear_preset_var1/2 = {v1!r}/{v2!r}")
                env = None
                continue
            env = {var: _BOTH[v1], var_n: _BOTH[v2]}
        elif clear:
            env = {var: 0, var_n: 1}
        elif preset:
            env = {var: 1, var_n: 0}
        elif s["edge"]:
            nxt = evaluate(ff["next_state"], pins)
            env = {var: nxt, var_n: 1 - nxt}
        if env is not None:
            bad += disagreements(functions, env, s, f"step {k} ({pins}, clock edge {s['edge']})")
    return bad
