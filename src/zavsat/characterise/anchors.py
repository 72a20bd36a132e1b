"""The calculator's anchors: where each table entry's direct transient runs go.

Each table entry of an arc has its own transient runs, so its anchors may differ from
another entry's. The rule (README, "Anchors"), with the supplies and temperatures of
anchors.corners (a full grid of three supplies by three temperatures):
1. the outer supplies (the lowest and the highest) at each temperature, every entry;
2. a first fit of each entry's delays (cell_rise, cell_fall) to those six anchors, in the
   calculator's own form, predicts the crossing V_cross of each edge (where delay(T1) =
   delay(T2), (T1, T2) = inversion.pair_c): where the supply's pull on the delay's
   temperature dependence is weakest, and a fit of the outer supplies alone is least sure;
3. the entry's middle supply goes there at each temperature: the mean of the edges'
   predicted crossings, kept within anchors.middle_range_v, rounded to
   anchors.middle_step_v and at least anchors.middle_clearance_v from every supply of the
   held-out grid, of anchors.heldout and of the use corners; the middle supply of
   anchors.corners where neither edge crosses in the accepted supply range.
Nine anchors per entry (heldout.max_anchor_points), none on the held-out grid."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import lsq_linear

from ..calculator import scaling as calculator
from ..config import Config
from ..tables import ArcTable, Point

SCAN_STEP_V = 0.005                 # the first fit's scan for its crossing


@dataclass(frozen=True)
class Rule:
    outer_v: tuple[float, float]
    default_middle_v: float
    temperatures_c: tuple[float, ...]
    middle_range_v: tuple[float, float]
    step_v: float
    clearance_v: float
    heldout_v: tuple[float, ...]
    pair_c: tuple[float, float]
    supply_range_v: tuple[float, float]


def rule(cfg: Config) -> Rule:
    supplies = sorted({v for v, _ in cfg.anchor_corners})
    temps = sorted({t for _, t in cfg.anchor_corners})
    a = cfg.anchor_placement
    held = sorted({*cfg.heldout.vdd_v, *(v for v, _ in cfg.heldout_corners),
                   *(c.vdd_v for c in cfg.use_corners.values())})
    return Rule((supplies[0], supplies[-1]), supplies[1], tuple(temps), tuple(a.middle_range_v), a.middle_step_v,
                a.middle_clearance_v, tuple(held), tuple(cfg.inversion.pair_c),
                tuple(cfg.supply_range_v))


def outer_points(r: Rule) -> list[Point]:
    return [Point(v, t) for v in r.outer_v for t in r.temperatures_c]


def middle_supply(r: Rule, crossings) -> float:
    """The middle supply of one entry from its edges' predicted crossings (None: no
    crossing in the accepted range): their mean, kept within middle_range_v, on the
    middle_step_v grid and clear of the held-out supplies (the nearest such supply, the
    lower one on a tie); the default middle supply when no edge crosses."""
    found = [float(v) for v in crossings if v is not None]
    if any(not np.isfinite(v) for v in found):
        raise ValueError(f"anchor placement: a predicted crossing is not finite ({found})")
    if not found:
        return r.default_middle_v
    lo, hi = r.middle_range_v
    want = float(np.clip(np.mean(found), lo, hi))
    n = int(round((hi - lo) / r.step_v))
    cands = [round(lo + k * r.step_v, 6) for k in range(n + 1)]
    cands = [c for c in cands if lo - 1e-9 <= c <= hi + 1e-9
             and all(abs(c - h) >= r.clearance_v - 1e-9 for h in r.heldout_v)]
    if not cands:
        raise ValueError(f"anchor placement: no supply in {lo:g}..{hi:g} V lies {r.clearance_v:g} V clear of the "
                         f"held-out supplies")
    return min(cands, key=lambda c: (abs(c - want), c))


def first_fit(currents, drive, points: list[Point], values, t_mid_c: float) -> np.ndarray:
    """The calculator's delay form (calculator.features, its physical bounds) fitted to
    one entry's values at points: the first fit that places the middle supply."""
    a = np.array([calculator.features(currents, drive, p.vdd_v, p.temperature_c, t_mid_c) for p in points])
    y = np.asarray(values, float)
    if y.shape != (len(points),) or not np.all(np.isfinite(y)) or np.any(y <= 0):
        raise ValueError(f"anchor placement: the first fit needs a positive value at each of {len(points)} points, "
                         f"got {y.tolist()}")
    r = lsq_linear(a, np.log(y), bounds=(calculator.LOWER_BOUNDS[:calculator.BASE_TERMS], np.inf), method="bvls")
    if not r.success:
        raise ValueError(f"anchor placement: the first fit failed: {r.message}")
    return r.x


def predicted_crossing(currents, drive, coef: np.ndarray, t_mid_c: float, r: Rule) -> float | None:
    """The lowest supply of the accepted range where the first fit's delay(T1) - delay(T2)
    changes sign, None where it does not."""
    from ..calculator.inversion import first_root
    t1, t2 = r.pair_c

    def g(v):
        return float(coef @ calculator.features(currents, drive, v, t1, t_mid_c)
                     - coef @ calculator.features(currents, drive, v, t2, t_mid_c))

    lo, hi = r.supply_range_v
    vs = np.linspace(lo, hi, int(round((hi - lo) / SCAN_STEP_V)) + 1)
    return first_root(vs, np.array([g(v) for v in vs]), g)


def placement(currents, drive, outer: dict[Point, ArcTable], r: Rule) -> dict[tuple[int, int], float]:
    """(i, j) -> the entry's middle supply, from the first fit of its outer anchors."""
    pts = outer_points(r)
    t_mid = 0.5 * (min(r.temperatures_c) + max(r.temperatures_c))
    n, m = outer[pts[0]].cell_rise.shape
    out = {}
    for i in range(n):
        for j in range(m):
            crossings = [predicted_crossing(currents, drive,
                                            first_fit(currents, drive, pts, [outer[p].table(k)[i, j] for p in pts],
                                                      t_mid), t_mid, r)
                         for k in ("cell_rise", "cell_fall")]
            out[(i, j)] = middle_supply(r, crossings)
    return out


def middle_requests(r: Rule, middles: dict[tuple[int, int], float]) -> tuple[list[Point], dict]:
    """The points of the middle anchors and, for each, the entries run there."""
    pts = sorted({Point(v, t) for v in middles.values() for t in r.temperatures_c},
                 key=lambda p: (p.vdd_v, p.temperature_c))
    return pts, {p: sorted(e for e, v in middles.items() if v == p.vdd_v) for p in pts}


def entry_anchors(cfg: Config, currents, drive, run, middles: dict | None = None
                  ) -> tuple[dict[Point, ArcTable], dict[tuple[int, int], float]]:
    """Every entry's anchors by the rule: run(points, entries) runs the arc's direct deck
    (entries None: every entry; else point -> [(i, j), ...]) and returns point -> tables
    with NaN where an entry was not run. middles: a placement to reuse (another data path
    of the same output); placed from this arc's first fit otherwise."""
    r = rule(cfg)
    outer = run(outer_points(r), None)
    if middles is None:
        middles = placement(currents, drive, outer, r)
    pts, entries = middle_requests(r, middles)
    return {**outer, **run(pts, entries)}, middles
