"""Setup and hold constraints of the integrated clock gate (sg13g2_slgcp_1) on its
enable pins (GATE, SCE) against the rising edge of CLK, by bisection over ngspice runs.

The cell: a latch, transparent while CLK is low, holds GATE | SCE in int_GATE, and
GCLK = CLK & int_GATE. While one enable pin is characterised the other is held low.
Both CLK and the pin are linear 0-100 % ramps whose 20-80 % time (the library's slew
thresholds) is the table's first input slew; GCLK drives the grid's first load. Times
are taken where a waveform crosses the library's delay threshold (50 %), and the CLK
edge is the test pulse's rising crossing. The pin's crossing sits s before that edge
(setup) or h after it (hold). CLK is low from the start of the run, and the test pulse
is high for period/2 between its crossings.

Criteria (reference/constraints.py implements the same definitions on its own):

- nominal delay: GCLK's rising delay from a CLK edge (delay threshold to delay
  threshold) with the pin risen long before that edge: the same clock pulse with the
  pin high from the start of the run (its DC operating point).
- "the pulse is whole": GCLK's first rising crossing after the edge comes at most
  1.10 x the nominal delay after the edge, and GCLK's first falling crossing after the
  edge comes after CLK's falling crossing of that pulse (GCLK stays high until CLK falls).
- "GCLK stays low": GCLK's peak between CLK's rising and falling crossings of that pulse
  stays below 10 % of VDD.
- setup_rising rise: the pin rises s before the edge; passes when the pulse is whole.
- setup_rising fall: the pin falls s before the edge; passes when GCLK stays low.
- hold_rising rise: the pin is low at the edge and rises h after it; passes when GCLK
  stays low.
- hold_rising fall: the pin is high at the edge and falls h after it; passes when the
  pulse is whole.
In each case the value is the smallest s (or h, which may be negative) that passes:
Liberty's setup s means the pin must arrive at least s before the edge, its hold h that
the pin must stay at least h after it.

Each boundary is found by bisection over [-period/4, +period/4]: the +period/4 end must
pass and the -period/4 end fail (checked first, in one round of runs); then a fixed
count of halvings brings the bracket below 1 ps, every constraint of the cell halved
together in one parallel round per halving. The value written is the bracket's passing
end, the smallest passing offset tried. At the default grid: 2 nominal runs and 16
bracket ends, then 11 halvings of 8 runs, 106 runs in 12 calls of run_many.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .arcs import GRID_OFFSET_NS, STOP_PAD_NS, instance_line, ramp_ns
from ..cells import CellInfo
from ..config import Config
from ..kit import Kit
from ..libheader import Header
from ..sim.runner import render_deck, run_many
from ..tables import Point

PUSHOUT_LIMIT = 1.10        # a whole pulse's delay: at most this times the nominal delay
GLITCH_FRAC = 0.10          # a quiet GCLK: its peak stays below this fraction of VDD
RESOLUTION_NS = 0.001       # the bisection stops when the bracket is this narrow
TIMING_TYPES = ("setup_rising", "hold_rising")
EDGES = ("rise", "fall")
MEASURES = ["d_test", "t_out_fall", "t_clk_fall", "peak"]


class ConstraintError(RuntimeError):
    """A constraint cannot be bracketed: the passing end fails or the failing end passes."""


@dataclass(frozen=True)
class Constraint:
    cell: str
    pin: str            # constrained pin, "GATE" or "SCE"
    related_pin: str    # "CLK"
    timing_type: str    # "setup_rising" or "hold_rising"
    rise_ns: float      # rise_constraint: the constrained pin rising
    fall_ns: float      # fall_constraint: the constrained pin falling
    slew_ns: float      # both ramps' slew (20-80 %), the table's first input slew


# ------------------------------------------------------------------ criteria

def wants_whole_pulse(timing_type: str, edge: str) -> bool:
    """setup rise and hold fall need the test pulse whole; the other two need GCLK low."""
    if timing_type not in TIMING_TYPES or edge not in EDGES:
        raise ValueError(f"unknown constraint {timing_type} {edge}")
    return (timing_type, edge) in (("setup_rising", "rise"), ("hold_rising", "fall"))


def pulse_whole(d_test_s: float, d_nom_s: float, t_out_fall_s: float, t_clk_fall_s: float) -> bool:
    """GCLK rose within PUSHOUT_LIMIT x the nominal delay and fell only after CLK fell."""
    return bool(d_test_s <= PUSHOUT_LIMIT * d_nom_s and t_out_fall_s > t_clk_fall_s)


def stays_low(peak_v: float, vdd_v: float) -> bool:
    return bool(peak_v < GLITCH_FRAC * vdd_v)


def passes(timing_type: str, edge: str, m: dict[str, float], d_nom_s: float, vdd_v: float) -> bool:
    """The verdict of one run from its ngspice measures (MEASURES, in seconds and volts)
    and the nominal delay."""
    if wants_whole_pulse(timing_type, edge):
        return pulse_whole(m["d_test"], d_nom_s, m["t_out_fall"], m["t_clk_fall"])
    return stays_low(m["peak"], vdd_v)


# ------------------------------------------------------------------ decks

def _t(x: float) -> str:
    return f"{x + GRID_OFFSET_NS:.7g}"


def clock_edge_ns(cfg: Config) -> float:
    """Where the test pulse's CLK crosses the delay threshold (before GRID_OFFSET_NS): a
    bracket's width after the start, plus room for the ramps."""
    return 3 * cfg.period_ns / 8


def pin_crossing_ns(cfg: Config, timing_type: str, offset_ns: float) -> float:
    """Where the pin crosses the delay threshold: offset before the test edge (setup) or
    after it (hold)."""
    edge = clock_edge_ns(cfg)
    return edge - offset_ns if timing_type == "setup_rising" else edge + offset_ns


def constraint_deck(cfg: Config, kit: Kit, header: Header, info: CellInfo, p: Point, pin: str,
                    timing_type: str, edge: str | None, offset_ns: float, slew_ns: float, load_pf: float) -> str:
    """One test of one constraint: CLK low from the start with the pin at its old value,
    the pin changing offset_ns before (setup) or after (hold) the test pulse's rising
    edge, then the pin high again and a short CLK pulse (so that every measure exists).
    edge None: the nominal run, the pin high throughout."""
    if pin not in (info.enable, info.test):
        raise ValueError(f"{info.name}: {pin} is not an enable pin ({info.enable}, {info.test})")
    other = info.test if pin == info.enable else info.enable
    out = next(iter(info.outputs))
    per = cfg.period_ns
    r = ramp_ns(header, slew_ns)
    if r >= per / 16:
        raise ValueError(f"{info.name}: a ramp of {r:g} ns does not fit a {per:g} ns period")
    if abs(offset_ns) > per / 4 + per / 32:
        raise ValueError(f"{info.name} {pin}: offset {offset_ns:g} ns lies outside the bracket")
    vdd = p.vdd_v
    # the pin's value before the tested time and from it on (a hold rise: low at the
    # edge, rising h after it; a hold fall: high at the edge, falling h after it)
    old, new = {"rise": (0.0, vdd), "fall": (vdd, 0.0), None: (vdd, vdd)}[edge]
    t0 = clock_edge_ns(cfg)
    t1 = t0 + per / 2                       # the test pulse's falling crossing
    t2 = t1 + 3 * per / 8                   # the short pulse's rising crossing
    cross = pin_crossing_ns(cfg, timing_type, offset_ns)
    v = {"cell": info.name, "pin": pin, "timing_type": timing_type, "edge": edge or "nominal", "out": out,
         "offset_ns": f"{offset_ns:.9g}", "vdd_v": vdd, "temp_c": p.temperature_c,
         "model_lib": cfg.model_lib, "process": cfg.process, "slew_ns": slew_ns, "load_pf": load_pf,
         "ramp_ns": f"{r:.6g}", "step_ps": cfg.max_step_ps, "v_half": f"{header.delay_frac * vdd:.6g}",
         "high_ns": f"{per / 2:.6g}",
         "t_rise_ns": _t(t0 - r / 2), "t_rise_end_ns": _t(t0 + r / 2),
         "t_fall_ns": _t(t1 - r / 2), "t_fall_end_ns": _t(t1 + r / 2),
         "t_rise2_ns": _t(t2 - r / 2), "t_rise2_end_ns": _t(t2 + r / 2),
         "t_fall2_ns": _t(t2 + per / 8 - r / 2), "t_fall2_end_ns": _t(t2 + per / 8 + r / 2),
         "v_old": f"{old:.6g}", "v_new": f"{new:.6g}",
         "t_new_ns": _t(cross - r / 2), "t_new_end_ns": _t(cross + r / 2),
         # high again while CLK is low before the short pulse
         "t_back_ns": _t(t1 + per / 8), "t_back_end_ns": _t(t1 + per / 8 + r),
         "win_from_ns": _t(t0), "win_to_ns": _t(t1),
         "stop_ns": _t(t2 + per / 4 + STOP_PAD_NS),
         "instance": instance_line(kit, info.name, {info.clock: "ck", pin: "en", other: "off", out: out})}
    return render_deck("icg_constraint.sp", v)


# ------------------------------------------------------------------ bisection

def _job(cfg, kit, header, info, p, pin, timing_type, edge, offset_ns, slew_ns, load_pf):
    deck = constraint_deck(cfg, kit, header, info, p, pin, timing_type, edge, offset_ns, slew_ns, load_pf)
    return (deck, kit, {"measures": MEASURES,
                        "name": f"icg-{info.name}-{pin}-{timing_type}-{edge or 'nominal'}-"
                                f"{p.vdd_v:g}V{p.temperature_c:g}C"})


def halvings(width_ns: float, resolution_ns: float = RESOLUTION_NS) -> int:
    """How many halvings bring a bracket of width_ns to resolution_ns or below."""
    return max(0, math.ceil(math.log2(width_ns / resolution_ns)))


def bisect_constraints(cfg: Config, kit: Kit, header: Header, info: CellInfo, p: Point,
                       keys: list[tuple[str, str, str]], slew_ns: float, load_pf: float
                       ) -> dict[tuple[str, str, str], float]:
    """The smallest passing offset (ns, within RESOLUTION_NS) of each (pin, timing_type,
    edge), all bisected together: a first round runs each pin's nominal deck and both
    ends of every bracket, then one round per halving."""
    lo_ns, hi_ns = -cfg.period_ns / 4, cfg.period_ns / 4      # failing end, passing end
    pins = sorted({k[0] for k in keys})
    first = [(pin, "setup_rising", None, 0.0) for pin in pins] + \
            [(*k, x) for k in keys for x in (hi_ns, lo_ns)]
    res = run_many([_job(cfg, kit, header, info, p, *t, slew_ns, load_pf) for t in first])
    d_nom = {pin: r.measures["d_test"] for pin, r in zip(pins, res)}

    def verdict(t, r) -> bool:
        return passes(t[1], t[2], r.measures, d_nom[t[0]], p.vdd_v)

    ends = [verdict(t, r) for t, r in zip(first[len(pins):], res[len(pins):])]
    for n, k in enumerate(keys):
        at_hi, at_lo = ends[2 * n], ends[2 * n + 1]
        if not at_hi or at_lo:
            pin, ttype, edge = k
            what = []
            if not at_hi:
                what.append(f"fails at the passing end {hi_ns:+g} ns")
            if at_lo:
                what.append(f"passes at the failing end {lo_ns:+g} ns")
            raise ConstraintError(f"{info.name} pin {pin} {ttype} {edge} at {p.vdd_v:g} V, {p.temperature_c:g} C: "
                                  f"the bracket [{lo_ns:+g}, {hi_ns:+g}] ns does not hold: it {' and '.join(what)}")
    brackets = {k: [lo_ns, hi_ns] for k in keys}
    for _ in range(halvings(hi_ns - lo_ns)):
        trials = [(*k, (b[0] + b[1]) / 2) for k, b in brackets.items()]
        res = run_many([_job(cfg, kit, header, info, p, *t, slew_ns, load_pf) for t in trials])
        for t, r in zip(trials, res):
            brackets[t[:3]][1 if verdict(t, r) else 0] = t[3]
    return {k: b[1] for k, b in brackets.items()}


def clock_gate_constraints(cfg: Config, kit: Kit, header: Header, info: CellInfo, p: Point) -> list[Constraint]:
    """setup_rising and hold_rising of the enable pin and the test pin against the clock,
    at the grid's first input slew and first load: GATE setup, GATE hold, SCE setup, SCE
    hold."""
    if info.kind != "clock_gate":
        raise ValueError(f"{info.name} is a {info.kind}, not a clock gate")
    slew, load = cfg.input_slew_ns[0], cfg.load_pf[0]
    pins = [info.enable, info.test]
    keys = [(pin, tt, e) for pin in pins for tt in TIMING_TYPES for e in EDGES]
    found = bisect_constraints(cfg, kit, header, info, p, keys, slew, load)
    return [Constraint(info.name, pin, info.clock, tt, found[(pin, tt, "rise")], found[(pin, tt, "fall")], slew)
            for pin in pins for tt in TIMING_TYPES]
