"""The course documents' worked values, at the spec's limits (no simulator)."""
import math

import numpy as np
import pytest

from zavsat.devices import physics as device
from zavsat.gates import within_abs, within_rel

pytestmark = pytest.mark.unit


def test_idsat_50nm(cfg):
    lim = cfg.limits
    i = device.idsat_vsat(0.5, 1e-4, 50e-7, 2.3e-6, 300, 1e7)
    assert within_abs(i, lim.idsat_50nm_a, lim.idsat_50nm_tol_a)


def test_square_law_at_10um(cfg):
    v = device.idsat_vsat(0.5, 1e-4, 10e-4, 2.3e-6, 300, 1e7)
    s = device.idsat_square(0.5, 1e-4, 10e-4, 2.3e-6, 300)
    assert within_rel(v, s, cfg.limits.square_law_10um_rel)
    # and at 50 nm the same model is far from the square law (40 % of it)
    assert device.idsat_vsat(0.5, 1e-4, 50e-7, 2.3e-6, 300, 1e7) / \
        device.idsat_square(0.5, 1e-4, 50e-7, 2.3e-6, 300) == pytest.approx(0.40, abs=0.01)


def test_idsat_below_threshold_is_zero():
    assert device.idsat_vsat(-0.1, 1e-4, 50e-7, 2.3e-6, 300, 1e7) == 0.0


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


def test_fit_vsat_recovers_parameters():
    cox = device.cox_f_per_cm2(2.5)
    vg = np.arange(0, 1.21, 0.01)
    i = device.idsat_vsat(vg - 0.42, 10e-4, 0.13e-4, cox, 250.0, 7e6)
    f = device.fit_vsat(vg, i, 10.0, 0.13, cox, vt_guess=0.45)
    assert f.vt_v == pytest.approx(0.42, abs=1e-4)
    assert f.mu_cm2 == pytest.approx(250.0, rel=1e-3)
    assert f.vsat_cm_s == pytest.approx(7e6, rel=1e-3)


def test_cox_from_oxide():
    # 1.5 nm of SiO2: 2.3e-6 F/cm^2, the documents' value
    assert device.cox_f_per_cm2(1.5) == pytest.approx(2.3e-6, rel=0.01)
