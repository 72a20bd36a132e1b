"""Device extraction and the velocity-saturated current model: plain functions on
numpy arrays, unit-tested without a simulator (tests/test_device.py).

Units: the model functions take SI-in-cm units as the course documents do
(W, L in cm, Cox in F/cm^2, mu in cm^2/Vs, vsat in cm/s), and return amperes.
"""
from __future__ import annotations

import math
import warnings
from dataclasses import dataclass

import numpy as np

EPS0_F_PER_CM = 8.854187817e-14
K_SIO2 = 3.9
LN10 = math.log(10.0)
K_B_OVER_Q = 8.617333262e-5      # V/K
T0_K = 273.15


def thermal_voltage(temperature_c: float) -> float:
    return K_B_OVER_Q * (temperature_c + T0_K)


def slope_factor(ss_v_per_dec: float, temperature_c: float) -> float:
    """n from the subthreshold swing: S = n * phi_t * ln 10."""
    return ss_v_per_dec / (thermal_voltage(temperature_c) * LN10)


def cox_f_per_cm2(tox_nm: float) -> float:
    """Gate capacitance per area from the oxide thickness (kit spec A.x: 3.9*eps0/tox)."""
    return K_SIO2 * EPS0_F_PER_CM / (tox_nm * 1e-7)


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


# ----------------------------------------------------------------- the device model

@dataclass(frozen=True)
class DriveParams:
    """Parameters of the velocity-saturated drive model at one temperature.

    I = W Cox vsat Vov^2 / (Vov + Ec L),  Ec = 2 vsat / mu_eff,  mu_eff = mu / (1 + theta Vov),
    Vov = 2 n phi_t ln(1 + exp((VGS - VT + eta VDS) / (2 n phi_t)))

    The overdrive is the smooth (EKV-style) one, so that the same expression holds from
    weak inversion, where it falls with the measured swing n, to velocity saturation;
    well above threshold it is VGS - VT + eta VDS. eta is DIBL (V/V), theta the
    vertical-field mobility degradation (1/V); VT is the threshold at VDS = 0."""
    vt_v: float
    mu_cm2: float
    vsat_cm_s: float
    theta_per_v: float
    eta: float
    n: float
    temperature_c: float

    @property
    def ec_v_per_cm(self) -> float:
        return 2.0 * self.vsat_cm_s / self.mu_cm2


def overdrive(vgs, vds, p: DriveParams):
    x = np.asarray(vgs, float) - p.vt_v + p.eta * np.asarray(vds, float)
    a = 2.0 * p.n * thermal_voltage(p.temperature_c)
    return a * np.logaddexp(0.0, x / a)


CM_PER_UM = 1e-4


def drive_current(vgs, vds, w_um, l_um, cox, p: DriveParams):
    """|ID| (A) of the drive model at |VGS|, |VDS| (V), W and L in um, Cox in F/cm^2."""
    vov = overdrive(vgs, vds, p)
    mu_eff = p.mu_cm2 / (1.0 + p.theta_per_v * vov)
    ec = 2.0 * p.vsat_cm_s / mu_eff
    return w_um * CM_PER_UM * cox * p.vsat_cm_s * vov * vov / (vov + ec * l_um * CM_PER_UM)


def drive_ieff(vdd, w_um, l_um, cox, p: DriveParams):
    """(IH + IL)/2 of the drive model: IH at VGS = VDD, VDS = VDD/2; IL at VGS = VDD/2, VDS = VDD."""
    vdd = np.asarray(vdd, float)
    return 0.5 * (drive_current(vdd, vdd / 2, w_um, l_um, cox, p) + drive_current(vdd / 2, vdd, w_um, l_um, cox, p))


def _least_squares(resid, params, max_nfev: int, what: str):
    """lmfit's least squares, its count-limited evaluations checked. lmfit warns where a
    covariance is singular; the standard errors are then nan, which the callers keep."""
    import lmfit
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        r = lmfit.minimize(resid, params, method="least_squares", max_nfev=max_nfev)
    if not r.success:
        raise RuntimeError(f"{what} did not converge: {r.message}")
    return r


@dataclass(frozen=True)
class DriveFit:
    params: DriveParams
    rms_rel: float          # of IH and IL, each relative to Ieff at its supply
    worst_ieff_rel: float   # worst |model Ieff / measured Ieff - 1| over the supplies
    stderr: dict            # lmfit's standard errors of the free parameters (nan when unknown)


def fit_drive(vdd, ih, il, w_um, l_um, cox, n, temperature_c, vt_guess, mu_guess=200.0) -> DriveFit:
    """Fit VT, mu, theta, vsat and eta of the drive model with lmfit to Na et al.'s IH and
    IL at every supply; n is the measured swing's. Each residual is relative to Ieff at its
    supply, so the fit serves the effective current, where a cell's drive is."""
    import lmfit

    vdd, ih, il = (np.asarray(x, float) for x in (vdd, ih, il))
    if vdd.size < 3:
        raise ValueError("fit_drive needs IH and IL at three supplies or more")
    ie = 0.5 * (ih + il)

    def params_of(pv):   # mu in 100 cm2/Vs and vsat in 1e7 cm/s inside the fit
        return DriveParams(pv["vt"].value, 100.0 * pv["mu"].value, 1e7 * pv["vsat"].value, pv["theta"].value,
                           pv["eta"].value, n, temperature_c)

    def resid(pv):
        p = params_of(pv)
        return np.concatenate([(drive_current(vdd, vdd / 2, w_um, l_um, cox, p) - ih) / ie,
                               (drive_current(vdd / 2, vdd, w_um, l_um, cox, p) - il) / ie])

    pv = lmfit.Parameters()
    pv.add("vt", value=vt_guess - 0.03, min=vt_guess - 0.3, max=vt_guess + 0.2)
    pv.add("mu", value=mu_guess / 100.0, min=0.05, max=30.0)
    pv.add("vsat", value=0.8, min=VSAT_BOUNDS_CM_S[0] / 1e7, max=VSAT_BOUNDS_CM_S[1] / 1e7)
    pv.add("theta", value=0.3, min=0.0, max=5.0)
    pv.add("eta", value=0.05, min=0.0, max=0.3)
    r = _least_squares(resid, pv, 5000, "fit_drive")
    p = params_of(r.params)
    res = resid(r.params)
    worst = float(np.max(np.abs(drive_ieff(vdd, w_um, l_um, cox, p) / ie - 1.0)))
    unit = {"mu": 100.0, "vsat": 1e7}
    err = {k: (float(v.stderr) * unit.get(k, 1.0) if v.stderr is not None else float("nan"))
           for k, v in r.params.items()}
    return DriveFit(p, float(np.sqrt(np.mean(res ** 2))), worst, err)


# ----------------------------------------------------------------- continuous in temperature

T_REF_C = 27.0
# Saturation velocity is held to a physical range: where the channel is long, the fit
# cannot tell it from the mobility (Ec L >> Vov) and would wander.
VSAT_BOUNDS_CM_S = (2e6, 3e7)
JOINT = ("vt_v", "dvt_dt_v_per_k", "mu_cm2", "mu_exp", "vsat_cm_s", "dvsat_dt_cm_s_per_k",
         "theta_per_v", "dtheta_dt_per_v_k", "eta", "deta_dt_per_k")


SCALE = {"vt_v": 1.0, "dvt_dt_v_per_k": 1e-3, "mu_cm2": 100.0, "mu_exp": 1.0, "vsat_cm_s": 1e7,
         "dvsat_dt_cm_s_per_k": 1e4, "theta_per_v": 1.0, "dtheta_dt_per_v_k": 1e-3, "eta": 0.1,
         "deta_dt_per_k": 1e-4}


@dataclass(frozen=True)
class DriveTemperatureModel:
    """The drive model's parameters as functions of temperature: VT, vsat, theta, eta
    linear in T, mu as a power of T (kelvin), n linear in T (from the measured swing)."""
    coef: dict          # JOINT name -> value
    n_ref: float
    dn_dt_per_k: float
    t_ref_c: float = T_REF_C

    def params(self, temperature_c: float) -> DriveParams:
        c, dt = self.coef, temperature_c - self.t_ref_c
        mu = c["mu_cm2"] * ((temperature_c + T0_K) / (self.t_ref_c + T0_K)) ** (-c["mu_exp"])
        return DriveParams(c["vt_v"] + c["dvt_dt_v_per_k"] * dt, mu,
                           max(c["vsat_cm_s"] + c["dvsat_dt_cm_s_per_k"] * dt, 1e3),
                           max(c["theta_per_v"] + c["dtheta_dt_per_v_k"] * dt, 0.0),
                           max(c["eta"] + c["deta_dt_per_k"] * dt, 0.0),
                           self.n_ref + self.dn_dt_per_k * dt, temperature_c)


@dataclass(frozen=True)
class JointFit:
    model: DriveTemperatureModel
    stderr: dict
    rms_rel: float
    worst_ieff_rel: float


def fit_drive_joint(data, w_um, l_um, cox, n_ref, dn_dt_per_k, init: dict) -> JointFit:
    """Fit the drive model over every temperature at once with lmfit.

    data: [(temperature_c, vdd array, IH array, IL array)]; each residual is relative to
    Ieff at its supply and temperature. init: starting JOINT values."""
    import lmfit

    data = [(t, *(np.asarray(x, float) for x in rest)) for t, *rest in data]
    if len({t for t, *_ in data}) < 3:
        raise ValueError("fit_drive_joint needs three temperatures or more")

    # lmfit works on scaled values (each near 1): SCALE[name] * scaled = physical
    def model_of(pv):
        return DriveTemperatureModel({k: pv[k].value * SCALE[k] for k in JOINT}, n_ref, dn_dt_per_k)

    def resid(pv):
        m = model_of(pv)
        out = []
        for t, v, ih, il in data:
            p = m.params(t)
            ie = 0.5 * (ih + il)
            out += [(drive_current(v, v / 2, w_um, l_um, cox, p) - ih) / ie,
                    (drive_current(v / 2, v, w_um, l_um, cox, p) - il) / ie]
        return np.concatenate(out)

    pv = lmfit.Parameters()
    bounds = {"vt_v": (init["vt_v"] - 0.3, init["vt_v"] + 0.3), "dvt_dt_v_per_k": (-5e-3, 5e-3),
              "mu_cm2": (5.0, 3000.0), "mu_exp": (-1.0, 4.0), "vsat_cm_s": VSAT_BOUNDS_CM_S,
              "dvsat_dt_cm_s_per_k": (-2e5, 2e5), "theta_per_v": (0.0, 5.0), "dtheta_dt_per_v_k": (-0.02, 0.02),
              "eta": (0.0, 0.3), "deta_dt_per_k": (-2e-3, 2e-3)}
    for k in JOINT:
        lo, hi = bounds[k]
        s = SCALE[k]
        pv.add(k, value=float(np.clip(init[k], lo, hi)) / s, min=lo / s, max=hi / s)
    r = _least_squares(resid, pv, 20000, "fit_drive_joint")
    m = model_of(r.params)
    res = resid(r.params)
    worst = max(float(np.max(np.abs(drive_ieff(v, w_um, l_um, cox, m.params(t)) / (0.5 * (ih + il)) - 1.0)))
                for t, v, ih, il in data)
    err = {k: (float(r.params[k].stderr) * SCALE[k] if r.params[k].stderr is not None else float("nan"))
           for k in JOINT}
    return JointFit(m, err, float(np.sqrt(np.mean(res ** 2))), worst)
