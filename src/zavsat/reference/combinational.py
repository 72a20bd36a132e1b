"""Combinational cells and transparent arcs in the independent reference: the simulated
truth table, each input's sensitizing side inputs, delay and transition runs. Reads a cell
and its points; returns ArcTables and truth tables."""
from __future__ import annotations

import itertools

import numpy as np

from ..sim import measure
from ..cells import CellInfo
from ..config import Config
from ..kit import Kit
from ..libheader import Header
from ..sim.runner import render_deck, run_many
from ..tables import ArcTable, Point
from .stimulus import STOP_AFTER_NS, base_values, dut, full_ramp_ns, new_tables, sources, thresholds, times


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
        v = base_values(cfg, info, p, c)
        v.update({"pin": pin, "out": out, "ramp_ns": f"{r:.6g}",
                  **times(t_r=per, t_re=per + r, t_f=2 * per, t_fe=2 * per + r, stop_ns=3 * per + STOP_AFTER_NS),
                  "side_sources": sources(side),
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
            tb = new_tables(cfg, info, pin, out, "combinational", senses.pop() if len(senses) == 1 else "non_unate")
            for (i, j), m in zip(ij, runs):
                for kind in ArcTable.KINDS:
                    tb.table(kind)[i, j] = m[kind]
            tabs.append(tb)
    return tabs
