"""Independent simulations: their own decks (PWL stimuli, waveforms written out) and
their own measurement (measure.py), never the calculator's or the anchors' code path.
They are the reference that Liberty entries and predictions are compared with."""
from __future__ import annotations

import numpy as np

from . import measure
from .arcs import GRID_OFFSET_NS, STOP_PAD_NS, ArcTable, Point, instance_line, ramp_ns
from .cells import CellInfo, parse_function, sensitizing
from .config import Config
from .kit import Kit
from .libheader import Header
from .runner import render_deck, run_many


def _base(cfg, header, info, p, load_pf=None):
    v = {"cell": info.name, "vdd_v": p.vdd_v, "temp_c": p.temperature_c, "model_lib": cfg.model_lib,
         "process": cfg.process, "step_ps": cfg.max_step_ps}
    if load_pf is not None:
        v["load_pf"] = load_pf
    return v


def flop_check_deck(cfg, kit, header, info: CellInfo, out: str, p: Point, slew_ns, load_pf) -> str:
    per = cfg.period_ns
    r = ramp_ns(header, slew_ns)
    v = _base(cfg, header, info, p, load_pf)
    v.update({"out": out, "ramp_ns": f"{r:.6g}",
              **_times(t_rb=0.05 * per, t_rb1=0.1 * per, t_d1=0.3 * per, t_d1e=0.35 * per,
                       t_c1=per - r / 2, t_c1e=per + r / 2, t_c1f=1.5 * per, t_c1fe=1.5 * per + r,
                       t_d0=1.7 * per, t_d0e=1.75 * per, t_c2=2 * per - r / 2, t_c2e=2 * per + r / 2,
                       stop_ns=2.8 * per),
              "instance": instance_line(kit, info.name, {info.clock: "clk", info.data: "din",
                                                         info.clear: "rstb", out: out})})
    return render_deck("seq_ckq_check.sp", v)


def _times(**t_ns) -> dict[str, str]:
    """Stimulus times, shifted off the simulator's step grid (ngspice 45 stops with
    'timestep too small' when a breakpoint or the stop time falls on a multiple of a
    fixed maximum step)."""
    return {k: f"{v + GRID_OFFSET_NS:.7g}" for k, v in t_ns.items()}


def _tables(cfg, info, related, out, ttype, sense):
    n, m = len(cfg.input_slew_ns), len(cfg.load_pf)
    return ArcTable(info.name, related, out, ttype, sense, cfg.input_slew_ns, cfg.load_pf,
                    *(np.zeros((n, m)) for _ in range(4)))


def flop_runs(cfg: Config, kit: Kit, header: Header, info: CellInfo,
              requests: list[tuple[Point, float, float]], out: str = "Q") -> list[dict[str, float]]:
    """CK->Q of the flop at each (point, slew_ns, load_pf): the four kinds (ns) of one run,
    rise (first clock edge, D = 1) and fall (second clock edge, D = 0)."""
    jobs = [(flop_check_deck(cfg, kit, header, info, out, p, s, c), kit,
             {"outputs": ["waves.dat"], "name": f"chk-{info.name}-{p.vdd_v:g}V{p.temperature_c:g}C-{s:g}ns{c:g}pF"})
            for p, s, c in requests]
    res = run_many(jobs)
    lo, hi = header.slew_fracs
    found = []
    for (p, _, _), r in zip(requests, res):
        w = r.data("waves.dat")
        t, ck, q = w[:, 0], w[:, 1], w[:, 2]
        lv = header.delay_frac * p.vdd_v
        t1 = measure.nth_crossing(t, ck, lv, "rise", 1)
        t2 = measure.nth_crossing(t, ck, lv, "rise", 2)
        found.append({"cell_rise": measure.delay(t, ck, q, lv, lv, "rise", "rise", 1) * 1e9,
                      "cell_fall": measure.delay(t, ck, q, lv, lv, "rise", "fall", 2) * 1e9,
                      "rise_transition": measure.transition(t, q, lo * p.vdd_v, hi * p.vdd_v, "rise", t1) * 1e9,
                      "fall_transition": measure.transition(t, q, lo * p.vdd_v, hi * p.vdd_v, "fall", t2) * 1e9})
    return found


def check_flop(cfg: Config, kit: Kit, header: Header, info: CellInfo, points: list[Point],
               out: str = "Q") -> dict[Point, ArcTable]:
    keys = [(p, i, j) for p in points for i in range(len(cfg.input_slew_ns)) for j in range(len(cfg.load_pf))]
    runs = flop_runs(cfg, kit, header, info, [(p, cfg.input_slew_ns[i], cfg.load_pf[j]) for p, i, j in keys], out)
    tabs = {p: _tables(cfg, info, info.clock, out, "rising_edge", "non_unate") for p in points}
    for (p, i, j), m in zip(keys, runs):
        for kind, value in m.items():
            tabs[p].table(kind)[i, j] = value
    return tabs


def check_comb(cfg: Config, kit: Kit, header: Header, info: CellInfo, p: Point) -> list[ArcTable]:
    per = cfg.period_ns / 2
    keys, jobs = [], []
    for out, fn in info.outputs.items():
        for pin in info.inputs:
            side = sensitizing(fn, info.inputs, pin)
            for i, s in enumerate(cfg.input_slew_ns):
                for j, c in enumerate(cfg.load_pf):
                    r = ramp_ns(header, s)
                    v = _base(cfg, header, info, p, c)
                    v.update({"pin": pin, "out": out, "ramp_ns": f"{r:.6g}",
                              **_times(t_r=per, t_re=per + r, t_f=2 * per, t_fe=2 * per + r,
                                       stop_ns=3 * per + STOP_PAD_NS),
                              "side_sources": "\n".join(f"Vside_{s_} side_{s_.lower()} 0 dc "
                                                        f"{'{supply}' if val else 0}" for s_, val in side.items()),
                              "instance": instance_line(kit, info.name, {pin: "stim", out: out,
                                                        **{s_: f"side_{s_.lower()}" for s_ in side}})})
                    keys.append((out, pin, i, j))
                    jobs.append((render_deck("comb_check.sp", v), kit,
                                 {"outputs": ["waves.dat"], "name": f"chk-{info.name}-{pin}{out}-{i}{j}"}))
    res = run_many(jobs)
    lo, hi = header.slew_fracs
    tabs: dict = {}
    for (out, pin, i, j), r in zip(keys, res):
        w = r.data("waves.dat")
        t, a, y = w[:, 0], w[:, 1], w[:, 2]
        lv = header.delay_frac * p.vdd_v
        # the sense is read off the waveform: does the output rise after the input rises?
        t_in_r = measure.nth_crossing(t, a, lv, "rise")
        t_in_f = measure.nth_crossing(t, a, lv, "fall")
        y_after_rise = y[np.searchsorted(t, t_in_f) - 1]
        sense = "positive_unate" if y_after_rise > lv else "negative_unate"
        tb = tabs.get((out, pin)) or tabs.setdefault((out, pin), _tables(cfg, info, pin, out, "combinational", sense))
        if tb.timing_sense != sense:
            tb.timing_sense = "non_unate"
        e_r, e_f = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
        d_after_rise = measure.nth_crossing(t, y, lv, e_r, 1, t_in_r) - t_in_r
        d_after_fall = measure.nth_crossing(t, y, lv, e_f, 1, t_in_f) - t_in_f
        rise_d, fall_d = (d_after_rise, d_after_fall) if sense == "positive_unate" else (d_after_fall, d_after_rise)
        tb.cell_rise[i, j], tb.cell_fall[i, j] = rise_d * 1e9, fall_d * 1e9
        t_out_r = t_in_r if sense == "positive_unate" else t_in_f
        t_out_f = t_in_f if sense == "positive_unate" else t_in_r
        tb.rise_transition[i, j] = measure.transition(t, y, lo * p.vdd_v, hi * p.vdd_v, "rise", t_out_r) * 1e9
        tb.fall_transition[i, j] = measure.transition(t, y, lo * p.vdd_v, hi * p.vdd_v, "fall", t_out_f) * 1e9
    return list(tabs.values())


def check_pin_caps(cfg: Config, kit: Kit, info: CellInfo, p: Point, r_ohm: float = 20e3) -> dict[str, float]:
    """Pin capacitance (pF) from the 50 % time of an RC charge through r_ohm."""
    pins, jobs = list(info.inputs), []
    for pin in pins:
        others = [q for q in info.inputs if q != pin]
        side = {q: 1 for q in others} if info.kind != "flop" else \
            {q: (1 if q == info.clear else 0) for q in others}
        v = _base(cfg, None, info, p)
        v.pop("step_ps")
        v.update({"pin": pin, "r_ohm": r_ohm, **_times(t_step=0.1, t_step_e=0.101, stop_ns=1.5 + STOP_PAD_NS),
                  "side_sources": "\n".join(f"Vside_{s} side_{s.lower()} 0 dc {'{supply}' if val else 0}"
                                            for s, val in side.items()),
                  "instance": instance_line(kit, info.name, {pin: "pinnode",
                                                             **{s: f"side_{s.lower()}" for s in side}})})
        jobs.append((render_deck("pin_cap_check.sp", v), kit,
                     {"outputs": ["waves.dat"], "name": f"chkcap-{info.name}-{pin}"}))
    res = run_many(jobs)
    out = {}
    for pin, r in zip(pins, res):
        w = r.data("waves.dat")
        t, v = w[:, 0] - (0.1005 + GRID_OFFSET_NS) * 1e-9, w[:, 1]
        out[pin] = measure.rc_capacitance(t, v, r_ohm, p.vdd_v) * 1e12
    return out


def check_function(cfg: Config, kit: Kit, info: CellInfo, p: Point) -> dict[str, dict[tuple, int]]:
    """Truth table of each combinational output by DC operating points (its own deck)."""
    import itertools
    tables = {}
    for out in info.outputs:
        rows, jobs = [], []
        for vals in itertools.product((0, 1), repeat=len(info.inputs)):
            e = dict(zip(info.inputs, vals))
            lines = [f"* truth table row {e}", f".lib {cfg.model_lib} {cfg.process}",
                     ".include sg13g2_stdcell.spice", f".temp {p.temperature_c}",
                     f"Vsupply VDD 0 dc {p.vdd_v}", "Vground VSS 0 dc 0"]
            lines += [f"V_{k} n_{k.lower()} 0 dc {p.vdd_v if b else 0}" for k, b in e.items()]
            lines.append(instance_line(kit, info.name, {**{k: f"n_{k.lower()}" for k in e}, out: "yout"}))
            lines += [".control", "set num_threads=1", "op", "print v(yout)", "quit", ".endc", ".end"]
            rows.append(vals)
            jobs.append(("\n".join(lines) + "\n", kit, {"measures": ["v(yout)"], "name": f"tt-{info.name}"}))
        res = run_many(jobs)
        tables[out] = {vals: int(r.measures["v(yout)"] > p.vdd_v / 2) for vals, r in zip(rows, res)}
    return tables


def function_matches(function: str, inputs: tuple[str, ...], table: dict[tuple, int]) -> bool:
    f = parse_function(function)
    return all(f(dict(zip(inputs, vals))) == y for vals, y in table.items())

