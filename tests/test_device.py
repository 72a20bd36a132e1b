"""The course documents' worked values, at the spec's limits (no simulator)."""
import math

import numpy as np
import pytest

from zavsat.devices import physics as device
from zavsat.gates import within_abs, within_rel

pytestmark = pytest.mark.unit


# The worked values through the drive model the product uses (physics.drive_current):
# mu = 300 cm2/Vs, vsat = 1e7 cm/s, Cox = 2.3e-6 F/cm2, W = 1 um, Vov = 0.5 V. theta = eta = 0,
# and VGS = 0.8 V over VT = 0.3 V, where the smooth overdrive is VGS - VT to within 4 uV.
WORKED = device.DriveParams(0.3, 300.0, 1e7, 0.0, 0.0, 1.0, 27.0)
WORKED_VGS_V, WORKED_VDS_V, WORKED_W_UM, WORKED_COX = 0.8, 1.0, 1.0, 2.3e-6


def _worked_current(l_um):
    return device.drive_current(WORKED_VGS_V, WORKED_VDS_V, WORKED_W_UM, l_um, WORKED_COX, WORKED)


def _square_law(vov_v, w_um, l_um, cox, mu):
    """The long-channel square law mu Cox W/(2L) Vov^2 (A), W and L in um."""
    return mu * cox * w_um / (2.0 * l_um) * vov_v ** 2


def test_the_worked_overdrive_is_half_a_volt():
    assert float(device.overdrive(WORKED_VGS_V, WORKED_VDS_V, WORKED)) == pytest.approx(0.5, abs=4e-6)


def test_idsat_50nm(cfg):
    lim = cfg.limits
    assert within_abs(_worked_current(0.05), lim.idsat_50nm_a, lim.idsat_50nm_tol_a)


def test_square_law_at_10um(cfg):
    v = _worked_current(10.0)
    s = _square_law(0.5, WORKED_W_UM, 10.0, WORKED_COX, WORKED.mu_cm2)
    assert within_rel(v, s, cfg.limits.square_law_10um_rel)
    # and at 50 nm the same model is far from the square law (40 % of it)
    assert _worked_current(0.05) / _square_law(0.5, WORKED_W_UM, 0.05, WORKED_COX, WORKED.mu_cm2) == \
        pytest.approx(0.40, abs=0.01)


def test_the_drive_current_below_threshold_falls_with_the_swing():
    """The smooth overdrive: 0.1 V below threshold the current is orders of magnitude below
    the worked value (the documents' model is zero there), never negative."""
    i = device.drive_current(0.2, 1.0, WORKED_W_UM, 0.05, WORKED_COX, WORKED)
    assert 0.0 < i < 1e-3 * _worked_current(0.05)


def _degraded_curve(step=0.02):
    vts, kk, vds = 0.45, 1e-3, 0.05
    vg = np.array([0.2 + step * i for i in range(60)])
    idl = np.where(vg > vts + vds / 2, kk * (vg - vts - vds / 2) * vds / (1 + 0.3 * (vg - vts)), 0.0)
    return vg, idl, vds


def test_vt_extract_on_degraded_curve(cfg):
    vg, idl, vds = _degraded_curve()
    assert within_abs(device.vt_extract(vg, idl, vds), cfg.limits.vt_extract_v, cfg.limits.vt_extract_tol_v)


def _exp_curve():
    vg = np.array([0.01 * i for i in range(40)])
    return vg, 1e-12 * 10 ** (vg / 0.08)


def test_swing_pure_exponential(cfg):
    vg, isub = _exp_curve()
    assert within_abs(device.swing(vg, isub), cfg.limits.swing_v_per_dec, cfg.limits.swing_tol_v_per_dec)


def test_gm_over_id(cfg):
    vg, isub = _exp_curve()
    g = device.gm_over_id(vg, isub)
    assert within_rel(g[5], math.log(10) / 0.08, cfg.limits.gm_over_id_rel)


def test_two_point_swing_on_exponential():
    vg, isub = _exp_curve()
    assert device.swing_two_point(vg, isub, 1e-11, 1e-10) == pytest.approx(0.08, rel=1e-9)


def test_cox_from_oxide():
    # 1.5 nm of SiO2: 2.3e-6 F/cm^2, the documents' value
    assert device.cox_f_per_cm2(1.5) == pytest.approx(2.3e-6, rel=0.01)
