"""The scaling calculator: an arc's delay and transition at any (VDD, T) from the
effective drive currents of the fitted device models (stage 3), anchored on a few
direct transient runs.

Each table entry (slew i, load j) of each kind is modelled as

    d(V, T) = c0 + cn * V / Ieff_n(V, T) + cp * V / Ieff_p(V, T)

the CV/I delay of the pull-down and pull-up stages along the arc (Ieff = (IH + IL)/2,
Na et al., from the velocity-saturated fit with its temperature coefficients), plus a
constant for the part of the delay that does not scale with drive (the input ramp).
The coefficients come from a bounded least-squares fit to the anchors (cn, cp >= 0).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import lsq_linear

from .arcs import ArcTable, Point
from .devices.model import DeviceModel

TAU_SCALE = 1e-3   # V/(A/um) -> a unit that keeps the coefficients near 1


def features(models: dict[str, DeviceModel], vdd_v: float, temperature_c: float) -> np.ndarray:
    tn = vdd_v / float(models["n"].ieff(vdd_v, temperature_c)) * TAU_SCALE
    tp = vdd_v / float(models["p"].ieff(vdd_v, temperature_c)) * TAU_SCALE
    return np.array([1.0, tn, tp])


@dataclass
class ArcCalculator:
    template: ArcTable                 # names, grid and senses of the arc
    models: dict[str, DeviceModel]
    coef: dict[str, np.ndarray]        # kind -> (n, m, 3)
    anchors: tuple[Point, ...]
    anchor_residual_rel: float         # worst relative residual over the anchors

    def predict(self, vdd_v: float, temperature_c: float) -> ArcTable:
        x = features(self.models, vdd_v, temperature_c)
        vals = {k: self.coef[k] @ x for k in ArcTable.KINDS}
        t = self.template
        return ArcTable(t.cell, t.related_pin, t.pin, t.timing_type, t.timing_sense, t.slews_ns,
                        t.loads_pf, **vals)

    def at(self, kind: str, vdd_v: float, temperature_c: float, slew_ns: float, load_pf: float) -> float:
        """The calculator's own number at any slew and load: bilinear in the table,
        as a table-lookup delay calculator reads it."""
        return bilinear(self.template.slews_ns, self.template.loads_pf,
                        self.predict(vdd_v, temperature_c).table(kind), slew_ns, load_pf)

    def terms(self, kind: str, vdd_v: float, temperature_c: float) -> dict[str, np.ndarray]:
        """The table split into its constant, nMOS-drive and pMOS-drive parts (ns)."""
        x = features(self.models, vdd_v, temperature_c)
        c = self.coef[kind]
        return {"constant": c[..., 0] * x[0], "nmos": c[..., 1] * x[1], "pmos": c[..., 2] * x[2]}


def fit(anchors: dict[Point, ArcTable], models: dict[str, DeviceModel]) -> ArcCalculator:
    pts = list(anchors)
    if len(pts) < 3:
        raise ValueError(f"the calculator needs at least three anchors, got {len(pts)}")
    a = np.array([features(models, p.vdd_v, p.temperature_c) for p in pts])
    template = anchors[pts[0]]
    n, m = template.cell_rise.shape
    coef, worst = {}, 0.0
    for kind in ArcTable.KINDS:
        c = np.zeros((n, m, 3))
        for i in range(n):
            for j in range(m):
                y = np.array([anchors[p].table(kind)[i, j] for p in pts])
                r = lsq_linear(a, y, bounds=([-np.inf, 0.0, 0.0], [np.inf, np.inf, np.inf]),
                               method="bvls", max_iter=1000)
                if not r.success:
                    raise RuntimeError(f"calculator fit of {template.cell} {kind}[{i},{j}] failed: {r.message}")
                c[i, j] = r.x
                worst = max(worst, float(np.max(np.abs(a @ r.x - y) / np.abs(y))))
        coef[kind] = c
    return ArcCalculator(template, models, coef, tuple(pts), worst)


def bilinear(xs, ys, table, x, y) -> float:
    """Bilinear interpolation (and extrapolation) on a 2-D table, as OpenSTA does."""
    xs, ys, table = np.asarray(xs, float), np.asarray(ys, float), np.asarray(table, float)
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    j = int(np.clip(np.searchsorted(ys, y) - 1, 0, len(ys) - 2))
    fx = (x - xs[i]) / (xs[i + 1] - xs[i])
    fy = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - fx) * (1 - fy) * table[i, j] + fx * (1 - fy) * table[i + 1, j]
                 + (1 - fx) * fy * table[i, j + 1] + fx * fy * table[i + 1, j + 1])
