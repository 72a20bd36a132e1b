"""Device extraction, fits, temperature coefficients and kit-spec methods as plain
functions on numpy arrays (no simulator)."""
import math

import numpy as np
import pytest

from zavsat import gates
from zavsat.devices import physics, spec, tempco
from zavsat.devices.model import GeometryError, _bracket, build_model
from zavsat.devices.surface import _num

pytestmark = pytest.mark.unit

COX = physics.cox_f_per_cm2(2.65)
SUPPLIES = np.array([0.70, 0.80, 0.90, 1.00, 1.08, 1.20, 1.32, 1.50, 1.65])


def _true(t=27.0):
    return physics.DriveParams(0.48, 280.0, 1.1e7, 0.25, 0.05, 1.35, t)


def test_drive_model_reduces_to_the_documents_model_above_threshold():
    # eta = theta = 0 and a strong overdrive: the smooth overdrive is VGS - VT
    p = physics.DriveParams(0.3, 300.0, 1e7, 0.0, 0.0, 1.0, 27.0)
    i = physics.drive_current(0.8, 1.0, 1.0, 0.05, 2.3e-6, p)
    w_cm, l_cm, cox, vsat, mu, vov = 1e-4, 50e-7, 2.3e-6, 1e7, 300.0, 0.5
    assert i == pytest.approx(w_cm * cox * vsat * vov ** 2 / (vov + 2 * vsat / mu * l_cm), rel=1e-4)


def test_drive_model_weak_inversion_slope_is_the_swing():
    p = _true()
    vg = np.array([0.05, 0.10])
    i = physics.drive_current(vg, 0.05, 1.0, 0.13, COX, p)
    s = (vg[1] - vg[0]) / math.log10(i[1] / i[0])
    assert s == pytest.approx(p.n * physics.thermal_voltage(27.0) * math.log(10), rel=0.01)


def test_fit_drive_recovers_its_parameters():
    p = _true()
    ih = physics.drive_current(SUPPLIES, SUPPLIES / 2, 10.0, 0.13, COX, p)
    il = physics.drive_current(SUPPLIES / 2, SUPPLIES, 10.0, 0.13, COX, p)
    f = physics.fit_drive(SUPPLIES, ih, il, 10.0, 0.13, COX, p.n, 27.0, vt_guess=0.5)
    assert f.worst_ieff_rel < 1e-4
    assert f.params.vt_v == pytest.approx(p.vt_v, abs=2e-3)
    assert f.params.eta == pytest.approx(p.eta, abs=2e-3)


def test_joint_fit_recovers_temperature_coefficients():
    true = physics.DriveTemperatureModel(
        {"vt_v": 0.48, "dvt_dt_v_per_k": -0.7e-3, "mu_cm2": 280.0, "mu_exp": 1.3, "vsat_cm_s": 1.1e7,
         "dvsat_dt_cm_s_per_k": -1.5e4, "theta_per_v": 0.25, "dtheta_dt_per_v_k": 0.0, "eta": 0.05,
         "deta_dt_per_k": 1e-4}, 1.35, 1e-3)
    data = []
    for t in (-40.0, 0.0, 27.0, 85.0, 125.0):
        p = true.params(t)
        data.append((t, SUPPLIES, physics.drive_current(SUPPLIES, SUPPLIES / 2, 10, 0.13, COX, p),
                     physics.drive_current(SUPPLIES / 2, SUPPLIES, 10, 0.13, COX, p)))
    init = {**true.coef, "vt_v": 0.5, "dvt_dt_v_per_k": 0.0, "mu_exp": 1.0}
    f = physics.fit_drive_joint(data, 10, 0.13, COX, 1.35, 1e-3, init)
    assert f.worst_ieff_rel < 2e-3
    assert f.model.coef["dvt_dt_v_per_k"] == pytest.approx(-0.7e-3, abs=0.05e-3)


def test_coefficient_linear_and_power_exact():
    t = np.array([-40.0, 0.0, 27.0, 85.0, 125.0])
    ref, c = tempco.fit_coefficient(t, 0.5 - 0.7e-3 * (t - 27.0), "linear")
    assert (ref, c) == (pytest.approx(0.5), pytest.approx(-0.7e-3))
    ref, c = tempco.fit_coefficient(t, 300.0 * ((t + 273.15) / 300.15) ** -1.5, "power")
    assert (ref, c) == (pytest.approx(300.0), pytest.approx(1.5))


def test_coefficient_through_two_points_is_refused():
    with pytest.raises(ValueError, match="two points is not a result"):
        tempco.fit_coefficient([-40.0, 27.0], [0.55, 0.50], "linear")


class _P:   # the fields of a DevicePoint that coefficient() reads
    def __init__(self, t, y):
        self.device, self.polarity, self.w_um, self.l_um, self.temperature_c, self.y = "dev", "n", 1.0, 0.13, t, y


def test_coefficient_residual_and_outside_prediction():
    ts = [-40.0, 0.0, 27.0, 85.0, 125.0, 150.0]
    curved = [0.5 - 0.7e-3 * (t - 27) + 1e-6 * (t - 27) ** 2 for t in ts]
    tc = tempco.coefficient([_P(t, y) for t, y in zip(ts, curved)], "x", "linear", "V", lambda p: p.y,
                            (-40.0, 125.0))
    assert tc.temperatures_c == (-40.0, 0.0, 27.0, 85.0, 125.0)
    assert tc.rms_residual > 0 and tc.worst_residual >= tc.rms_residual
    assert set(tc.outside) == {150.0}
    assert tc.outside[150.0]["error_rel"] == pytest.approx((tc.value(150.0) - curved[-1]) / curved[-1])


def _suciu(vgs, l_um, w_um, dl, dw, vt=0.4, vds=0.05, mu0cox=3e-4, u0=0.3):
    beta = (w_um - dw) * mu0cox / (l_um - dl) / (1 + u0 * (vgs - vt))
    return np.where(vgs > vt + vds / 2, beta * (vgs - vt - vds / 2) * vds, 0.0)


def test_effective_length_and_width_methods():
    vgs = np.arange(0, 2.3, 0.01)
    dl, dw = -0.01, 0.06
    inv = [1 / spec.beta0(vgs, _suciu(vgs, l, 10.0, dl, dw), 0.05, 0.4, 0.9, 1.5) for l in (0.13, 0.18)]
    assert spec.effective_length((0.13, 0.18), inv) == pytest.approx(dl, abs=1e-4)
    b = [spec.beta0(vgs, _suciu(vgs, 0.13, w, dl, dw), 0.05, 0.4, 1.0, 1.5) for w in (0.15, 10.0)]
    assert spec.effective_width((0.15, 10.0), b) == pytest.approx(dw, abs=1e-4)


def test_breakdown_voltage():
    vds = np.arange(0, 6.01, 0.02)
    ids = 1e-10 * np.exp(vds / 0.3)
    assert spec.breakdown_v(vds, ids, 1e-7) == pytest.approx(0.3 * math.log(1e3), abs=1e-3)
    assert math.isnan(spec.breakdown_v(vds, ids, 1.0))


def test_spec_table_reads_geometry_and_oxide(tmp_path):
    from zavsat.devices.spec import default_kit_spec_dir, oxide_nm, read_spec_table
    d = default_kit_spec_dir()
    t = read_spec_table(d / "nmos_params.csv")
    assert t["VTN10x013"]["geometry"] == (10.0, 0.13)
    assert (t["VTN10x013"]["min"], t["VTN10x013"]["max"]) == (0.43, 0.55)
    assert t["CMILLERN"]["geometry"] is None
    assert oxide_nm(d, "n") == 2.65 and oxide_nm(d, "p") == 2.45
    with pytest.raises(spec.SpecError, match="missing"):
        read_spec_table(tmp_path / "nokit_params.csv")


@pytest.mark.parametrize("lo, hi", [(0.43, 0.55), (None, -9.0), (2.0, None)])
def test_inside_range_gate_just_past_each_side(lo, hi):
    eps = 1e-9
    if lo is not None:
        assert gates.inside_range(lo + eps, lo, hi, "x") and not gates.inside_range(lo - eps, lo, hi, "x")
    if hi is not None:
        assert gates.inside_range(hi - eps, lo, hi, "x") and not gates.inside_range(hi + eps, lo, hi, "x")
    assert not gates.inside_range(float("nan"), lo, hi, "x")


def test_bracket_is_linear_in_reciprocal():
    k, f = _bracket((0.13, 1.0, 10.0), 0.26)
    assert k == 0 and f == pytest.approx((1 / 0.26 - 1 / 0.13) / (1 / 1.0 - 1 / 0.13))


def test_si_numbers_of_the_netlist():
    assert _num("420.00n") == pytest.approx(420e-9) and _num("1.12u") == pytest.approx(1.12e-6)
    assert _num("1.428e-13") == pytest.approx(1.428e-13)


def test_model_refuses_a_geometry_outside_its_fit():
    pts = []
    from zavsat.devices.extraction import DevicePoint
    for w in (0.42, 10.0):
        for t in (-40.0, 27.0, 125.0):
            p = _true(t)
            ih = physics.drive_current(SUPPLIES, SUPPLIES / 2, w, 0.13, COX, p) / w
            il = physics.drive_current(SUPPLIES / 2, SUPPLIES, w, 0.13, COX, p) / w
            pts.append(DevicePoint("nokit_nmos", "n", w, 0.13, t, COX, 0.5, 0.08, 0.08, 28.0, 5e-4, -10.0, 0.05,
                                   tuple(SUPPLIES), tuple(0.5 * (ih + il)), tuple(ih), tuple(il),
                                   p.vt_v, p.mu_cm2, p.vsat_cm_s, p.theta_per_v, p.eta, p.n, 0.0, 0.0))
    m = build_model(pts, (-40.0, 125.0), (10.0, 0.13))
    assert m.ieff(1.2, 27.0) == pytest.approx(float(physics.drive_ieff(1.2, 10, 0.13, COX, _true()) / 10), rel=1e-3)
    with pytest.raises(GeometryError, match="outside"):
        m.ieff(1.2, 27.0, 20.0, 0.13)
