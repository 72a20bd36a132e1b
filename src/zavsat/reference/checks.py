"""The independent reference: simulations that the Liberty entries, the anchors and the
calculator's predictions are compared with.

It shares no code with the direct characterisation (characterise/arcs.py) beyond the runner that
executes ngspice and the kit's netlist: its own decks (PWL stimuli, waveforms written
out), its own instance lines from the port order it reads off the netlist's .subckt
line, its own ramps built from the shipped header's thresholds, its own measurement
(sim/measure.py, numpy on the waveforms), and its own reading of Liberty function strings.
What it reports about a cell's logic (timing sense, functions, the flop's next state,
clear and Q_N) it finds by simulation, never from cells.toml's strings."""
from __future__ import annotations

import itertools
import re

import numpy as np

from ..sim import measure
from ..cells import CellInfo
from ..config import Config
from ..kit import Kit
from ..liberty.header import Header
from ..sim.runner import render_deck, run_many
from ..tables import ArcTable, Point

# Stimulus times sit off the simulator's step grid (ngspice 45 stops with "timestep too
# small" when a breakpoint or the stop time lands on a multiple of the maximum step),
# and the stop time a few steps past a round time.
OFF_GRID_NS = 0.000373
STOP_AFTER_NS = 0.0417


# ----------------------------------------------------------------- netlist and stimulus

def ports(kit: Kit, cell: str) -> list[str]:
    """The cell's port order, read off its .subckt line in the kit's netlist."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", kit.cell_netlist.read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"reference: no .subckt {cell} in {kit.cell_netlist}")
    return m.group(1).split()


def dut(kit: Kit, cell: str, nodes: dict[str, str]) -> str:
    """The device under test: supply ports to VDD/VSS, named nodes, other pins open."""
    conn = [p if p in ("VDD", "VSS") else nodes.get(p, f"nc_{p.lower()}") for p in ports(kit, cell)]
    return f"X1 {' '.join(conn)} {cell}"


def thresholds(header: Header) -> tuple[float, float, float]:
    """(delay, slew lower, slew upper) fractions of the supply, from the shipped header."""
    d = header.num("input_threshold_pct_rise") / 100.0
    return d, header.num("slew_lower_threshold_pct_rise") / 100.0, header.num("slew_upper_threshold_pct_rise") / 100.0


def full_ramp_ns(header: Header, slew_ns: float) -> float:
    """A linear 0..100 % ramp whose slew-threshold crossings are slew_ns apart."""
    _, lo, hi = thresholds(header)
    if header.num("slew_derate_from_library") != 1.0:
        raise ValueError("reference: slew_derate_from_library other than 1 is not supported")
    return slew_ns / (hi - lo)


def _times(**t_ns) -> dict[str, str]:
    return {k: f"{v + OFF_GRID_NS:.7g}" for k, v in t_ns.items()}


def _base(cfg: Config, info: CellInfo, p: Point, load_pf=None, step=True) -> dict:
    v = {"cell": info.name, "vdd_v": p.vdd_v, "temp_c": p.temperature_c, "model_lib": cfg.model_lib,
         "process": cfg.process}
    if step:
        v["step_ps"] = cfg.max_step_ps
    if load_pf is not None:
        v["load_pf"] = load_pf
    return v


def _tables(cfg, info, related, out, ttype, sense):
    n, m = len(cfg.input_slew_ns), len(cfg.load_pf)
    return ArcTable(info.name, related, out, ttype, sense, cfg.input_slew_ns, cfg.load_pf,
                    *(np.full((n, m), np.nan) for _ in range(4)))


def _sources(side: dict[str, int]) -> str:
    return "\n".join(f"Vside_{s} side_{s.lower()} 0 dc {'{supply}' if v else 0}" for s, v in side.items())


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
    v = _base(cfg, info, p, load_pf)
    v.update({"out": out, "ramp_ns": f"{r:.6g}",
              **_times(t_rb=0.05 * per, t_rb1=0.1 * per, t_d1=0.3 * per, t_d1e=0.35 * per,
                       t_c1=per - r / 2, t_c1e=per + r / 2, t_c1f=1.5 * per, t_c1fe=1.5 * per + r,
                       t_d0=1.35 * per, t_d0e=1.4 * per, t_c2=2 * per - r / 2, t_c2e=2 * per + r / 2,
                       stop_ns=3.0 * per),
              "side_sources": _sources(side),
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
        tb = tabs.get(p) or tabs.setdefault(p, _tables(cfg, info, info.clock, out, "rising_edge", m["sense"]))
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
            bad += _disagreements(functions, env, s, f"step {k} ({pins}, clock edge {s['edge']})")
    return bad


def _disagreements(functions: dict[str, str], env: dict[str, int], sample: dict, where: str) -> list[str]:
    """The output pins whose written function of the state variables (env) is not the
    simulated value in sample."""
    out = []
    for pin, fn in functions.items():
        want = evaluate(fn, env)
        if want != sample[pin]:
            out.append(f"{where}: simulated {pin} = {sample[pin]}, the written groups say {want}")
    return out


# ----------------------------------------------------------------- latches and the clock gate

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
    return _sequence_text(cfg, kit, info, p, title, waves, {}, nodes_out, len(steps) * per)


def _sequence_text(cfg: Config, kit: Kit, info: CellInfo, p: Point, title: str, waves: dict[str, list[str]],
                   nodes: dict[str, str], outs: dict[str, str], length_ns: float) -> str:
    """A sequence deck: a PWL source per input (waves, pin -> PWL corners; pins in nodes are
    named there, the others in_<pin>), each output (outs, pin -> node) loaded by 1 fF and
    written out."""
    nodes = {**{pin: f"in_{pin.lower()}" for pin in waves}, **nodes, **outs}
    lines = [f"* Zavsat reference: {info.name} {title}, {p.vdd_v} V, {p.temperature_c} C",
             f".lib {cfg.model_lib} {cfg.process}", ".include sg13g2_stdcell.spice", f".temp {p.temperature_c}",
             f".param supply={p.vdd_v}", "Vsupply VDD 0 dc {supply}", "Vground VSS 0 dc 0"]
    lines += [f"V_{pin} {nodes[pin]} 0 PWL({' '.join(w)})" for pin, w in waves.items()]
    lines += [dut(kit, info.name, nodes)] + [f"C_{n} {n} 0 1f" for n in outs.values()]
    stop = length_ns + STOP_AFTER_NS + OFF_GRID_NS
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran {cfg.max_step_ps}p {stop:.7g}n 0 {cfg.max_step_ps}p",
              f"wrdata waves.dat {' '.join(f'v({n})' for n in outs.values())}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
            bad += _disagreements(functions, env, s, f"step {k} ({pins})")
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
        v = _base(cfg, info, p, c)
        v.update({"enable": info.enable, "out": out, "ramp_ns": f"{r:.6g}",
                  "enable_pwl": _enable_pwl(level, [0.2 * per, per - r / 2, 1.55 * per, 2 * per - r / 2], r),
                  **_times(t_d1=0.35 * per, t_d1e=0.4 * per, t_d0=1.8 * per, t_d0e=1.85 * per, stop_ns=3.0 * per),
                  "side_sources": _sources(side),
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
        tb = tabs.get(p) or tabs.setdefault(p, _tables(cfg, info, related, out, ttype, m["sense"]))
        if tb.timing_sense != m["sense"]:
            tb.timing_sense = "inconsistent"
        for kind in ArcTable.KINDS:
            tb.table(kind)[i, j] = m[kind]
    return tabs


def arc_simulator(cfg: Config, kit: Kit, header: Header, info: CellInfo, related: str, out: str,
                  path: str | None = None):
    """simulate(list of (Point, i, j)) -> list of {kind: ns} of one arc, for the inversion's
    direct sweep (a flop's arc through its data pin path, the default data pin when None)."""
    if info.kind == "flop":
        return lambda reqs: flop_runs(cfg, kit, header, info,
                                      [(p, cfg.input_slew_ns[i], cfg.load_pf[j]) for p, i, j in reqs], out, path)
    side: dict = {}

    def simulate(reqs):
        if not side:
            side.update(transparent_side(cfg, kit, info, reqs[0][0]))
        r = [(p, cfg.input_slew_ns[i], cfg.load_pf[j]) for p, i, j in reqs]
        if info.kind == "latch" and related == info.enable:
            return latch_runs(cfg, kit, header, info, r, out, side[info.enable])
        return transparent_runs(cfg, kit, header, info, r, related, out,
                                {k: v for k, v in side.items() if k != related})
    return simulate


def clock_gate_steps(info: CellInfo) -> list[tuple[dict[str, int], dict[str, int]]]:
    """One clock period a step: (the inputs set while the clock is low, the inputs changed
    while it is high). The enable and the test enable at each combination, and the enable
    changing while the clock is high both ways."""
    g, se = info.enable, info.test
    return [({g: 0, se: 0}, {}), ({g: 1, se: 0}, {}), ({g: 0, se: 0}, {}), ({g: 0, se: 1}, {}),
            ({g: 1, se: 1}, {}), ({g: 0, se: 0}, {}),
            ({g: 1, se: 0}, {g: 0}),           # the enable falls while the clock is high
            ({g: 0, se: 0}, {g: 1}),           # the enable rises while the clock is high
            ({g: 1, se: 0}, {})]


def clock_gate_states(cfg: Config, kit: Kit, info: CellInfo, p: Point) -> list[dict]:
    """The gated clock in each step of clock_gate_steps: sampled while the clock is high
    (after a change of the enable there) and low, with the inputs at those times."""
    per = cfg.period_ns
    steps = clock_gate_steps(info)
    edge = 0.02 * per
    waves = {pin: [f"0 {'{supply}' if steps[0][0][pin] else 0}"] for pin in steps[0][0]}
    clk = ["0 0"]
    for k, (low, high) in enumerate(steps):
        t0 = k * per + OFF_GRID_NS
        for pin, val, at in [(a, b, 0.05) for a, b in low.items()] + [(a, b, 0.6) for a, b in high.items()]:
            prev = waves[pin][-1].split()[1]
            waves[pin] += [f"{t0 + at * per:.6g}n {prev}", f"{t0 + at * per + edge:.6g}n {'{supply}' if val else 0}"]
        clk += [f"{t0 + 0.4 * per:.6g}n 0", f"{t0 + 0.4 * per + edge:.6g}n {{supply}}",
                f"{t0 + 0.8 * per:.6g}n {{supply}}", f"{t0 + 0.8 * per + edge:.6g}n 0"]
    out = next(iter(info.outputs))
    deck = _sequence_text(cfg, kit, info, p, "gating sequence", {info.clock: clk, **waves}, {info.clock: "clk"},
                          {out: "gclk"}, len(steps) * per)
    r = run_many([(deck, kit, {"outputs": ["waves.dat"], "name": f"state-{info.name}"})])[0]
    w = r.data("waves.dat")
    t, y = w[:, 0], w[:, 1]
    found, now = [], dict(steps[0][0])
    for k, (low, high) in enumerate(steps):
        now.update(low)
        at_high = {**now, **high}
        for frac, ins, clock in ((0.36, dict(now), 0), (0.55, dict(now), 1), (0.75, at_high, 1), (0.97, at_high, 0)):
            i = int(np.searchsorted(t, ((k + frac) * per + OFF_GRID_NS) * 1e-9))
            found.append({**ins, info.clock: clock, out: int(y[i] > p.vdd_v / 2)})
        now = at_high
    return found


def statetable_matches(table: dict, internal: str, functions: dict[str, str], states: list[dict]) -> list[str]:
    """Where a written statetable (its input names, internal node and rows "in... : state : next",
    with L, H, -, N) and the output's state_function disagree with the simulated samples, taken
    as events in time order; empty when they agree."""
    names = table["inputs"].split()
    rows = []
    for row in table["table"].replace("\\", "").split(","):
        parts = [x.split() for x in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(names):
            return [f"statetable row {row.strip()!r} does not read as {len(names)} inputs : state : next"]
        rows.append(parts)
    bad, state = [], None
    for k, s in enumerate(states):
        hits = [r for r in rows if all(x == "-" or (x == "H") == bool(s[n]) for x, n in zip(r[0], names))
                and (r[1][0] == "-" or state is None or (r[1][0] == "H") == bool(state))]
        if not hits:
            bad.append(f"sample {k} ({s}): no statetable row matches")
            state = None
            continue
        nxt = hits[0][2][0]
        if nxt in ("L", "H"):
            state = int(nxt == "H")
        elif nxt != "N":
            bad.append(f"sample {k}: statetable next state {nxt!r} is not L, H or N")
        if state is None:
            continue
        for pin, fn in functions.items():
            want = evaluate(fn, {**{n: s[n] for n in names}, internal: state})
            if want != s[pin]:
                bad.append(f"sample {k} ({ {n: s[n] for n in names} }): simulated {pin} = {s[pin]}, "
                           f"the written statetable and state_function say {want}")
    return bad


# ----------------------------------------------------------------- combinational cells

def truth_table(cfg: Config, kit: Kit, info: CellInfo, p: Point) -> dict[str, dict[tuple, int]]:
    """Each output's value at every input combination, by DC operating points."""
    tables = {}
    rows = list(itertools.product((0, 1), repeat=len(info.inputs)))
    for out in info.outputs:
        jobs = []
        for vals in rows:
            e = dict(zip(info.inputs, vals))
            lines = [f"* truth table row {e}", f".lib {cfg.model_lib} {cfg.process}",
                     ".include sg13g2_stdcell.spice", f".temp {p.temperature_c}",
                     f"Vsupply VDD 0 dc {p.vdd_v}", "Vground VSS 0 dc 0"]
            lines += [f"V_{k} n_{k.lower()} 0 dc {p.vdd_v if b else 0}" for k, b in e.items()]
            lines.append(dut(kit, info.name, {**{k: f"n_{k.lower()}" for k in e}, out: "yout"}))
            lines += [".control", "set num_threads=1", "op", "print v(yout)", "quit", ".endc", ".end"]
            jobs.append(("\n".join(lines) + "\n", kit, {"measures": ["v(yout)"], "name": f"tt-{info.name}"}))
        res = run_many(jobs)
        tables[out] = {vals: int(r.measures["v(yout)"] > p.vdd_v / 2) for vals, r in zip(rows, res)}
    return tables


def sensitizing_side(inputs: tuple[str, ...], table: dict[tuple, int], pin: str) -> dict[str, int]:
    """The first side-input values (in counting order) at which toggling pin toggles the
    simulated output."""
    k = inputs.index(pin)
    for vals, y in sorted(table.items()):
        if vals[k] == 0:
            other = vals[:k] + (1,) + vals[k + 1:]
            if table[other] != y:
                return {n: v for n, v in zip(inputs, vals) if n != pin}
    raise ValueError(f"reference: {pin} never changes the simulated output")


def transparent_runs(cfg: Config, kit: Kit, header: Header, info: CellInfo,
                     requests: list[tuple[Point, float, float]], pin: str, out: str, side: dict[str, int]
                     ) -> list[dict]:
    """pin->out at each (point, slew_ns, load_pf) with the other inputs held at side: the
    input rises and falls; the four kinds (ns) and the sense read off the waveform."""
    per = cfg.period_ns / 2
    jobs = []
    for p, s, c in requests:
        r = full_ramp_ns(header, s)
        v = _base(cfg, info, p, c)
        v.update({"pin": pin, "out": out, "ramp_ns": f"{r:.6g}",
                  **_times(t_r=per, t_re=per + r, t_f=2 * per, t_fe=2 * per + r, stop_ns=3 * per + STOP_AFTER_NS),
                  "side_sources": _sources(side),
                  "instance": dut(kit, info.name, {pin: "stim", out: out,
                                                   **{s_: f"side_{s_.lower()}" for s_ in side}})})
        jobs.append((render_deck("comb_check.sp", v), kit,
                     {"outputs": ["waves.dat"],
                      "name": f"chk-{info.name}-{pin}{out}-{p.vdd_v:g}V{p.temperature_c:g}C-{s:g}ns{c:g}pF"}))
    res = run_many(jobs)
    dfrac, lo, hi = thresholds(header)
    found = []
    for (p, s, c), r in zip(requests, res):
        w = r.data("waves.dat")
        t, a, y = w[:, 0], w[:, 1], w[:, 2]
        lv = dfrac * p.vdd_v
        try:
            # the sense is read off the waveform: does the output rise after the input rises?
            t_in_r = measure.nth_crossing(t, a, lv, "rise")
            t_in_f = measure.nth_crossing(t, a, lv, "fall")
            y_after_rise = y[np.searchsorted(t, t_in_f) - 1]
            sense = "positive_unate" if y_after_rise > lv else "negative_unate"
            e_r, e_f = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
            d_after_rise = measure.nth_crossing(t, y, lv, e_r, 1, t_in_r) - t_in_r
            d_after_fall = measure.nth_crossing(t, y, lv, e_f, 1, t_in_f) - t_in_f
            rise_d, fall_d = (d_after_rise, d_after_fall) if sense == "positive_unate" else (d_after_fall, d_after_rise)
            t_out_r = t_in_r if sense == "positive_unate" else t_in_f
            t_out_f = t_in_f if sense == "positive_unate" else t_in_r
            found.append({"cell_rise": rise_d * 1e9, "cell_fall": fall_d * 1e9,
                          "rise_transition": measure.transition(t, y, lo * p.vdd_v, hi * p.vdd_v, "rise", t_out_r) * 1e9,
                          "fall_transition": measure.transition(t, y, lo * p.vdd_v, hi * p.vdd_v, "fall", t_out_f) * 1e9,
                          "sense": sense})
        except measure.MeasureError as exc:
            raise measure.MeasureError(f"reference {info.name} {pin}->{out} at {p.vdd_v:g} V, {p.temperature_c:g} C, "
                                       f"slew {s:g} ns, load {c:g} pF: {exc}; waveforms in {r.folder}") from None
    return found


def check_comb(cfg: Config, kit: Kit, header: Header, info: CellInfo, p: Point,
               truth: dict[str, dict[tuple, int]] | None = None) -> list[ArcTable]:
    truth = truth or truth_table(cfg, kit, info, p)
    ij = [(i, j) for i in range(len(cfg.input_slew_ns)) for j in range(len(cfg.load_pf))]
    tabs = []
    for out in info.outputs:
        for pin in info.inputs:
            side = sensitizing_side(info.inputs, truth[out], pin)
            runs = transparent_runs(cfg, kit, header, info, [(p, cfg.input_slew_ns[i], cfg.load_pf[j]) for i, j in ij],
                                    pin, out, side)
            senses = {m["sense"] for m in runs}
            tb = _tables(cfg, info, pin, out, "combinational", senses.pop() if len(senses) == 1 else "non_unate")
            for (i, j), m in zip(ij, runs):
                for kind in ArcTable.KINDS:
                    tb.table(kind)[i, j] = m[kind]
            tabs.append(tb)
    return tabs


def check_pin_caps(cfg: Config, kit: Kit, header: Header, info: CellInfo, p: Point
                   ) -> dict[str, tuple[float, float]]:
    """(rise, fall) capacitance (pF) of each input pin: the charge an ideal source puts in
    from the start of its ramp until the pin crosses the delay threshold, over that voltage
    step, integrated in numpy from the source's current. The other inputs are held: a
    flop's clear and preset inactive (high) and the rest low; a gate's others high."""
    pins, jobs = list(info.inputs), []
    dfrac, _, _ = thresholds(header)
    r = full_ramp_ns(header, cfg.input_slew_ns[0])
    per = cfg.period_ns / 2
    for pin in pins:
        others = [q for q in info.inputs if q != pin]
        side = {q: 1 for q in others} if info.kind == "combinational" else \
            {q: (1 if q in (info.clear, info.preset) else 0) for q in others}
        v = _base(cfg, info, p)
        v.update({"pin": pin, **_times(t_r=per, t_re=per + r, t_f=2 * per, t_fe=2 * per + r,
                                       stop_ns=3 * per + STOP_AFTER_NS),
                  "side_sources": _sources(side),
                  "instance": dut(kit, info.name, {pin: "pinnode", **{s: f"side_{s.lower()}" for s in side}})})
        jobs.append((render_deck("pin_cap_check.sp", v), kit,
                     {"outputs": ["waves.dat"], "name": f"chkcap-{info.name}-{pin}"}))
    res = run_many(jobs)
    out = {}
    for pin, run in zip(pins, res):
        w = run.data("waves.dat")
        t, vin, i = w[:, 0], w[:, 1], -w[:, 2]          # the source's current into the pin
        lv = dfrac * p.vdd_v
        caps = []
        for start, edge, step_v in ((per, "rise", lv), (2 * per, "fall", -(p.vdd_v - lv))):
            caps.append(pin_charge_pf(t, vin, i, (start + OFF_GRID_NS) * 1e-9, lv, edge, step_v))
        out[pin] = (caps[0], caps[1])
    return out


def pin_charge_pf(t, vin, i, t0_s: float, level_v: float, edge: str, step_v: float) -> float:
    """Capacitance (pF) seen by a source: the charge it puts in (the integral of its
    current i, trapezoidal on the samples and linear to the ends) from t0_s until the pin's
    voltage vin crosses level_v going edge, over the voltage step step_v (V, negative for a
    fall)."""
    t = np.asarray(t, float)
    t1 = measure.nth_crossing(t, vin, level_v, edge, 1, t0_s)
    sel = (t >= t0_s) & (t <= t1)
    tt = np.concatenate([[t0_s], t[sel], [t1]])
    return float(np.trapezoid(measure.value_at(t, i, tt), tt)) / step_v * 1e12


# ----------------------------------------------------------------- Liberty function strings

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|*+^()']|[01])")


def evaluate(function: str, values: dict[str, int]) -> int:
    """A Liberty function string at 0/1 pin values: ! and postfix ' (not), & * and
    juxtaposition (and), | + (or), ^ (xor), by precedence not > and > xor > or."""
    text = function.strip().strip('"')
    toks, pos = [], 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            if not text[pos:].strip():
                break
            raise ValueError(f"reference: cannot read function {function!r} at {text[pos:]!r}")
        toks.append(m.group(1))
        pos = m.end()
    k = 0

    def atom():
        nonlocal k
        t = toks[k]
        k += 1
        if t == "!":
            v = 1 - atom()
        elif t == "(":
            v = alt()
            if toks[k] != ")":
                raise ValueError(f"reference: unbalanced parenthesis in {function!r}")
            k += 1
        elif t in ("0", "1"):
            v = int(t)
        elif t in values:
            v = int(values[t])
        else:
            raise ValueError(f"reference: {function!r} names {t!r}, which is not a pin of the cell")
        while k < len(toks) and toks[k] == "'":
            k += 1
            v = 1 - v
        return v

    def conj():
        nonlocal k
        v = atom()
        while k < len(toks) and (toks[k] in ("&", "*") or toks[k] not in ("|", "+", "^", ")")):
            if toks[k] in ("&", "*"):
                k += 1
            v &= atom()
        return v

    def xor():
        nonlocal k
        v = conj()
        while k < len(toks) and toks[k] == "^":
            k += 1
            v ^= conj()
        return v

    def alt():
        nonlocal k
        v = xor()
        while k < len(toks) and toks[k] in ("|", "+"):
            k += 1
            v |= xor()
        return v

    v = alt()
    if k != len(toks):
        raise ValueError(f"reference: trailing text in function {function!r}")
    return v


def function_matches(function: str, inputs: tuple[str, ...], table: dict[tuple, int]) -> bool:
    return all(evaluate(function, dict(zip(inputs, vals))) == y for vals, y in table.items())
