"""Pin capacitances in the independent reference: the charge into each input pin over its
own ramp. Reads a cell at one point; returns capacitances in pF."""
from __future__ import annotations

import numpy as np

from ..sim import measure
from ..cells import CellInfo
from ..config import Config
from ..kit import Kit
from ..libheader import Header
from ..sim.runner import render_deck, run_many
from ..tables import Point
from .stimulus import OFF_GRID_NS, STOP_AFTER_NS, base_values, dut, full_ramp_ns, sources, thresholds, times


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
        v = base_values(cfg, info, p)
        v.update({"pin": pin, **times(t_r=per, t_re=per + r, t_f=2 * per, t_fe=2 * per + r,
                                       stop_ns=3 * per + STOP_AFTER_NS),
                  "side_sources": sources(side),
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
