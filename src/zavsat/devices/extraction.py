"""Extraction per (device, W, L, T) from one session's sweeps: VT at maximum gm, the
steepest swing and gm/ID by central differences, IDSAT, IOFF and DIBL at the kit
spec's biases, Ieff = (IH + IL)/2 at each supply, and the drive model's fit."""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field

import numpy as np

from . import physics
from .sweep import DeviceKey, Sweep

# kit spec A.e and A.d1: the currents (A per square, x W/L) of the two-point swing and DIBL
SPEC_SWING_J = {"n": (0.5e-9, 5e-9), "p": (0.1e-9, 1e-9)}
SPEC_DIBL_J = {"n": 0.5e-9, "p": 0.1e-9}
MU_GUESS = {"n": 200.0, "p": 70.0}


@dataclass(frozen=True)
class DevicePoint:
    """One transistor at one temperature: magnitudes in SI-ish units named by suffix."""
    device: str
    polarity: str
    w_um: float
    l_um: float
    temperature_c: float
    cox_f_per_cm2: float
    vt_v: float                  # max-gm threshold at |VDS| = vt_vds
    ss_v_per_dec: float          # steepest swing at |VDS| = vt_vds, below VT
    ss_spec_v_per_dec: float     # two-point swing at the spec's currents, |VDS| = 0.1 V (A.e)
    gm_over_id_max_per_v: float  # maximum of gm/ID at |VDS| = vt_vds
    idsat_a_per_um: float        # |ID| at |VGS| = |VDS| = 1.2 V (A.b1)
    ioff_log10_a_per_um: float   # log10 |ID| at VGS = 0, |VDS| = 1.2 V (A.c1)
    dibl_v_per_v: float          # A.d1 between |VDS| = 0.1 and 1.2 V
    supplies_v: tuple[float, ...]
    ieff_a_per_um: tuple[float, ...]   # (IH + IL)/2 at each supply, measured
    ih_a_per_um: tuple[float, ...]
    il_a_per_um: tuple[float, ...]
    fit_vt_v: float              # drive model: threshold at VDS = 0
    fit_mu_cm2: float
    fit_vsat_cm_s: float
    fit_theta_per_v: float
    fit_eta: float
    fit_n: float
    fit_rms_rel: float
    fit_worst_ieff_rel: float
    fit_stderr: dict = field(default_factory=dict)

    @property
    def key(self) -> DeviceKey:
        return DeviceKey(self.device, self.polarity, self.w_um, self.l_um, self.temperature_c)

    @property
    def fit_ec_v_per_um(self) -> float:
        return 2.0 * self.fit_vsat_cm_s / self.fit_mu_cm2 * 1e-4

    @property
    def drive(self) -> physics.DriveParams:
        return physics.DriveParams(self.fit_vt_v, self.fit_mu_cm2, self.fit_vsat_cm_s, self.fit_theta_per_v,
                                   self.fit_eta, self.fit_n, self.temperature_c)

    def ieff_at(self, vdd_v: float) -> float:
        for v, i in zip(self.supplies_v, self.ieff_a_per_um):
            if abs(v - vdd_v) < 1e-9:
                return i
        raise KeyError(f"{self.key.label}: no Ieff at {vdd_v} V")

    def to_dict(self) -> dict:
        return asdict(self)


def extract_point(sw: Sweep, *, vt_vds_v: float, vds_ss_v: float, vds_sat_v: float,
                  supplies_v: tuple[float, ...], cox: float) -> DevicePoint:
    k = sw.key
    w, l = k.w_um, k.l_um
    where = f"{k.label} (folder {sw.folder})"
    vg = sw.vgs_v
    i_lin, i_ss, i_sat = sw.idvg(vt_vds_v), sw.idvg(vds_ss_v), sw.idvg(vds_sat_v)
    try:
        vt = physics.vt_extract(vg, i_lin, vt_vds_v)
        sub = vg < vt
        ss = physics.swing(vg[sub], i_lin[sub])
        gmid = physics.gm_over_id(vg, i_lin)
    except ValueError as exc:
        raise ValueError(f"{where}: {exc}") from None
    # the spec's two-point swing and DIBL are taken at fixed currents, which the off-current
    # of a hot, narrow device can exceed: then they are not defined there (nan)
    j1, j2 = SPEC_SWING_J[k.polarity]
    ss_spec = _or_nan(lambda: physics.swing_two_point(vg, i_ss, j1 * w / l, j2 * w / l))
    jd = SPEC_DIBL_J[k.polarity] * w / l
    dibl = _or_nan(lambda: (physics.vgs_at_current(vg, i_ss, jd) - physics.vgs_at_current(vg, i_sat, jd))
                   / (vds_sat_v - vds_ss_v))
    k_sat = int(np.argmin(np.abs(vg - vds_sat_v)))
    if abs(vg[k_sat] - vds_sat_v) > 1e-6:
        raise ValueError(f"{where}: |VGS| = {vds_sat_v} V is not on the sweep")
    ih, il = zip(*(sw.at_supply(v) for v in supplies_v))
    ih, il = np.array(ih), np.array(il)
    n = physics.slope_factor(ss, k.temperature_c)
    try:
        fit = physics.fit_drive(np.array(supplies_v), ih, il, w, l, cox, n, k.temperature_c, vt,
                                MU_GUESS[k.polarity])
    except (ValueError, RuntimeError) as exc:
        raise ValueError(f"{where}: {exc}") from None
    p = fit.params
    return DevicePoint(
        k.device, k.polarity, w, l, k.temperature_c, cox, vt, ss, ss_spec, float(np.max(gmid)),
        float(i_sat[k_sat] / w), float(math.log10(i_sat[0] / w)), float(dibl), tuple(supplies_v),
        tuple(float(x) for x in 0.5 * (ih + il) / w), tuple(float(x) for x in ih / w),
        tuple(float(x) for x in il / w), p.vt_v, p.mu_cm2, p.vsat_cm_s, p.theta_per_v, p.eta, p.n,
        fit.rms_rel, fit.worst_ieff_rel, fit.stderr)


def _or_nan(f) -> float:
    try:
        return float(f())
    except ValueError:
        return float("nan")
