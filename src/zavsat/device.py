"""Device extraction and the velocity-saturated current model: plain functions on
numpy arrays, unit-tested without a simulator (tests/test_device.py).

Units: the model functions take SI-in-cm units as the course documents do
(W, L in cm, Cox in F/cm^2, mu in cm^2/Vs, vsat in cm/s), and return amperes.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

EPS0_F_PER_CM = 8.854187817e-14
K_SIO2 = 3.9
LN10 = math.log(10.0)


def cox_f_per_cm2(tox_nm: float) -> float:
    """Gate capacitance per area from the oxide thickness (kit spec A.x: 3.9*eps0/tox)."""
    return K_SIO2 * EPS0_F_PER_CM / (tox_nm * 1e-7)


def idsat_vsat(vov, w_cm, l_cm, cox, mu, vsat):
    """I = W*Cox*vsat*Vov^2/(Vov + Ec*L), Ec = 2*vsat/mu; zero for Vov <= 0."""
    vov = np.asarray(vov, dtype=float)
    ec = 2.0 * vsat / mu
    pos = np.clip(vov, 0.0, None)
    out = w_cm * cox * vsat * pos * pos / (pos + ec * l_cm)
    return np.where(vov > 0, out, 0.0) if out.ndim else (float(out) if vov > 0 else 0.0)


def idsat_square(vov, w_cm, l_cm, cox, mu):
    """Long-channel square law mu*Cox*W/(2L)*Vov^2."""
    vov = np.clip(np.asarray(vov, dtype=float), 0.0, None)
    return mu * cox * w_cm / (2.0 * l_cm) * vov * vov


def central_gm(vgs, ids):
    """gm at the interior points by central differences."""
    vgs, ids = np.asarray(vgs, float), np.asarray(ids, float)
    return (ids[2:] - ids[:-2]) / (vgs[2:] - vgs[:-2])


def vt_extract(vgs, ids, vds):
    """Threshold at maximum gm: tangent there to zero current, minus VDS/2."""
    vgs, ids = np.asarray(vgs, float), np.asarray(ids, float)
    if vgs.size < 3 or vgs.size != ids.size:
        raise ValueError("vt_extract needs matching vgs and ids of at least three points")
    gm = central_gm(vgs, ids)
    k = int(np.argmax(gm)) + 1
    g = gm[k - 1]
    if not g > 0:
        raise ValueError("vt_extract: the transfer curve never rises")
    return float(vgs[k] - ids[k] / g - vds / 2.0)


def swing(vgs, ids):
    """The smallest dVGS/dlog10(ID) between neighbouring points where the current is
    positive and rising (V/decade)."""
    vgs, ids = np.asarray(vgs, float), np.asarray(ids, float)
    ok = (ids[:-1] > 0) & (ids[1:] > ids[:-1])
    if not ok.any():
        raise ValueError("swing: no positive, rising pair of points")
    dv = vgs[1:] - vgs[:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        dl = np.log10(np.where(ok, ids[1:], 1.0)) - np.log10(np.where(ok, ids[:-1], 1.0))
        s = np.where(ok, dv / dl, np.inf)
    return float(np.min(s))


def gm_over_id(vgs, ids):
    """gm/ID at the interior points (1/V), by central differences."""
    ids = np.asarray(ids, float)
    return central_gm(vgs, ids) / ids[1:-1]


def vgs_at_current(vgs, ids, target):
    """Gate voltage where a rising |ID| first reaches target (log interpolation)."""
    vgs, ids = np.asarray(vgs, float), np.asarray(ids, float)
    idx = np.nonzero((ids[:-1] < target) & (ids[1:] >= target))[0]
    if idx.size == 0:
        raise ValueError(f"current never crosses {target:g} A")
    k = idx[0]
    l0, l1, lt = np.log(ids[k]), np.log(ids[k + 1]), np.log(target)
    return float(vgs[k] + (vgs[k + 1] - vgs[k]) * (lt - l0) / (l1 - l0))


def swing_two_point(vgs, ids, i1, i2):
    """Subthreshold slope from two currents (kit spec A.e): dVGS per decade."""
    return (vgs_at_current(vgs, ids, i2) - vgs_at_current(vgs, ids, i1)) / math.log10(i2 / i1)


@dataclass(frozen=True)
class VsatFit:
    vt_v: float         # threshold of the saturation fit (includes the DIBL shift)
    mu_cm2: float       # low-field mobility, cm^2/Vs
    vsat_cm_s: float    # saturation velocity, cm/s
    rms_rel: float      # fit residual, relative rms

    def ec_v_per_cm(self) -> float:
        return 2.0 * self.vsat_cm_s / self.mu_cm2


def fit_vsat(vgs, ids, w_um, l_um, cox, vt_guess, vov_min=0.1) -> VsatFit:
    """Fit I = W*Cox*vsat*Vov^2/(Vov + Ec*L) to a saturation transfer curve with lmfit.

    The threshold is fitted too (it differs from the linear-region VT by DIBL)."""
    import lmfit

    vgs, ids = np.asarray(vgs, float), np.asarray(ids, float)
    w_cm, l_cm = w_um * 1e-4, l_um * 1e-4
    sel = vgs >= vt_guess + vov_min
    if sel.sum() < 5:
        raise ValueError("fit_vsat: fewer than five points above threshold")
    x, y = vgs[sel], ids[sel]

    def resid(p):
        m = idsat_vsat(x - p["vt"].value, w_cm, l_cm, cox, p["mu"].value, p["vsat"].value)
        return (m - y) / y

    p = lmfit.Parameters()
    p.add("vt", value=vt_guess, min=vt_guess - 0.4, max=vt_guess + 0.2)
    p.add("mu", value=300.0, min=5.0, max=3000.0)
    p.add("vsat", value=8e6, min=1e5, max=1e8)
    r = lmfit.minimize(resid, p, method="least_squares", max_nfev=2000)
    if not r.success:
        raise RuntimeError(f"fit_vsat did not converge: {r.message}")
    res = resid(r.params)
    return VsatFit(float(r.params["vt"].value), float(r.params["mu"].value),
                   float(r.params["vsat"].value), float(np.sqrt(np.mean(res ** 2))))


def ieff(vdd, vt, w_cm, l_cm, cox, mu, vsat):
    """Effective drive current (IH + IL)/2 (Na et al.), with IH at VGS = VDD and
    IL at VGS = VDD/2, both from the velocity-saturated model."""
    ih = idsat_vsat(vdd - vt, w_cm, l_cm, cox, mu, vsat)
    il = idsat_vsat(vdd / 2.0 - vt, w_cm, l_cm, cox, mu, vsat)
    return 0.5 * (ih + il)
