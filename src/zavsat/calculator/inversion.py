"""Temperature inversion per arc, edge and table point (mission item 3).

Two supplies per entry, each from the calculator and from a direct sweep:
- V_cross: where delay(T1) = delay(T2), (T1, T2) = inversion.pair_c;
- the locus V_inv(T): where d(delay)/dT = 0 at each T of inversion.local_c, taken as the
  sign change of the central difference delay(T + step) - delay(T - step).
Each is the lowest supply of the accepted range where the sign changes; "none in the
range" is an answer too, and both sides must give it.

The direct sweep runs the independent reference (reference/simulator.py) on the spec's held-out supplies at
each temperature it needs, then narrows the first bracket on VDD to
inversion.supply_tolerance_v by secant steps safeguarded by bisection (all brackets of a
round run in parallel).

Beside each supply, its conditioning: the sensitivity d ln(delay(t_a)/delay(t_b))/dV there
(% per 100 mV), from the calculator at its supply and from the direct sweep over the
held-out supplies that bracket its root, and the supply error that a 0.5 % error of that
ratio causes (RATIO_ERROR / |sensitivity|): where the ratio hardly moves with the supply,
a small error of the model moves the supply far.

At each supply the calculator splits d ln(delay)/dT into the threshold term (through
dVT/dT), the mobility term (through d ln mu/dT) and the remainder, each averaged over the
temperatures that define the supply (T1..T2 for V_cross, T +- step for V_inv(T)): their
sum is the mean slope, zero at the supply."""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .. import gates
from ..tables import Point
from .scaling import ArcCalculator
from ..config import Config

EDGES = {"rise": "cell_rise", "fall": "cell_fall"}
SCAN_STEP_V = 0.005                 # the calculator's scan before its root is refined
RATIO_ERROR = 0.005                 # the ratio error whose supply error the report states
SLOPE_STEP_V = 0.005                # the calculator's central difference in the supply


@dataclass(frozen=True)
class Entry:
    edge: str                       # "rise" or "fall" (of the output)
    i: int                          # input slew index
    j: int                          # load index

    @property
    def kind(self) -> str:
        return EDGES[self.edge]


@dataclass(frozen=True)
class Target:
    """A sign change of delay(t_a) - delay(t_b) in the supply."""
    name: str                       # "cross" or "local"
    t_a: float
    t_b: float
    temperature_c: float | None = None    # the locus temperature (local)

    @property
    def label(self) -> str:
        return "V_cross" if self.name == "cross" else f"V_inv({self.temperature_c:g} C)"


def targets(cfg: Config, local_c=None) -> list[Target]:
    """V_cross, then the locus at each of local_c (inversion.local_c by default)."""
    inv = cfg.inversion
    t1, t2 = inv.pair_c
    return [Target("cross", t1, t2)] + [Target("local", t + inv.local_step_c, t - inv.local_step_c, t)
                                        for t in (inv.local_c if local_c is None else local_c)]


def temperatures(cfg: Config) -> list[float]:
    """Every temperature the sweeps run at."""
    return sorted({t for g in targets(cfg) for t in (g.t_a, g.t_b)})


def all_entries(calc: ArcCalculator, subset=None) -> list[Entry]:
    n, m = calc.template.cell_rise.shape
    ij = [(i, j) for i in range(n) for j in range(m)] if subset is None else [tuple(x) for x in subset]
    for i, j in ij:
        if not (0 <= i < n and 0 <= j < m):
            raise ValueError(f"inversion entry ({i}, {j}) is outside the {n} x {m} table")
    return [Entry(e, i, j) for i, j in ij for e in EDGES]


def extrapolated_temperatures(cfg: Config) -> list[float]:
    lo, hi = cfg.model_temperature_range_c
    return [t for t in temperatures(cfg) if not lo <= t <= hi]


# ----------------------------------------------------------------- the calculator's side

def _ln_delay(calc: ArcCalculator, entry: Entry, vdd_v: float, temperature_c: float) -> float:
    return float(np.log(calc.predict(vdd_v, temperature_c).table(entry.kind)[entry.i, entry.j]))


def calc_supply(calc: ArcCalculator, entry: Entry, target: Target, lo_v: float, hi_v: float) -> float | None:
    """The calculator's lowest supply in lo_v..hi_v where delay(t_a) - delay(t_b) changes sign."""
    def g(v):
        return _ln_delay(calc, entry, v, target.t_a) - _ln_delay(calc, entry, v, target.t_b)

    vs = np.linspace(lo_v, hi_v, int(round((hi_v - lo_v) / SCAN_STEP_V)) + 1)
    gs = np.array([g(v) for v in vs])
    return first_root(vs, gs, g)


def ratio_slope(calc: ArcCalculator, entry: Entry, target: Target, vdd_v: float, step_v: float = SLOPE_STEP_V
                ) -> float:
    """The calculator's d ln(delay(t_a)/delay(t_b))/dV (1/V) at vdd_v, a central difference."""
    def g(v):
        return _ln_delay(calc, entry, v, target.t_a) - _ln_delay(calc, entry, v, target.t_b)
    return (g(vdd_v + step_v) - g(vdd_v - step_v)) / (2 * step_v)


def conditioning(slope_per_v: float | None) -> tuple[float | None, float | None]:
    """(sensitivity in % per 100 mV, the supply error in V that a RATIO_ERROR error of the
    ratio causes) from d ln(ratio)/dV; infinite supply error where the slope is zero."""
    if slope_per_v is None:
        return None, None
    s = float(slope_per_v)
    if not np.isfinite(s):
        raise ValueError(f"conditioning: the slope {s} is not finite")
    return 100.0 * s * 0.1, (RATIO_ERROR / abs(s) if s != 0.0 else float("inf"))


def first_root(vs: np.ndarray, gs: np.ndarray, g=None, xtol: float = 1e-6) -> float | None:
    """The lowest root of g sampled at vs: a zero sample, or refined (brentq on g, or linear
    between the samples without g) in the first interval where the sign changes; None when
    the sign never changes. Samples it cannot read a sign from are refused (ValueError):
    none, a count that does not match the supplies, a sample that is not finite, supplies
    that do not increase."""
    vs, gs = np.asarray(vs, float), np.asarray(gs, float)
    if vs.ndim != 1 or vs.size == 0 or gs.shape != vs.shape:
        raise ValueError(f"first_root: {gs.size} samples at {vs.size} supplies")
    if not (np.isfinite(vs).all() and np.isfinite(gs).all()):
        k = int(np.argmax(~(np.isfinite(vs) & np.isfinite(gs))))
        raise ValueError(f"first_root: the sample at supply {vs[k]:g} V is not finite ({gs[k]})")
    if (np.diff(vs) <= 0).any():
        raise ValueError("first_root: the supplies do not increase")
    for k in range(len(vs)):
        if gs[k] == 0.0:
            return float(vs[k])
        if k + 1 < len(vs) and np.sign(gs[k]) != np.sign(gs[k + 1]) and gs[k + 1] != 0.0:
            if g is None:
                return float(vs[k] + (vs[k + 1] - vs[k]) * gs[k] / (gs[k] - gs[k + 1]))
            return float(brentq(g, vs[k], vs[k + 1], xtol=xtol))
    return None


def terms_at(calc: ArcCalculator, entry: Entry, vdd_v: float, target: Target, step_k: float = 1.0
             ) -> dict[str, float]:
    """The threshold, mobility and remainder terms of d ln(delay)/dT (%/K) at vdd_v, each
    averaged over the target's own temperatures (t_b..t_a: the pair for V_cross, T +- step
    for V_inv(T)), so that their sum is the mean slope whose sign change defines the supply."""
    t_lo, t_hi = sorted((target.t_a, target.t_b))
    ts = np.linspace(t_lo, t_hi, int(round((t_hi - t_lo) / step_k)) + 1)
    acc = {k: [] for k in ("threshold", "mobility")}
    for t in ts:
        tt = calc.temperature_terms(entry.kind, vdd_v, float(t))
        for k in acc:
            acc[k].append(float(tt[k][entry.i, entry.j]))
    mean = {k: float(np.trapezoid(v, ts) / (t_hi - t_lo)) for k, v in acc.items()}
    total = (_ln_delay(calc, entry, vdd_v, t_hi) - _ln_delay(calc, entry, vdd_v, t_lo)) / (t_hi - t_lo)
    out = {"threshold": mean["threshold"], "mobility": mean["mobility"],
           "remainder": total - mean["threshold"] - mean["mobility"], "total": total}
    return {k: 100.0 * v for k, v in out.items()}


# ----------------------------------------------------------------- the direct sweep

@dataclass
class _Bracket:
    entry: Entry
    target: Target
    lo_v: float
    hi_v: float
    g_lo: float
    g_hi: float
    slow: int = 0                   # rounds in a row that did not halve the bracket


@dataclass
class DirectSweep:
    supplies: dict = field(default_factory=dict)     # (Entry, Target) -> V or None
    runs: int = 0                                    # distinct (V, T, slew, load) simulated
    rounds: int = 0
    slopes: dict = field(default_factory=dict)       # (Entry, Target) -> d ln ratio/dV (1/V) over the
                                                     # held-out supplies bracketing the root, or None


def probes(b: _Bracket, tol: float) -> list[float]:
    """The supplies one round runs in a bracket wider than tol: a bracket up to 2 tol wide is
    halved; a wider one gets two probes tol apart around the secant estimate of the root
    (around the midpoint once two rounds in a row have not halved it), each at least tol/4
    inside the bracket, so that a root within tol/2 of the estimate closes the bracket at once."""
    w = b.hi_v - b.lo_v
    if w <= 2 * tol:
        return [round(0.5 * (b.lo_v + b.hi_v), 6)]
    v = b.lo_v + w * b.g_lo / (b.g_lo - b.g_hi) if b.slow < 2 else 0.5 * (b.lo_v + b.hi_v)
    v = float(np.clip(v, b.lo_v + 0.75 * tol, b.hi_v - 0.75 * tol))
    return [round(v - tol / 2, 6), round(v + tol / 2, 6)]


def narrow(b: _Bracket, vs: list[float], gs: list[float]) -> float | None:
    """Shrink the bracket to its lowest part where the sign changes, given g at the probes;
    the root when a probe is one."""
    xs, ys = [b.lo_v, *vs, b.hi_v], [b.g_lo, *gs, b.g_hi]
    for k in range(len(xs) - 1):
        if ys[k] == 0.0:
            return xs[k]
        if np.sign(ys[k]) != np.sign(ys[k + 1]):
            w = b.hi_v - b.lo_v
            b.lo_v, b.hi_v, b.g_lo, b.g_hi = xs[k], xs[k + 1], ys[k], ys[k + 1]
            b.slow = b.slow + 1 if b.hi_v - b.lo_v > w / 2 else 0
            return None
    raise ValueError("narrow: the bracket holds no sign change")


def direct_sweep(cfg: Config, simulate, entries: list[Entry], tgts: list[Target]) -> DirectSweep:
    """simulate(list of (Point, i, j)) -> list of {kind: delay_ns}: the independent deck.

    Scan on the held-out supplies, then narrow the first bracket of every (entry, target)
    to inversion.supply_tolerance_v (probes(): secant steps safeguarded by bisection), one
    parallel round of runs at a time; the supply is interpolated in the final bracket."""
    tol = cfg.inversion.supply_tolerance_v
    grid = sorted(cfg.heldout.vdd_v)
    memo: dict[tuple[float, float, int, int], dict] = {}
    out = DirectSweep()

    def need(reqs):
        todo = sorted({r for r in reqs if r not in memo})
        if todo:
            found = simulate([(Point(v, t), i, j) for v, t, i, j in todo])
            memo.update(zip(todo, found))
            out.runs += len(todo)

    def g(entry, target, v):
        a = memo[(v, target.t_a, entry.i, entry.j)][entry.kind]
        b = memo[(v, target.t_b, entry.i, entry.j)][entry.kind]
        return float(np.log(a) - np.log(b))

    ijs = sorted({(e.i, e.j) for e in entries})
    temps = sorted({t for tg in tgts for t in (tg.t_a, tg.t_b)})
    need([(v, t, i, j) for v in grid for t in temps for i, j in ijs])
    active = []
    for e in entries:
        for tg in tgts:
            gs = [g(e, tg, v) for v in grid]
            k = next((k for k in range(len(grid)) if gs[k] == 0.0 or
                      (k + 1 < len(grid) and np.sign(gs[k]) != np.sign(gs[k + 1]))), None)
            if k is None:
                out.supplies[(e, tg)] = None
                out.slopes[(e, tg)] = None
                continue
            lo_k, hi_k = (k, k + 1) if k + 1 < len(grid) else (k - 1, k)
            out.slopes[(e, tg)] = (gs[hi_k] - gs[lo_k]) / (grid[hi_k] - grid[lo_k])
            if gs[k] == 0.0:
                out.supplies[(e, tg)] = grid[k]
            else:
                active.append(_Bracket(e, tg, grid[k], grid[k + 1], gs[k], gs[k + 1]))
    while active:
        out.rounds += 1
        vs = {id(b): probes(b, tol) for b in active}
        need([(v, t, b.entry.i, b.entry.j) for b in active for v in vs[id(b)] for t in (b.target.t_a, b.target.t_b)])
        still = []
        for b in active:
            root = narrow(b, vs[id(b)], [g(b.entry, b.target, v) for v in vs[id(b)]])
            if root is not None:
                out.supplies[(b.entry, b.target)] = root
            elif b.hi_v - b.lo_v <= tol + 1e-9:
                out.supplies[(b.entry, b.target)] = float(b.lo_v + (b.hi_v - b.lo_v) * b.g_lo / (b.g_lo - b.g_hi))
            else:
                still.append(b)
        active = still
    return out


# ----------------------------------------------------------------- the whole study

@dataclass
class Row:
    entry: Entry
    target: Target
    slew_ns: float
    load_pf: float
    calc_v: float | None
    direct_v: float | None
    terms: dict[str, float] | None          # %/K at the calculator's supply
    slope_per_v: float | None = None        # the calculator's d ln ratio/dV at its supply
    direct_slope_per_v: float | None = None  # the direct sweep's, over the supplies bracketing its root

    @property
    def sensitivity_pct_per_100mv(self) -> float | None:
        return conditioning(self.slope_per_v)[0]

    @property
    def supply_error_v(self) -> float | None:
        """The supply error a RATIO_ERROR error of the ratio causes, at the calculator's slope."""
        return conditioning(self.slope_per_v)[1]

    @property
    def error_v(self) -> float:
        """|calculator - direct| (V); 0 when both find no supply, infinite when one side
        finds none or a supply that is not finite."""
        if self.calc_v is None and self.direct_v is None:
            return 0.0
        if self.calc_v is None or self.direct_v is None:
            return float("inf")
        if not (np.isfinite(self.calc_v) and np.isfinite(self.direct_v)):
            return float("inf")
        return abs(self.calc_v - self.direct_v)


@dataclass
class Inversion:
    cell: str
    pin: str
    related_pin: str
    rows: list[Row]
    gates: list[gates.Gate]            # V_cross, then the locus V_inv(T)
    runs: int
    extrapolated_c: list[float]
    timing_type: str = "rising_edge"

    def to_json(self) -> dict:
        arcs = {}
        for r in self.rows:
            key = (r.entry.edge, r.entry.i, r.entry.j)
            a = arcs.setdefault(key, {"pin": self.pin, "related_pin": self.related_pin, "edge": r.entry.edge,
                                      "slew_ns": r.slew_ns, "load_pf": r.load_pf, "v_cross_v": None,
                                      "v_cross_direct_v": None, "v_inv_v": {}, "v_inv_direct_v": {},
                                      "terms_pct_per_k": None, "v_inv_terms_pct_per_k": {},
                                      "v_cross_conditioning": None, "v_inv_conditioning": {}})
            cond = {"sensitivity_pct_per_100mv": r.sensitivity_pct_per_100mv,
                    "direct_sensitivity_pct_per_100mv": conditioning(r.direct_slope_per_v)[0],
                    "ratio_error": RATIO_ERROR, "supply_error_v": r.supply_error_v}
            if r.target.name == "cross":
                a["v_cross_v"], a["v_cross_direct_v"] = r.calc_v, r.direct_v
                a["terms_pct_per_k"] = r.terms
                a["v_cross_conditioning"] = cond
            else:
                t = f"{r.target.temperature_c:g}"
                a["v_inv_v"][t], a["v_inv_direct_v"][t] = r.calc_v, r.direct_v
                a["v_inv_terms_pct_per_k"][t] = r.terms
                a["v_inv_conditioning"][t] = cond
        return {"cell": self.cell, "timing_type": self.timing_type, "extrapolated_temperatures_c": self.extrapolated_c,
                "gates": [{"name": g.name, "measured_v": g.measured, "limit_v": g.limit, "ok": g.ok}
                          for g in self.gates], "arcs": list(arcs.values())}


def inversion_gate(cfg: Config, rows: list[Row], label: str) -> gates.Gate:
    """Worst |calculator - direct| over the rows; "none" on one side only, or a supply that
    is not finite, is an infinite error."""
    if not rows:
        raise ValueError("inversion gate: no entries")
    worst = max(rows, key=lambda r: r.error_v)
    lim = cfg.limits.inversion_supply_v
    return gates.Gate(f"inversion {label}, calculator vs direct sweep, {len(rows)} entries",
                      worst.error_v, lim, bool(worst.error_v <= lim),
                      f"(V; worst {worst.target.label} {worst.entry.edge} slew {worst.slew_ns:g} ns load "
                      f"{worst.load_pf:g} pF: calculator {_v(worst.calc_v)}, direct {_v(worst.direct_v)}"
                      f"{_conditioning_text(worst)})")


def _conditioning_text(r: Row) -> str:
    s, ve = r.sensitivity_pct_per_100mv, r.supply_error_v
    if s is None:
        return ""
    return f"; sensitivity {s:+.2f} % per 100 mV, {1000 * ve:.0f} mV per {100 * RATIO_ERROR:g} % of the ratio"


def _v(x) -> str:
    return "none" if x is None else f"{x:.4f} V"


def study(cfg: Config, calc: ArcCalculator, simulate, subset=None, kinds=None, local_c=None) -> Inversion:
    """The calculator's supplies and terms for every entry, and the direct sweep's.
    kinds: the supplies to find, "cross" (V_cross) and "local" (the locus V_inv(T)); both
    by default. local_c: the locus temperatures (inversion.local_c by default)."""
    t = calc.template
    entries = all_entries(calc, subset)
    tgts = [g for g in targets(cfg, local_c) if kinds is None or g.name in kinds]
    if not tgts:
        raise ValueError(f"inversion: no supply of kinds {kinds}; known: cross, local")
    lo_v, hi_v = cfg.supply_range_v
    ds = direct_sweep(cfg, simulate, entries, tgts)
    rows = []
    for e in entries:
        for tg in tgts:
            v = calc_supply(calc, e, tg, lo_v, hi_v)
            at = v if v is not None else ds.supplies[(e, tg)]     # the slope where the calculator has no root
            slope = None if at is None else ratio_slope(calc, e, tg, float(np.clip(at, lo_v + SLOPE_STEP_V,
                                                                                    hi_v - SLOPE_STEP_V)))
            rows.append(Row(e, tg, t.slews_ns[e.i], t.loads_pf[e.j], v, ds.supplies[(e, tg)],
                            None if v is None else terms_at(calc, e, v, tg), slope, ds.slopes.get((e, tg))))
    arc = f"{t.cell} {t.related_pin}->{t.pin}"
    gs = [inversion_gate(cfg, [r for r in rows if r.target.name == name], f"{label} {arc}")
          for name, label in (("cross", "V_cross"), ("local", "locus V_inv(T)")) if any(g.name == name for g in tgts)]
    return Inversion(t.cell, t.pin, t.related_pin, rows, gs, ds.runs, extrapolated_temperatures(cfg), t.timing_type)


def table_lines(inv: Inversion) -> list[str]:
    lines = [f"Temperature inversion of {inv.cell} {inv.related_pin}->{inv.pin} ({inv.timing_type}): the supply "
             "where the delay's temperature dependence changes sign, calculator against a direct sweep, with "
             "the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total "
             "(each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C "
             "for V_inv(T); their total is zero at the supply)."]
    if inv.extrapolated_c:
        lines.append(f"EXTRAPOLATED: {', '.join(f'{t:g} C' for t in inv.extrapolated_c)} lie outside the models' "
                     "temperature range.")
    lines += ["", "Conditioning: the sensitivity d ln(delay(T1)/delay(T2))/dV at the supply (% per 100 mV; "
              "calculator at its supply, direct over the held-out supplies bracketing its root) and the supply "
              f"error that a {100 * RATIO_ERROR:g} % error of that ratio causes at the calculator's sensitivity.",
              "", "| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | "
                  "mobility | remainder | total | sensitivity calc / direct | V error at "
              f"{100 * RATIO_ERROR:g} % |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in inv.rows:
        tm = r.terms or {}
        err = "-" if r.error_v == 0.0 and r.calc_v is None else (
            "inf" if not np.isfinite(r.error_v) else f"{1000 * (r.calc_v - r.direct_v):+.1f}")
        sc, sd = r.sensitivity_pct_per_100mv, conditioning(r.direct_slope_per_v)[0]
        cond = "-" if sc is None and sd is None else \
            f"{'-' if sc is None else f'{sc:+.2f}'} / {'-' if sd is None else f'{sd:+.2f}'}"
        ve = r.supply_error_v
        lines.append(f"| {r.entry.edge} | {r.slew_ns:g} | {r.load_pf:g} | {r.target.label} | {_v(r.calc_v)} | "
                     f"{_v(r.direct_v)} | {err} | " + " | ".join(
                         f"{tm[k]:+.4f}" if k in tm else "-" for k in ("threshold", "mobility", "remainder", "total"))
                     + f" | {cond} | {'-' if ve is None else f'{1000 * ve:.0f} mV'} |")
    lines += [""] + ["- " + g.line() for g in inv.gates] + [f"- direct sweep: {inv.runs} ngspice runs of the independent deck"]
    return lines


def plot_locus(path: Path, cfg: Config, inv: Inversion) -> Path:
    """V_inv(T) of each entry, the calculator's line against the direct points, with V_cross."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    keys = sorted({(r.entry.i, r.entry.j) for r in inv.rows})
    fig, axs = plt.subplots(1, 2, figsize=(9, 3.2), dpi=80, sharey=True)
    for ax, edge in zip(axs, EDGES):
        for n, (i, j) in enumerate(keys):
            rows = [r for r in inv.rows if r.entry.edge == edge and (r.entry.i, r.entry.j) == (i, j)]
            loc = [r for r in rows if r.target.name == "local"]
            ts = [r.target.temperature_c for r in loc]
            col = f"C{n}"
            lab = f"slew {rows[0].slew_ns:g} ns, load {rows[0].load_pf:g} pF"
            ax.plot(ts, [np.nan if r.calc_v is None else r.calc_v for r in loc], "-", color=col, label=lab)
            ax.plot(ts, [np.nan if r.direct_v is None else r.direct_v for r in loc], "o", color=col, mfc="none")
            cr = next(r for r in rows if r.target.name == "cross")
            tm = np.mean(cfg.inversion.pair_c)
            if cr.calc_v is not None:
                ax.plot([tm], [cr.calc_v], "x", color=col)
            if cr.direct_v is not None:
                ax.plot([tm], [cr.direct_v], "s", color=col, mfc="none")
        ax.set_title(f"{inv.related_pin}->{inv.pin} {edge}", fontsize=8)
        ax.set_xlabel("T (C)", fontsize=8)
        ax.tick_params(labelsize=7)
    axs[0].set_ylabel("supply (V)", fontsize=8)
    axs[0].legend(fontsize=6)
    fig.suptitle(f"{inv.cell}: V_inv(T) line calculator, o direct; V_cross at mid-pair: x calculator, "
                 "square direct", fontsize=8)
    from ..figures import save_figure
    return save_figure(fig, path)


def write_json(path: Path, inv: Inversion) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(inv.to_json(), indent=1))
    return path
