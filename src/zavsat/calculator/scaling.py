"""The scaling calculator: an arc's delay and transition at any (VDD, T) from the
effective drive currents of the cell's own output transistors (stage 1), anchored on a
few direct transient runs.

Each table entry (slew i, load j) of each kind is modelled in the alpha-power form

    ln d(V, T) = a + b ln(V / Ieff_n(V, T)) + c ln(V / Ieff_p(V, T)) + e VT_n(T)/V + f VT_p(T)/V
                 + g V ((T - T_mid) / 100 K)^2

- Ieff_n, Ieff_p: Na et al.'s (IH + IL)/2 of the output stage's pull-down and pull-up,
  taken by a stated rule from the netlist: the nMOS and the pMOS whose drain is the arc's
  output pin. They come from those transistors' own Id(VGS, VDS) surfaces, carried in
  temperature by the fitted VT(T), mu(T) and vsat(T) (devices/currents.py).
- b, c >= 0: the weights of the pull-down and pull-up drive (a CV/I delay has b + c near 1);
- e, f: the threshold terms, the first-order terms of the alpha-power law
  V/(V - VT)^alpha in VT/V: the share of the input ramp and the overdrive seen while
  switching, which make the temperature dependence change sign with the supply.
- g: the second-order temperature term, about the middle of the anchors' temperatures.
  The output stage's (IH + IL)/2 is more curved in T than the cell's delay at high
  supply (its IL, at VGS = VDD/2, sits near threshold there, where the threshold's pull
  and the mobility's meet); g takes that share back. Measured on sg13g2_dfrbp_1, it moves
  the inversion locus V_inv(T) from 97 mV to 22 mV of a direct sweep. It belongs to the
  remainder of the temperature decomposition.
- a: the scale (exp(a) > 0: no negative constant delay can arise).

The transitions (rise_transition, fall_transition) add to that the time the input ramp
itself spends where both devices of the stage conduct:

    t(V, T) = exp(the form above) + k slew nphi ln(1 + exp((V - VT_n(T) - VT_p(T)) / nphi)) / V

with k >= 0 and nphi = RAMP_NPHI_V fixed. The ramp sweeps the input from 0 to V in slew/0.6
(its 20-80 % time is the slew); both devices conduct while it lies between VT_n and
V - VT_p, a share (V - VT_n - VT_p)/V of it, and none below VT_n + VT_p: a kink that a form
smooth in ln V alone cannot follow. The term is in ns, added to the drive's part; k holds
the 1/0.6 and the share of that window the output edge takes on. On sg13g2_slgcp_1
CLK->GCLK, where at the slow input slew the clock's ramp reaches GCLK through a single NAND
stage, the main job's held-out worst transitions are +2.31 % (rise) and +2.22 % (fall) with
it (`zavsat run` at f642fe6), 5.64 % and 8.45 % without it (at 9b530b9). It moves with T
through VT_n + VT_p only: it belongs to the threshold term of the temperature decomposition.
The delays keep the form above.

Each table entry has its own anchors (its own transient runs; see the README's "Anchors"
for the rule that places them), at most heldout.max_anchor_points of them, spanning three
temperatures at least; its constants are fitted to them by bounded least squares in
ln d (a transition's k by a search in one dimension around it, fit_ramp). Physical signs are bounds (b, c, k >= 0): a fit whose anchors the physical
coefficients cannot meet within the held-out limit is refused with an error."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import lsq_linear

from ..tables import ArcTable, Point
from ..devices.currents import CellCurrents
from ..devices.surface import TransistorSize

TERMS = ("scale", "drive_n", "drive_p", "threshold_n", "threshold_p", "curvature", "ramp")
BASE_TERMS = 6                      # the drive form's constants; the ramp's k (ns per ns of slew) is the last
RAMP_KINDS = ("rise_transition", "fall_transition")
CURVATURE_SCALE_K = 100.0
RAMP_NPHI_V = 0.035                 # the softness of the ramp term's kink at VT_n + VT_p
# physical signs, as bounds of the fit: the drive weights and the ramp constant non-negative
LOWER_BOUNDS = np.array([-np.inf, 0.0, 0.0, -np.inf, -np.inf, -np.inf, 0.0])


class CalculatorError(ValueError):
    """A fit needs unphysical coefficients, or too few anchors."""


class AnchorFitError(CalculatorError):
    """The physical coefficients miss an anchor by more than the arc's bound: the arc has
    no calculator (the main job leaves it out of the Liberty file and says why)."""

    def __init__(self, message: str, measured: float, limit: float):
        super().__init__(message)
        self.measured = measured
        self.limit = limit


@dataclass(frozen=True)
class Drive:
    """The output stage of an arc: its pull-down and pull-up transistor sizes."""
    n: TransistorSize
    p: TransistorSize


def output_drive(kit, cell: str, pin: str, currents: CellCurrents) -> Drive:
    """The rule: the nMOS and the pMOS whose drain (or source) is the output pin."""
    from ..devices.surface import _INST, _KV, _num
    found = {}
    for line in kit.cell_subckt(cell).splitlines()[1:]:
        parts = line.split()
        m = _INST.match(line.strip())
        if not m or pin not in (parts[1], parts[3]):
            continue
        kv = {k.lower(): v for k, v in _KV.findall(m.group(2))}
        pol = "n" if m.group(1).endswith("nmos") else "p"
        size = currents.size(m.group(1), round(_num(kv["w"]) * 1e6, 6), round(_num(kv["l"]) * 1e6, 6),
                             int(float(kv.get("ng", "1"))))
        if pol in found and found[pol] != size:
            raise CalculatorError(f"{cell}/{pin}: two different {pol}MOS sizes drive the output")
        found[pol] = size
    if set(found) != {"n", "p"}:
        raise CalculatorError(f"{cell}/{pin}: no complementary output stage found in the netlist")
    return Drive(found["n"], found["p"])


def features(currents: CellCurrents, drive: Drive, vdd_v: float, temperature_c: float,
             t_mid_c: float) -> np.ndarray:
    i_n = float(currents.ieff(drive.n, vdd_v, temperature_c))
    i_p = float(currents.ieff(drive.p, vdd_v, temperature_c))
    return np.array([1.0, np.log(vdd_v / i_n), np.log(vdd_v / i_p),
                     currents.threshold(drive.n, temperature_c) / vdd_v,
                     currents.threshold(drive.p, temperature_c) / vdd_v,
                     vdd_v * ((temperature_c - t_mid_c) / CURVATURE_SCALE_K) ** 2])


def ramp_feature(currents: CellCurrents, drive: Drive, vdd_v: float, temperature_c: float) -> float:
    """nphi ln(1 + exp((V - VT_n - VT_p)/nphi)) / V: the share of the input ramp during which
    both devices of the output stage conduct (the ramp term is k slew ramp_feature, in ns)."""
    over = vdd_v - currents.threshold(drive.n, temperature_c) - currents.threshold(drive.p, temperature_c)
    return float(RAMP_NPHI_V * np.logaddexp(0.0, over / RAMP_NPHI_V) / vdd_v)


def ramp_feature_dvt(currents: CellCurrents, drive: Drive, vdd_v: float, temperature_c: float) -> float:
    """d ramp_feature / d(VT_n + VT_p) (1/V): -sigmoid((V - VT_n - VT_p)/nphi) / V."""
    over = vdd_v - currents.threshold(drive.n, temperature_c) - currents.threshold(drive.p, temperature_c)
    return float(-0.5 * (1.0 + np.tanh(over / (2 * RAMP_NPHI_V))) / vdd_v)


RAMP_GRID = 200                        # the ramp constant's scan before its refinement


def fit_ramp(x: np.ndarray, ramp_ns: np.ndarray, y: np.ndarray, lower: np.ndarray):
    """A transition y = exp(x @ c) + k ramp_ns fitted to anchors in ln y, k >= 0 and c within
    its lower bounds: for each k the linear part is a bounded least squares in ln(y - k ramp),
    and k minimises the sum of squared ln residuals over 0 <= k < min(y / ramp) (a scan of
    RAMP_GRID steps, then Brent's method in the best step's neighbourhood). Returns (c, k)."""
    from scipy.optimize import minimize_scalar
    y, ramp_ns = np.asarray(y, float), np.asarray(ramp_ns, float)

    def solve(k):
        z = y - k * ramp_ns
        if np.any(z <= 0):
            return np.inf, None
        r = lsq_linear(x, np.log(z), bounds=(lower, np.inf), method="bvls")
        if not r.success:
            return np.inf, None
        return float(np.sum(np.log((np.exp(x @ r.x) + k * ramp_ns) / y) ** 2)), r.x

    pos = ramp_ns > 0
    k_max = float(np.min(y[pos] / ramp_ns[pos])) if pos.any() else 0.0
    if k_max <= 0.0:
        k = 0.0
    else:
        ks = np.linspace(0.0, k_max, RAMP_GRID + 1)[:-1]
        vals = np.array([solve(k)[0] for k in ks])
        b = int(np.argmin(vals))
        # the scan's neighbours of its best step; past the last step, up to k_max itself
        lo = ks[b - 1] if b > 0 else 0.0
        hi = ks[b + 1] if b + 1 < len(ks) else k_max * (1.0 - 1e-9)
        k = float(ks[b])
        r = minimize_scalar(lambda q: solve(q)[0], bounds=(lo, hi), method="bounded", options={"xatol": 1e-12})
        if r.success and r.fun < vals[b]:
            k = float(r.x)
    obj, c = solve(k)
    if c is None:
        raise CalculatorError("the transition's fit has no solution with a non-negative ramp constant")
    return c, k


@dataclass
class ArcCalculator:
    template: ArcTable                 # names, grid and senses of the arc
    currents: CellCurrents
    drive: Drive
    coef: dict[str, np.ndarray]        # kind -> (n, m, len(TERMS)); the ramp's constant 0 for a delay
    anchors: tuple[Point, ...]         # every anchor of any entry
    anchor_residual_rel: float         # worst relative residual over the anchors
    t_mid_c: float                     # the middle of the anchors' temperatures (curvature term)
    netlist_sha256: str = ""           # the cell's subcircuit its anchors ran (Kit.netlist_digest)
    entry_anchors: dict = field(default_factory=dict)   # (i, j) -> that entry's own anchors

    def _parts(self, kind: str, vdd_v: float, temperature_c: float, at=None) -> tuple[np.ndarray, np.ndarray]:
        """(the drive's part of each entry, the ramp's part in ns: zero for a delay); at:
        the (features, ramp_feature) of (vdd_v, temperature_c) when already computed."""
        x, r = at if at is not None else self._at(vdd_v, temperature_c)
        c = self.coef[kind]
        drive = np.exp(c[..., :BASE_TERMS] @ x)
        if kind not in RAMP_KINDS:
            return drive, np.zeros_like(drive)
        return drive, c[..., BASE_TERMS] * np.asarray(self.template.slews_ns, float)[:, None] * r

    def _at(self, vdd_v: float, temperature_c: float) -> tuple[np.ndarray, float]:
        return (features(self.currents, self.drive, vdd_v, temperature_c, self.t_mid_c),
                ramp_feature(self.currents, self.drive, vdd_v, temperature_c))

    def predict(self, vdd_v: float, temperature_c: float) -> ArcTable:
        at = self._at(vdd_v, temperature_c)
        vals = {k: sum(self._parts(k, vdd_v, temperature_c, at)) for k in ArcTable.KINDS}
        t = self.template
        return ArcTable(t.cell, t.related_pin, t.pin, t.timing_type, t.timing_sense, t.slews_ns,
                        t.loads_pf, **vals, when=t.when, sdf_cond=t.sdf_cond)

    def at(self, kind: str, vdd_v: float, temperature_c: float, slew_ns: float, load_pf: float) -> float:
        """The calculator's own number at any slew and load: bilinear in the table,
        as a table-lookup delay calculator reads it."""
        return bilinear(self.template.slews_ns, self.template.loads_pf,
                        self.predict(vdd_v, temperature_c).table(kind), slew_ns, load_pf)

    def log_terms(self, kind: str, vdd_v: float, temperature_c: float) -> dict[str, np.ndarray]:
        """ln of the table split into its terms (they add up to ln d): the drive form's six,
        and the ramp's ln(1 + ramp / drive) (0 for a delay)."""
        x = features(self.currents, self.drive, vdd_v, temperature_c, self.t_mid_c)
        c = self.coef[kind]
        out = {name: c[..., k] * x[k] for k, name in enumerate(TERMS[:BASE_TERMS])}
        drive, ramp = self._parts(kind, vdd_v, temperature_c)
        out["ramp"] = np.log1p(ramp / drive)
        return out

    def ramp_share(self, kind: str, vdd_v: float, temperature_c: float) -> np.ndarray:
        """The share of each entry that the ramp term carries, ramp / (drive + ramp): the
        part of a transition the fit gives to the input ramp (0 for a delay, which has no
        ramp term: its slew dependence is in its table, tables.slew_share)."""
        drive, ramp = self._parts(kind, vdd_v, temperature_c)
        return ramp / (drive + ramp)

    def temperature_terms(self, kind: str, vdd_v: float, temperature_c: float, step_k: float = 0.5
                          ) -> dict[str, np.ndarray]:
        """d ln(delay)/dT (1/K) of each table entry, split into the threshold term (through
        dVT/dT, the ramp term's among it), the mobility term (through d ln mu/dT) and the
        remainder (saturation velocity, mobility degradation, swing, DIBL, and what the
        measured currents hold beyond the drive model); the three add up to the total."""
        c = self.coef[kind]
        total = np.zeros(c.shape[:2])
        thr = np.zeros(c.shape[:2])
        mob = np.zeros(c.shape[:2])
        dvts = []
        for k, size in ((1, self.drive.n), (2, self.drive.p)):
            ln_i = [np.log(float(self.currents.ieff(size, vdd_v, temperature_c + s * step_k))) for s in (-1, 1)]
            dln_i = (ln_i[1] - ln_i[0]) / (2 * step_k)
            d_thr, d_mob = drive_sensitivities(self.currents, size, vdd_v, temperature_c, step_k)
            total += -c[..., k] * dln_i          # the feature is ln(V / Ieff)
            thr += -c[..., k] * d_thr
            mob += -c[..., k] * d_mob
            vt = [self.currents.threshold(size, temperature_c + s * step_k) for s in (-1, 1)]
            dvt = (vt[1] - vt[0]) / (2 * step_k)
            dvts.append(dvt)
            total += c[..., k + 2] * dvt / vdd_v
            thr += c[..., k + 2] * dvt / vdd_v
        total += c[..., 5] * vdd_v * 2.0 * (temperature_c - self.t_mid_c) / CURVATURE_SCALE_K ** 2
        if kind in RAMP_KINDS:
            # d ln(drive + ramp)/dT: the drive's share of its own slope, plus the ramp's slope
            # (through VT_n + VT_p only) over the whole
            drive, ramp = self._parts(kind, vdd_v, temperature_c)
            w = drive / (drive + ramp)
            d_ramp = (c[..., BASE_TERMS] * np.asarray(self.template.slews_ns, float)[:, None]
                      * ramp_feature_dvt(self.currents, self.drive, vdd_v, temperature_c) * sum(dvts)) / (drive + ramp)
            total, thr, mob = w * total + d_ramp, w * thr + d_ramp, w * mob
        return {"threshold": thr, "mobility": mob, "remainder": total - thr - mob, "total": total}


def drive_sensitivities(currents: CellCurrents, size: TransistorSize, vdd_v: float, temperature_c: float,
                        step_k: float = 0.5) -> tuple[float, float]:
    """The parts of d ln Ieff/dT (1/K) that the drive model carries through VT(T) and
    through mu(T): (d ln Ieff/d VT) dVT/dT and (d ln Ieff/d ln mu) d ln mu/dT, at the
    transistor's own geometry."""
    from dataclasses import replace

    from ..devices import physics
    m = currents.model(size)
    w, l = currents.model_width(size), size.l_um
    lo, p, hi = (m.params(temperature_c + s, w, l) for s in (-step_k, 0.0, step_k))
    dvt = (hi.vt_v - lo.vt_v) / (2 * step_k)
    dlnmu = (np.log(hi.mu_cm2) - np.log(lo.mu_cm2)) / (2 * step_k)

    def ln_i(q):
        return float(np.log(physics.drive_ieff(vdd_v, w, l, m.cox_f_per_cm2, q)))

    h = 1e-4
    s_vt = (ln_i(replace(p, vt_v=p.vt_v + h)) - ln_i(replace(p, vt_v=p.vt_v - h))) / (2 * h)
    s_mu = (ln_i(replace(p, mu_cm2=p.mu_cm2 * np.exp(h))) - ln_i(replace(p, mu_cm2=p.mu_cm2 * np.exp(-h)))) / (2 * h)
    return s_vt * dvt, s_mu * dlnmu


def entry_points(anchors: dict[Point, ArcTable], i: int, j: int) -> list[Point]:
    """The anchors of entry (i, j): the points whose tables hold it (every kind finite);
    a point where the entry was not run holds NaN there."""
    return [p for p in anchors if all(np.isfinite(anchors[p].table(k)[i, j]) for k in ArcTable.KINDS)]


def fit(anchors: dict[Point, ArcTable], currents: CellCurrents, drive: Drive, max_residual_rel,
        max_anchors: int) -> ArcCalculator:
    """anchors: point -> the direct tables there, NaN at an entry not run at that point
    (each entry has its own anchors). max_residual_rel: one bound for every kind, or a
    callable kind -> bound. Each entry needs one anchor more than its kind's terms, at most
    max_anchors, over three temperatures at least."""
    bound = max_residual_rel if callable(max_residual_rel) else (lambda kind: max_residual_rel)
    pts = list(anchors)
    if not pts:
        raise CalculatorError("the calculator has no anchors")
    temps = sorted({p.temperature_c for p in pts})
    t_mid = 0.5 * (temps[0] + temps[-1])
    template = anchors[pts[0]]
    n, m = template.cell_rise.shape
    per_entry = {}
    for i in range(n):
        for j in range(m):
            own = entry_points(anchors, i, j)
            if len(own) < len(TERMS) + 1:
                raise CalculatorError(f"entry ({i}, {j}): the calculator needs at least {len(TERMS) + 1} anchors "
                                      f"per entry, got {len(own)}")
            if len(own) > max_anchors:
                raise CalculatorError(f"entry ({i}, {j}): {len(own)} anchors: at most {max_anchors} (VDD, T) "
                                      "anchors per entry")
            n_t = len({p.temperature_c for p in own})
            if n_t < 3:
                raise CalculatorError(f"entry ({i}, {j}): the calculator's anchors span {n_t} temperatures: it "
                                      "needs three at least")
            per_entry[(i, j)] = tuple(own)
    coef, worst = {}, 0.0
    for kind in ArcTable.KINDS:
        c = np.zeros((n, m, len(TERMS)))
        ramp = kind in RAMP_KINDS
        lower = LOWER_BOUNDS[:BASE_TERMS]
        for (i, j), own in per_entry.items():
            a = np.array([features(currents, drive, p.vdd_v, p.temperature_c, t_mid) for p in own])
            y = np.array([anchors[p].table(kind)[i, j] for p in own])
            if np.any(y <= 0):
                raise CalculatorError(f"{template.cell} {kind}[{i},{j}]: a non-positive anchor value")
            if ramp:
                r_ns = np.array([template.slews_ns[i] * ramp_feature(currents, drive, p.vdd_v, p.temperature_c)
                                 for p in own])
                x, k = fit_ramp(a, r_ns, y, lower)
                fitted = np.exp(a @ x) + k * r_ns
            else:
                r = lsq_linear(a, np.log(y), bounds=(lower, np.inf), method="bvls")
                if not r.success:
                    raise CalculatorError(f"calculator fit of {template.cell} {kind}[{i},{j}] failed: {r.message}")
                x, k, fitted = r.x, 0.0, np.exp(a @ r.x)
            res = float(np.max(np.abs(fitted / y - 1.0)))
            if res > bound(kind):
                raise AnchorFitError(
                    f"{template.cell} {template.related_pin}->{template.pin} {kind}[{i},{j}]: with non-negative "
                    f"drive weights{' and ramp constant' if ramp else ''} the fit misses an anchor by "
                    f"{100 * res:.1f} % (limit {100 * bound(kind):g} %): refused", res, bound(kind))
            c[i, j, :BASE_TERMS] = x
            c[i, j, BASE_TERMS] = k
            worst = max(worst, res)
        coef[kind] = c
    every = tuple(sorted({p for own in per_entry.values() for p in own},
                         key=lambda p: (p.vdd_v, p.temperature_c)))
    return ArcCalculator(template, currents, drive, coef, every, worst, t_mid, entry_anchors=per_entry)


def bilinear(xs, ys, table, x, y) -> float:
    """Bilinear interpolation on a 2-D table (table[i, j] at xs[i], ys[j]), read as OpenSTA
    reads a Liberty table (OpenSTA, liberty/TableModel.cc: Table2::findValue with
    TableAxis::findAxisIndex).

    Beyond the table it extrapolates, as OpenSTA does, never clamps: a value below the
    first index (or above the last) takes the first (or the last) interval of that axis and
    goes on along the straight line through its two ends, i.e. its weight falls below 0 (or
    rises above 1). Each axis needs two points at least, in ascending order."""
    xs, ys, table = np.asarray(xs, float), np.asarray(ys, float), np.asarray(table, float)
    if len(xs) < 2 or len(ys) < 2 or table.shape != (len(xs), len(ys)):
        raise ValueError(f"bilinear: a {table.shape} table on {len(xs)} x {len(ys)} indices "
                         f"(each axis needs two points at least)")
    if np.any(np.diff(xs) <= 0) or np.any(np.diff(ys) <= 0):
        raise ValueError(f"bilinear: the indices {xs.tolist()}, {ys.tolist()} are not ascending")
    # the interval holding x, or the edge interval when x lies beyond the table (extrapolation)
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    j = int(np.clip(np.searchsorted(ys, y) - 1, 0, len(ys) - 2))
    fx = (x - xs[i]) / (xs[i + 1] - xs[i])
    fy = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - fx) * (1 - fy) * table[i, j] + fx * (1 - fy) * table[i + 1, j]
                 + (1 - fx) * fy * table[i, j + 1] + fx * fy * table[i + 1, j + 1])


# ----------------------------------------------------------------- saved models

SAVED_KIND = "zavsat calculator 1"


def save(path: Path, calc: ArcCalculator, *, kit=None, cfg=None) -> Path:
    """Everything predict needs, so that it runs no ngspice: coefficients, the output
    stage's Ieff tables and the device models; with the provenance it was built from (the
    commit, and given kit and cfg the kit, the cell's netlist and the configuration's
    sha256) and a checksum of the whole (saved.write): load refuses a file edited since."""
    from .. import devices, saved
    t = calc.template
    tabs = {}
    for name, size in (("n", calc.drive.n), ("p", calc.drive.p)):
        tab = calc.currents.tables[size]
        tabs[name] = {"size": size.__dict__, "vdd_v": tab.vdd_v.tolist(),
                      "ieff_a": {f"{k:g}": v.tolist() for k, v in tab.ieff_a.items()}}
    d = {"template": {"cell": t.cell, "related_pin": t.related_pin, "pin": t.pin, "timing_type": t.timing_type,
                      "timing_sense": t.timing_sense, "slews_ns": list(t.slews_ns), "loads_pf": list(t.loads_pf),
                      "when": t.when, "sdf_cond": t.sdf_cond},
         "drive": tabs, "models": {k: devices._model_dict(m) for k, m in calc.currents.models.items()},
         "coef": {k: v.tolist() for k, v in calc.coef.items()},
         "anchors": [[p.vdd_v, p.temperature_c] for p in calc.anchors],
         "entry_anchors": [[i, j, [[p.vdd_v, p.temperature_c] for p in own]]
                           for (i, j), own in sorted(calc.entry_anchors.items())],
         "anchor_residual_rel": calc.anchor_residual_rel, "t_mid_c": calc.t_mid_c,
         "netlist_sha256": calc.netlist_sha256}
    prov = saved.provenance(kit=kit, cfg=cfg, cells=(t.cell,) if kit is not None else (),
                            cell=t.cell, arc=f"{t.related_pin}->{t.pin}", netlist_sha256=calc.netlist_sha256)
    return saved.write(Path(path), SAVED_KIND, d, prov)


def load(path: Path) -> ArcCalculator:
    """The calculator saved at path. A file that cannot be read, is not JSON, has no
    checksum or does not match it (edited or damaged since it was written), or does not
    hold a whole calculator, is a CalculatorError naming the file."""
    from .. import devices, saved
    from ..devices.currents import IeffTable
    try:
        d = saved.read(path, SAVED_KIND, "saved calculator", "remove it to have it rebuilt, or give another "
                       "--model-dir")
    except saved.SavedModelError as exc:
        raise CalculatorError(str(exc)) from None
    try:
        sizes, tables = {}, {}
        for name, tab in d["drive"].items():
            z = TransistorSize(**tab["size"])
            sizes[name] = z
            tables[z] = IeffTable(z, np.array(tab["vdd_v"]), {float(k): np.array(v) for k, v in tab["ieff_a"].items()})
        models = {k: devices._model_from(m) for k, m in d["models"].items()}
        t = d["template"]
        n, m = len(t["slews_ns"]), len(t["loads_pf"])
        template = ArcTable(t["cell"], t["related_pin"], t["pin"], t["timing_type"], t["timing_sense"],
                            tuple(t["slews_ns"]), tuple(t["loads_pf"]), *(np.zeros((n, m)) for _ in range(4)),
                            t.get("when", ""), t.get("sdf_cond", ""))
        coef = {k: np.array(v, float) for k, v in d["coef"].items()}
        if set(coef) != set(ArcTable.KINDS) or any(c.shape != (n, m, len(TERMS)) for c in coef.values()):
            raise ValueError(f"its constants are not {n} x {m} x {len(TERMS)} for each of {', '.join(ArcTable.KINDS)}")
        return ArcCalculator(template, CellCurrents(tables, models), Drive(sizes["n"], sizes["p"]), coef,
                             tuple(Point(*p) for p in d["anchors"]), float(d["anchor_residual_rel"]),
                             float(d["t_mid_c"]), str(d.get("netlist_sha256", "")),
                             {(int(i), int(j)): tuple(Point(*p) for p in own) for i, j, own in d["entry_anchors"]})
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as exc:
        raise CalculatorError(f"saved calculator {path} is damaged or unreadable: {exc}") from None
