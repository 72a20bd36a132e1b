"""The independent check of the clock gate's setup and hold constraints.

It shares no code with characterise/constraints.py or characterise/arcs.py: its own deck (PWL stimuli, one clock
pulse, waveforms written out), the independent reference's instance line (from the port
order on the netlist's .subckt line), ramps and thresholds (stimulus.py, from the shipped
header), and its own measurement in numpy (sim/measure.py). A written value v is right when the pin's change at
v + margin passes and at v - margin fails, margin = max(5 % of |v|, 2 ps).

The definitions (the same as characterise/constraints.py's, implemented here on their own):

- times are where a waveform crosses the header's delay threshold; the clock edge is
  CLK's rising crossing, and the pin's change sits v before it (setup) or v after it
  (hold); CLK and the pin ramp with the grid's first input slew (20-80 %), GCLK drives
  the grid's first load, and the other enable pin is held low.
- the value the latch must capture at the edge is the pin's value after its change
  for a setup check and before it for a hold check. Captured 1: the pulse must be
  whole, GCLK's first rising crossing after the edge no later than 1.10 x the nominal
  delay (the same pulse with the pin high from the start) and its first falling
  crossing after that not before CLK's falling crossing. Captured 0: GCLK must stay
  low, its peak between CLK's rising and falling crossings below 10 % of VDD.
"""
from __future__ import annotations

import numpy as np

from ..sim import measure
from ..cells import CellInfo
from ..config import Config
from ..kit import Kit
from ..libheader import Header
from .stimulus import OFF_GRID_NS, STOP_AFTER_NS, dut, full_ramp_ns, thresholds
from ..sim.runner import render_deck, run_many
from ..tables import Point


DELAY_RATIO_MAX = 1.10        # a whole pulse: at most this times the nominal delay
PEAK_FRAC_MAX = 0.10          # a quiet GCLK: its peak below this fraction of VDD
MARGIN_REL = 0.05
MARGIN_MIN_NS = 0.002


# ----------------------------------------------------------------- netlist and header

def margin_ns(value_ns: float) -> float:
    return max(MARGIN_REL * abs(value_ns), MARGIN_MIN_NS)


# ----------------------------------------------------------------- criteria on waveforms

def captured_value(timing_type: str, edge: str) -> int:
    """What the latch must hold at the edge: after the pin's change (setup), before it (hold)."""
    after = {"rise": 1, "fall": 0}[edge]
    if timing_type == "setup_rising":
        return after
    if timing_type == "hold_rising":
        return 1 - after
    raise ValueError(f"reference: unknown timing type {timing_type!r}")


def clock_pulse(t, clk, level: float) -> tuple[float, float]:
    """CLK's rising crossing and the falling crossing after it."""
    t_r = measure.nth_crossing(t, clk, level, "rise")
    return t_r, measure.nth_crossing(t, clk, level, "fall", 1, t_r)


def gclk_delay(t, clk, gclk, level: float) -> float:
    """GCLK's rising crossing after CLK's, minus CLK's (s); inf when GCLK never rises."""
    t_r, _ = clock_pulse(t, clk, level)
    try:
        return measure.nth_crossing(t, gclk, level, "rise", 1, t_r) - t_r
    except measure.MeasureError:
        return np.inf


def pulse_is_whole(t, clk, gclk, level: float, nominal_s: float) -> bool:
    t_r, t_f = clock_pulse(t, clk, level)
    d = gclk_delay(t, clk, gclk, level)
    if not d <= DELAY_RATIO_MAX * nominal_s:
        return False
    falls = measure.crossings(t, gclk, level, "fall")
    falls = falls[falls > t_r + d]
    return bool(falls.size == 0 or falls[0] > t_f)


def gclk_peak(t, clk, gclk, level: float) -> float:
    t_r, t_f = clock_pulse(t, clk, level)
    inside = (t > t_r) & (t < t_f)
    ends = measure.value_at(t, gclk, [t_r, t_f])
    return float(max(np.max(gclk[inside], initial=-np.inf), *ends))


def stays_quiet(t, clk, gclk, level: float, vdd_v: float) -> bool:
    return bool(gclk_peak(t, clk, gclk, level) < PEAK_FRAC_MAX * vdd_v)


def verdict(timing_type: str, edge: str, t, clk, gclk, level: float, vdd_v: float, nominal_s: float) -> bool:
    if captured_value(timing_type, edge):
        return pulse_is_whole(t, clk, gclk, level, nominal_s)
    return stays_quiet(t, clk, gclk, level, vdd_v)


# ----------------------------------------------------------------- decks and runs

def check_deck(cfg: Config, kit: Kit, header: Header, info: CellInfo, p: Point, pin: str,
               timing_type: str | None, edge: str | None, at_ns: float) -> str:
    """One clock pulse with the pin changing at_ns before (setup) or after (hold) its
    rising edge; timing_type None: the nominal run, the pin high from the start."""
    side = [q for q in (info.enable, info.test) if q != pin]
    if pin not in (info.enable, info.test) or len(side) != 1:
        raise ValueError(f"reference: {pin} is not one of {info.name}'s enable pins")
    out = list(info.outputs)[0]
    per = cfg.period_ns
    r = full_ramp_ns(header, cfg.input_slew_ns[0])
    t_edge = per / 2
    if timing_type is None:
        before = after = "{supply}"
        t_pin = t_edge - per / 4
    else:
        before, after = ("0", "{supply}") if edge == "rise" else ("{supply}", "0")
        t_pin = t_edge - at_ns if timing_type == "setup_rising" else t_edge + at_ns
    if not (r < t_pin < t_edge + per / 2 - r):
        raise ValueError(f"reference: {pin} {timing_type} at {at_ns:g} ns falls outside the clock pulse's window")
    times = {"t_c": t_edge - r / 2, "t_ce": t_edge + r / 2, "t_cf": t_edge + per / 2 - r / 2,
             "t_cfe": t_edge + per / 2 + r / 2, "t_p": t_pin - r / 2, "t_pe": t_pin + r / 2,
             "stop_ns": t_edge + per / 2 + per / 16 + STOP_AFTER_NS}
    v = {"cell": info.name, "pin": pin, "out": out, "vdd_v": p.vdd_v, "temp_c": p.temperature_c,
         "model_lib": cfg.model_lib, "process": cfg.process, "step_ps": cfg.max_step_ps,
         "load_pf": cfg.load_pf[0], "ramp_ns": f"{r:.6g}", "v_before": before, "v_after": after,
         **{k: f"{x + OFF_GRID_NS:.7g}" for k, x in times.items()},
         "side_sources": f"Vside side_{side[0].lower()} 0 dc 0",
         "instance": dut(kit, info.name, {info.clock: "clk", pin: "pinnode", out: out,
                                                  side[0]: f"side_{side[0].lower()}"})}
    return render_deck("icg_constraint_check.sp", v)


def check_constraints(cfg: Config, kit: Kit, header: Header, info: CellInfo, p: Point,
                      requests: list[tuple[str, str, str, float]]) -> list[tuple[bool, bool]]:
    """(passes at value + margin, passes at value - margin) of each (pin, timing_type,
    edge, value_ns), every run in one batch (with one nominal run per pin)."""
    pins = sorted({q[0] for q in requests})
    tag = f"{p.vdd_v:g}V{p.temperature_c:g}C"
    jobs = [(check_deck(cfg, kit, header, info, p, pin, None, None, 0.0), kit,
             {"outputs": ["waves.dat"], "name": f"chkicg-{info.name}-{pin}-nominal-{tag}"}) for pin in pins]
    tries = []
    for pin, ttype, edge, value in requests:
        m = margin_ns(value)
        for at in (value + m, value - m):
            tries.append((pin, ttype, edge, at))
            jobs.append((check_deck(cfg, kit, header, info, p, pin, ttype, edge, at), kit,
                         {"outputs": ["waves.dat"], "name": f"chkicg-{info.name}-{pin}-{ttype}-{edge}-{tag}"}))
    res = run_many(jobs)
    level = thresholds(header)[0] * p.vdd_v
    nominal = {}
    for pin, r in zip(pins, res):
        w = r.data("waves.dat")
        d = gclk_delay(w[:, 0], w[:, 1], w[:, 3], level)
        if not np.isfinite(d):
            raise measure.MeasureError(f"reference {info.name} {pin}: GCLK never rose in the nominal run, "
                                       f"waveforms in {r.folder}")
        nominal[pin] = d
    found = []
    for (pin, ttype, edge, at), r in zip(tries, res[len(pins):]):
        w = r.data("waves.dat")
        found.append(bool(verdict(ttype, edge, w[:, 0], w[:, 1], w[:, 3], level, p.vdd_v, nominal[pin])))
    return [(found[2 * k], found[2 * k + 1]) for k in range(len(requests))]


def check_constraint(cfg: Config, kit: Kit, header: Header, info: CellInfo, p: Point, pin: str,
                     timing_type: str, edge: str, value_ns: float) -> tuple[bool, bool]:
    """(passes at value + margin, passes at value - margin): a right value gives (True, False)."""
    return check_constraints(cfg, kit, header, info, p, [(pin, timing_type, edge, value_ns)])[0]
