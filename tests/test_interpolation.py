"""Every interpolation of the package against an independent evaluation.

Each is read off the grid on both axes, in the first and in the LAST interval, on a table
whose corners all differ and that is not itself linear (so that the expected value, written
here from the interpolation's formula with plain arithmetic, fails when the two
weights are swapped, two corners are swapped, the axes are swapped or the nearest point is
taken). At the ends of each table the test holds what the interpolation states: an error
naming what was asked and the table's range, or (the calculator's table lookup, Ieff beyond
the sweep temperatures) a stated extrapolation, tested by value.

The interpolations:
- calculator.bilinear: the calculator's table lookup (OpenSTA's bilinear read, which
  extrapolates beyond the table);
- devices.model.DeviceModel._at / _bracket: the device model, bilinear in 1/W and 1/L
  (mu and vsat in their logarithm);
- devices.surface.Surface.current: the Id(VGS, VDS) surface, bilinear;
- devices.currents.IeffTable.at: Ieff against VDD, linear;
- devices.currents.CellCurrents.ieff: Ieff in temperature, in ln Ieff with the model's
  curvature; model_width: the finger width the model is read at;
- measure.crossings and measure.value_at: the reference's own (crossing times, the source
  current of the pin-capacitance check, the clock gate's output at the clock's edges);
- reference_constraints.gclk_peak (through measure.value_at);
- inversion.first_root (a root, linear between two samples), physics.vgs_at_current (log
  interpolation);
- liberty.lookup: a table entry on the grid only (no interpolation: off the grid an error).

The last tests hold that the main job never asks beyond the tables that raise."""
import math

import numpy as np
import pytest

from zavsat.sim import measure
from zavsat.calculator.scaling import bilinear
from zavsat.devices import physics
from zavsat.devices.currents import CellCurrents, IeffTable
from zavsat.devices.model import DeviceModel, GeometryError, _bracket
from zavsat.devices.surface import Surface, TransistorSize

pytestmark = pytest.mark.unit

REL = 1e-12


def _lerp_weight(x: float, x0: float, x1: float) -> float:
    """The weight of the upper neighbour x1 (plain arithmetic, for the expected values)."""
    return (x - x0) / (x1 - x0)


def _by_hand(z00: float, z10: float, z01: float, z11: float, u: float, w: float) -> float:
    """Bilinear from the four corners: z10 is the upper neighbour on the first axis."""
    return (1 - u) * (1 - w) * z00 + u * (1 - w) * z10 + (1 - u) * w * z01 + u * w * z11


# ------------------------------------------------------------------ calculator.bilinear

SLEWS_NS = (0.01, 0.03, 0.07, 0.15)          # uneven steps
LOADS_PF = (0.001, 0.004, 0.012)


def _curved_ns(slew_ns: float, load_pf: float) -> float:
    """A delay table that is not bilinear (squares in both), so interpolation differs from it."""
    return 0.1 + 2.0 * slew_ns + 30.0 * load_pf + 500.0 * slew_ns * load_pf + 40.0 * slew_ns ** 2 \
        + 9000.0 * load_pf ** 2


def _bilin_ns(slew_ns: float, load_pf: float) -> float:
    """A bilinear delay a + b x + c y + d x y: bilinear interpolation and its extrapolation
    return it exactly, anywhere."""
    return 0.05 + 1.7 * slew_ns + 21.0 * load_pf + 300.0 * slew_ns * load_pf


def _table(f) -> np.ndarray:
    return np.array([[f(s, c) for c in LOADS_PF] for s in SLEWS_NS])


def test_the_tables_corners_all_differ():
    for f in (_curved_ns, _bilin_ns):
        t = _table(f)
        for i in range(len(SLEWS_NS) - 1):
            for j in range(len(LOADS_PF) - 1):
                corners = [t[i, j], t[i + 1, j], t[i, j + 1], t[i + 1, j + 1]]
                assert len(set(corners)) == 4


# (slew, load, lower slew index, lower load index): first and last interval of each axis, mixed
INSIDE = [(0.016, 0.0017, 0, 0), (0.124, 0.0098, 2, 1), (0.016, 0.0098, 0, 1), (0.124, 0.0017, 2, 0),
          (0.041, 0.0051, 1, 1)]


@pytest.mark.parametrize("slew_ns, load_pf, i, j", INSIDE)
def test_bilinear_off_the_grid_against_weights_by_hand(slew_ns, load_pf, i, j):
    t = _table(_curved_ns)
    u = _lerp_weight(slew_ns, SLEWS_NS[i], SLEWS_NS[i + 1])
    w = _lerp_weight(load_pf, LOADS_PF[j], LOADS_PF[j + 1])
    assert 0 < u < 1 and 0 < w < 1 and abs(u - 0.5) > 0.05 and abs(w - 0.5) > 0.05
    want = _by_hand(t[i, j], t[i + 1, j], t[i, j + 1], t[i + 1, j + 1], u, w)
    got = bilinear(SLEWS_NS, LOADS_PF, t, slew_ns, load_pf)
    assert got == pytest.approx(want, rel=REL)
    assert got != pytest.approx(_curved_ns(slew_ns, load_pf), rel=1e-4)     # the table is not bilinear


@pytest.mark.parametrize("slew_ns, load_pf", [(s, c) for s in SLEWS_NS for c in LOADS_PF])
def test_bilinear_on_the_grid_is_the_entry(slew_ns, load_pf):
    t = _table(_curved_ns)
    assert bilinear(SLEWS_NS, LOADS_PF, t, slew_ns, load_pf) == pytest.approx(_curved_ns(slew_ns, load_pf), rel=REL)


# beyond the table on one or both axes, on each side: (slew, load, edge interval of each axis)
BEYOND = [(0.004, 0.0004, 0, 0), (0.21, 0.0155, 2, 1), (0.004, 0.0155, 0, 1), (0.21, 0.0004, 2, 0),
          (0.21, 0.0051, 2, 1), (0.041, 0.0004, 1, 0)]


@pytest.mark.parametrize("slew_ns, load_pf, i, j", BEYOND)
def test_bilinear_extrapolates_beyond_the_table_as_stated(slew_ns, load_pf, i, j):
    """Beyond the table: the edge interval's straight line, its weight below 0 or above 1."""
    t = _table(_curved_ns)
    u = _lerp_weight(slew_ns, SLEWS_NS[i], SLEWS_NS[i + 1])
    w = _lerp_weight(load_pf, LOADS_PF[j], LOADS_PF[j + 1])
    want = _by_hand(t[i, j], t[i + 1, j], t[i, j + 1], t[i + 1, j + 1], u, w)
    got = bilinear(SLEWS_NS, LOADS_PF, t, slew_ns, load_pf)
    assert got == pytest.approx(want, rel=REL)
    # not the clamped value: the nearest point of the table
    clamped = bilinear(SLEWS_NS, LOADS_PF, t, min(max(slew_ns, SLEWS_NS[0]), SLEWS_NS[-1]),
                       min(max(load_pf, LOADS_PF[0]), LOADS_PF[-1]))
    assert abs(got - clamped) > 1e-3 * abs(clamped)


@pytest.mark.parametrize("slew_ns, load_pf", [(s, c) for s, c, _, _ in INSIDE + BEYOND])
def test_bilinear_reproduces_a_bilinear_delay_inside_and_beyond(slew_ns, load_pf):
    """An independent check: a + b x + c y + d x y is its own bilinear interpolation and
    extrapolation, so the function itself is the expected value."""
    got = bilinear(SLEWS_NS, LOADS_PF, _table(_bilin_ns), slew_ns, load_pf)
    assert got == pytest.approx(_bilin_ns(slew_ns, load_pf), rel=1e-12)


def test_bilinear_refuses_a_table_it_cannot_read():
    t = _table(_curved_ns)
    with pytest.raises(ValueError, match="two points at least"):
        bilinear((0.01,), LOADS_PF, t[:1], 0.01, 0.002)
    with pytest.raises(ValueError, match="two points at least"):
        bilinear(SLEWS_NS, LOADS_PF, t.T, 0.05, 0.002)
    with pytest.raises(ValueError, match="not ascending"):
        bilinear(SLEWS_NS[::-1], LOADS_PF, t[::-1], 0.05, 0.002)


# ------------------------------------------------------------------ the device model in 1/W and 1/L

MODEL_W_UM = (0.15, 0.42, 1.12, 10.0)
MODEL_L_UM = (0.13, 0.26, 1.0)


def _geometry_value(name: str, w_um: float, l_um: float) -> float:
    """Each drive parameter at each fitted W x L: not bilinear in 1/W, 1/L (nor in W, L)."""
    a, b = 1.0 / w_um, 1.0 / l_um
    return {"vt_v": 0.30 + 0.011 * a + 0.02 * b + 0.003 * a * a + 0.0017 * b * b + 0.004 * a * b,
            "mu_cm2": 250.0 * math.exp(-0.05 * a - 0.08 * b + 0.01 * b * b),
            "vsat_cm_s": 8e6 * math.exp(0.02 * a - 0.03 * b + 0.004 * a * a),
            "theta_per_v": 0.20 + 0.01 * a + 0.05 * b + 0.002 * b * b,
            "eta": 0.04 + 0.003 * a + 0.02 * b + 0.001 * a * b * b,
            "n": 1.30 + 0.02 * a + 0.01 * b + 0.003 * a * a}[name]


def _fit(w_um: float, l_um: float) -> physics.JointFit:
    g = {k: _geometry_value(k, w_um, l_um) for k in ("vt_v", "mu_cm2", "vsat_cm_s", "theta_per_v", "eta", "n")}
    coef = {"vt_v": g["vt_v"], "dvt_dt_v_per_k": -8e-4, "mu_cm2": g["mu_cm2"], "mu_exp": 1.5,
            "vsat_cm_s": g["vsat_cm_s"], "dvsat_dt_cm_s_per_k": -1e4, "theta_per_v": g["theta_per_v"],
            "dtheta_dt_per_v_k": 0.0, "eta": g["eta"], "deta_dt_per_k": 0.0}
    return physics.JointFit(physics.DriveTemperatureModel(coef, g["n"], 0.0), {}, 0.0, 0.0)


def _model(device: str = "nokit_nmos") -> DeviceModel:
    fits = {(w, l): _fit(w, l) for w in MODEL_W_UM for l in MODEL_L_UM}
    return DeviceModel(device, "n", 1.0e-6, MODEL_W_UM, MODEL_L_UM, fits, (-40.0, 27.0, 125.0), 10.0, 0.13)


# (W, L, lower width index, lower length index): first and last interval of each, mixed
GEOMETRIES = [(0.2, 0.2, 0, 0), (4.0, 0.6, 2, 1), (0.2, 0.6, 0, 1), (4.0, 0.2, 2, 0), (0.74, 0.16, 1, 0)]


@pytest.mark.parametrize("w_um, l_um, iw, il", GEOMETRIES)
def test_device_model_unoffered_is_bilinear_in_reciprocal_size(w_um, l_um, iw, il):
    """What the playback measures between the fitted lengths (the model is not offered there)."""
    m = _model()
    p = m.unoffered_params(physics.T_REF_C, w_um, l_um)          # at the fits' reference temperature
    u = _lerp_weight(1 / w_um, 1 / MODEL_W_UM[iw], 1 / MODEL_W_UM[iw + 1])
    w = _lerp_weight(1 / l_um, 1 / MODEL_L_UM[il], 1 / MODEL_L_UM[il + 1])
    assert 0 < u < 1 and 0 < w < 1 and abs(u - 0.5) > 0.05 and abs(w - 0.5) > 0.05
    corners = [(MODEL_W_UM[iw], MODEL_L_UM[il]), (MODEL_W_UM[iw + 1], MODEL_L_UM[il]),
               (MODEL_W_UM[iw], MODEL_L_UM[il + 1]), (MODEL_W_UM[iw + 1], MODEL_L_UM[il + 1])]
    for name in ("vt_v", "theta_per_v", "eta", "n"):
        want = _by_hand(*(_geometry_value(name, *g) for g in corners), u, w)
        assert getattr(p, name) == pytest.approx(want, rel=REL), name
    for name in ("mu_cm2", "vsat_cm_s"):                # geometric: bilinear in the logarithm
        want = math.exp(_by_hand(*(math.log(_geometry_value(name, *g)) for g in corners), u, w))
        assert getattr(p, name) == pytest.approx(want, rel=REL), name
        linear = _by_hand(*(_geometry_value(name, *g) for g in corners), u, w)
        assert getattr(p, name) != pytest.approx(linear, rel=1e-6), name


@pytest.mark.parametrize("w_um, l_um", [(w, l) for w in MODEL_W_UM for l in MODEL_L_UM])
def test_device_model_at_a_fitted_geometry_is_its_fit(w_um, l_um):
    p = _model().params(physics.T_REF_C, w_um, l_um)
    for name in ("vt_v", "mu_cm2", "vsat_cm_s", "theta_per_v", "eta", "n"):
        assert getattr(p, name) == pytest.approx(_geometry_value(name, w_um, l_um), rel=REL), name


# (W, fitted L, lower width index): the first and the last width interval at each fitted length
OFFERED = [(0.2, 0.13, 0), (4.0, 0.13, 2), (0.2, 1.0, 0), (4.0, 0.26, 2), (0.74, 1.0, 1)]


@pytest.mark.parametrize("w_um, l_um, iw", OFFERED)
def test_device_model_is_linear_in_reciprocal_width_at_a_fitted_length(w_um, l_um, iw):
    m = _model()
    p = m.params(physics.T_REF_C, w_um, l_um)
    u = _lerp_weight(1 / w_um, 1 / MODEL_W_UM[iw], 1 / MODEL_W_UM[iw + 1])
    assert 0 < u < 1 and abs(u - 0.5) > 0.05
    lo, hi = (MODEL_W_UM[iw], l_um), (MODEL_W_UM[iw + 1], l_um)
    for name in ("vt_v", "theta_per_v", "eta", "n"):
        want = (1 - u) * _geometry_value(name, *lo) + u * _geometry_value(name, *hi)
        assert getattr(p, name) == pytest.approx(want, rel=REL), name
    for name in ("mu_cm2", "vsat_cm_s"):
        want = math.exp((1 - u) * math.log(_geometry_value(name, *lo)) + u * math.log(_geometry_value(name, *hi)))
        assert getattr(p, name) == pytest.approx(want, rel=REL), name
    assert m.offers(w_um, l_um)


@pytest.mark.parametrize("l_um", [0.16, 0.6, 0.2, 0.9])
def test_device_model_is_not_offered_between_its_fitted_lengths(l_um):
    """Between the fitted lengths (the first and the last interval): an error naming the
    fitted lengths, from params and ieff alike; never an interpolation."""
    m = _model()
    assert not m.offers(1.0, l_um)
    for call in (lambda: m.params(27.0, 1.0, l_um), lambda: m.ieff(1.0, 27.0, 1.0, l_um)):
        with pytest.raises(GeometryError, match=r"nokit_nmos: L = .* is not a fitted length; the model is "
                                                r"offered at L = 0\.13, 0\.26, 1 um only"):
            call()


def test_device_model_carries_each_corner_in_temperature():
    """Off the reference temperature: each corner's VT(T) = VT + dVT/dT (T - T_ref), then the
    same weights (dVT/dT is one figure here, so VT(T) moves by it at any geometry)."""
    m = _model()
    w_um, l_um, t_c = 4.0, 0.26, 100.0
    assert m.params(t_c, w_um, l_um).vt_v == pytest.approx(
        m.params(physics.T_REF_C, w_um, l_um).vt_v - 8e-4 * (t_c - physics.T_REF_C), rel=REL)


@pytest.mark.parametrize("w_um, l_um", [(0.1, 0.26), (12.0, 0.13), (20.0, 1.0)])
def test_device_model_refuses_a_width_beyond_its_fits(w_um, l_um):
    with pytest.raises(GeometryError,
                       match=r"nokit_nmos: W x L = .* lies outside the fitted 0\.15\.\.10 x 0\.13\.\.1 um"):
        _model().params(27.0, w_um, l_um)


@pytest.mark.parametrize("w_um, l_um", [(0.1, 0.2), (12.0, 0.2), (1.0, 0.12), (1.0, 1.5), (20.0, 5.0)])
def test_device_model_refuses_a_length_beyond_its_fits(w_um, l_um):
    with pytest.raises(GeometryError, match=r"nokit_nmos: L = .* is not a fitted length"):
        _model().params(27.0, w_um, l_um)
    with pytest.raises(GeometryError, match=r"nokit_nmos: W x L = .* lies outside the fitted"):
        _model().unoffered_params(27.0, w_um, l_um)


def test_bracket_weights_in_reciprocal_and_its_ends():
    k, f = _bracket(MODEL_W_UM, 4.0)                   # the last interval
    assert k == 2 and f == pytest.approx((1 / 4.0 - 1 / 1.12) / (1 / 10.0 - 1 / 1.12), rel=REL)
    k, f = _bracket(MODEL_W_UM, 0.2)                   # the first interval
    assert k == 0 and f == pytest.approx((1 / 0.2 - 1 / 0.15) / (1 / 0.42 - 1 / 0.15), rel=REL)
    assert _bracket(MODEL_W_UM, 10.0) == (2, pytest.approx(1.0, rel=REL))
    assert _bracket(MODEL_W_UM, 0.15) == (0, pytest.approx(0.0, abs=1e-15))
    for x in (0.149, 10.01):
        with pytest.raises(GeometryError, match=r"outside the fitted sizes 0\.15\.\.10 um"):
            _bracket(MODEL_W_UM, x)
    assert _bracket((0.13,), 0.13) == (0, 0.0)         # one fitted size serves itself only
    with pytest.raises(GeometryError):
        _bracket((0.13,), 0.26)


# ------------------------------------------------------------------ the Id(VGS, VDS) surface

SURFACE_V = np.array([0.0, 0.1, 0.25, 0.45, 0.7])     # uneven steps; the same grid on both axes


def _id_a(vgs_v: float, vds_v: float) -> float:
    """Not bilinear, and not symmetric in its two voltages (swapped axes show)."""
    return 1e-4 * (0.3 + vgs_v ** 2 + 0.5 * vds_v + 0.8 * vgs_v * vds_v - 0.4 * vds_v ** 2 + 0.2 * vgs_v ** 3)


def _surface() -> Surface:
    size = TransistorSize("nokit_nmos", 0.42, 0.13, 1, 0.0, 0.0, 0.0, 0.0)
    return Surface(size, 27.0, SURFACE_V.copy(), np.array([[_id_a(g, d) for d in SURFACE_V] for g in SURFACE_V]))


# (VGS, VDS, lower VGS index, lower VDS index)
BIAS = [(0.04, 0.07, 0, 0), (0.62, 0.51, 3, 3), (0.04, 0.51, 0, 3), (0.62, 0.07, 3, 0), (0.31, 0.19, 2, 1)]


@pytest.mark.parametrize("vgs_v, vds_v, i, j", BIAS)
def test_surface_is_bilinear_between_its_grid_points(vgs_v, vds_v, i, j):
    v = SURFACE_V
    u = _lerp_weight(vgs_v, v[i], v[i + 1])
    w = _lerp_weight(vds_v, v[j], v[j + 1])
    assert abs(u - 0.5) > 0.05 and abs(w - 0.5) > 0.05
    want = _by_hand(_id_a(v[i], v[j]), _id_a(v[i + 1], v[j]), _id_a(v[i], v[j + 1]), _id_a(v[i + 1], v[j + 1]), u, w)
    assert float(_surface().current(vgs_v, vds_v)) == pytest.approx(want, rel=REL)
    # arrays are read point by point, in their shape
    got = _surface().current(np.array([[vgs_v, 0.7]]), np.array([[vds_v, 0.7]]))
    assert got.shape == (1, 2) and got[0, 0] == pytest.approx(want, rel=REL)
    assert got[0, 1] == pytest.approx(_id_a(0.7, 0.7), rel=REL)        # the grid's far corner


def test_surface_ieff_is_the_mean_of_ih_and_il():
    vdd_v = 0.62
    want = 0.5 * (float(_surface().current(vdd_v, vdd_v / 2)) + float(_surface().current(vdd_v / 2, vdd_v)))
    assert float(_surface().ieff(vdd_v)) == pytest.approx(want, rel=REL)


@pytest.mark.parametrize("vgs_v, vds_v, what", [(0.71, 0.3, r"\|VGS\| = 0\.71 V"), (0.3, 0.75, r"\|VDS\| = 0\.75 V"),
                                                (-0.01, 0.3, r"\|VGS\| = -0\.01 V")])
def test_surface_refuses_a_bias_beyond_its_grid(vgs_v, vds_v, what):
    with pytest.raises(ValueError, match=rf"surface nokit_nmos_w0\.42_l0\.13_ng1 at 27 C: {what} lies outside "
                                         r"its grid 0\.\.0\.7 V"):
        _surface().current(np.array([0.2, vgs_v]), np.array([0.2, vds_v]))


# ------------------------------------------------------------------ Ieff against VDD

TABLE_VDD_V = np.array([0.2, 0.5, 0.9, 1.4, 1.7])


def _ieff_vdd_a(vdd_v: float) -> float:
    return 1e-4 * (vdd_v - 0.15) ** 1.7 + 3e-6 * vdd_v


def _ieff_table(size: TransistorSize, temps_c=(27.0,), scale=lambda t: 1.0) -> IeffTable:
    return IeffTable(size, TABLE_VDD_V.copy(), {t: np.array([_ieff_vdd_a(v) * scale(t) for v in TABLE_VDD_V])
                                                for t in temps_c})


SIZE_N = TransistorSize("nokit_nmos", 1.48, 0.13, 2, 0.0, 0.0, 0.0, 0.0)


@pytest.mark.parametrize("vdd_v, k", [(0.31, 0), (1.52, 3), (1.08, 2)])
def test_ieff_is_linear_in_vdd_between_the_tables_supplies(vdd_v, k):
    u = _lerp_weight(vdd_v, TABLE_VDD_V[k], TABLE_VDD_V[k + 1])
    assert abs(u - 0.5) > 0.05
    want = (1 - u) * _ieff_vdd_a(TABLE_VDD_V[k]) + u * _ieff_vdd_a(TABLE_VDD_V[k + 1])
    tab = _ieff_table(SIZE_N)
    assert float(tab.at(27.0, vdd_v)) == pytest.approx(want, rel=REL)
    assert tab.at(27.0, np.array([vdd_v, 1.7]))[0] == pytest.approx(want, rel=REL)
    assert float(tab.at(27.0, 1.7)) == pytest.approx(_ieff_vdd_a(1.7), rel=REL)
    assert float(tab.at(27.0, 0.2)) == pytest.approx(_ieff_vdd_a(0.2), rel=REL)


@pytest.mark.parametrize("vdd_v", [0.19, 1.71, np.array([1.2, 1.8])])
def test_ieff_refuses_a_supply_beyond_its_table(vdd_v):
    with pytest.raises(ValueError, match=r"Ieff of nokit_nmos_w1\.48_l0\.13_ng2 at 27 C asked at VDD = "
                                         r"(0\.19|1\.71|1\.8) V: its table holds 0\.2\.\.1\.7 V"):
        _ieff_table(SIZE_N).at(27.0, vdd_v)


# ------------------------------------------------------------------ Ieff in temperature

SWEEP_C = (-40.0, 27.0, 85.0, 150.0)         # uneven steps


class _StandInModel:
    """The drive model as CellCurrents reads it: its widths, its device and its Ieff per um
    at (VDD, T, W, L), here with a curvature in T of its own (not linear in ln)."""
    device = "nokit_nmos"
    widths_um = (0.15, 0.42, 1.12, 10.0)
    lengths_um = (0.13, 1.0)

    def __init__(self):
        self.asked = []

    @staticmethod
    def ln_ieff(vdd_v, temperature_c: float):
        x = temperature_c / 100.0
        return np.log(1e-4 * np.asarray(vdd_v, float)) - 0.35 * x + 0.12 * x * x - 0.03 * x ** 3

    def ieff(self, vdd_v, temperature_c, w_um, l_um):
        self.asked.append((w_um, l_um))
        return np.exp(self.ln_ieff(vdd_v, temperature_c))


def _measured_scale(t_c: float) -> float:
    """The sweeps' Ieff at each temperature: a factor of its own, not the model's."""
    return {-40.0: 1.31, 27.0: 1.0, 85.0: 0.83, 150.0: 0.71}[t_c]


def _currents(scale=_measured_scale) -> tuple[CellCurrents, _StandInModel]:
    m = _StandInModel()
    return CellCurrents({SIZE_N: _ieff_table(SIZE_N, SWEEP_C, scale)}, {"n": m}), m


@pytest.mark.parametrize("t_c", [-13.0, 131.0, 44.0])      # the first, the last and the middle interval
@pytest.mark.parametrize("vdd_v", [0.9, 1.08, 1.52])
def test_ieff_in_temperature_against_its_formula_by_hand(t_c, vdd_v):
    """ln Ieff = ln M(T) + r(T), r the residual ln I - ln M at the sweep temperatures
    through a not-a-knot cubic spline: through four sweep temperatures, the one cubic
    through the four residuals (Lagrange's form, written out here)."""
    cur, m = _currents()
    tab = cur.tables[SIZE_N]
    res = [math.log(float(tab.at(t, vdd_v))) - float(m.ln_ieff(vdd_v, t)) for t in SWEEP_C]
    r = sum(res[k] * math.prod((t_c - SWEEP_C[q]) / (SWEEP_C[k] - SWEEP_C[q]) for q in range(4) if q != k)
            for k in range(4))
    want = math.exp(float(m.ln_ieff(vdd_v, t_c)) + r)
    assert float(cur.ieff(SIZE_N, vdd_v, t_c)) == pytest.approx(want, rel=1e-12)
    # not the residual's straight line between the two sweeps around t_c
    k = int(np.searchsorted(SWEEP_C, t_c)) - 1
    f = _lerp_weight(t_c, SWEEP_C[k], SWEEP_C[k + 1])
    line = math.exp(float(m.ln_ieff(vdd_v, t_c)) + (1 - f) * res[k] + f * res[k + 1])
    assert abs(float(cur.ieff(SIZE_N, vdd_v, t_c)) / line - 1) > 1e-4
    assert set(m.asked) == {(0.74, 0.13)}             # the model is read at the finger width, W / ng


@pytest.mark.parametrize("t_c", [31.0, 79.0])          # near either end of the one interval
def test_ieff_between_two_sweeps_is_the_residuals_line(t_c):
    """Two sweep temperatures only: the residual's straight line, (1 - f) r(T1) + f r(T2)."""
    m = _StandInModel()
    cur = CellCurrents({SIZE_N: _ieff_table(SIZE_N, (27.0, 85.0), _measured_scale)}, {"n": m})
    tab = cur.tables[SIZE_N]
    res = [math.log(float(tab.at(t, 1.08))) - float(m.ln_ieff(1.08, t)) for t in (27.0, 85.0)]
    f = _lerp_weight(t_c, 27.0, 85.0)
    want = math.exp(float(m.ln_ieff(1.08, t_c)) + (1 - f) * res[0] + f * res[1])
    assert float(cur.ieff(SIZE_N, 1.08, t_c)) == pytest.approx(want, rel=1e-12)


SIX_C = (-40.0, 0.0, 27.0, 85.0, 125.0, 150.0)       # the sweep temperatures of the devices' grid


@pytest.mark.parametrize("t_c", [-31.0, 13.0, 61.0, 141.0])   # first, inner and last intervals, off centre
def test_ieff_in_temperature_is_exact_for_a_cubic_residual(t_c):
    """An independent check over six sweeps: where the sweeps are the model's Ieff times
    exp(a cubic in T), the spline (not-a-knot reproduces cubics) gives it back exactly,
    off the supply grid too (the table is linear in VDD between 0.9 and 1.4 V)."""
    def cubic(t):
        x = t / 100.0
        return 0.05 - 0.21 * x + 0.09 * x * x - 0.04 * x ** 3

    def scale(t):
        return math.exp(cubic(t) + float(_StandInModel.ln_ieff(1.0, t) - _StandInModel.ln_ieff(1.0, 27.0)))

    m = _StandInModel()
    cur = CellCurrents({SIZE_N: _ieff_table(SIZE_N, SIX_C, scale)}, {"n": m})
    u = _lerp_weight(1.08, 0.9, 1.4)
    at_vdd_a = (1 - u) * _ieff_vdd_a(0.9) + u * _ieff_vdd_a(1.4)
    assert float(cur.ieff(SIZE_N, 1.08, t_c)) == pytest.approx(at_vdd_a * scale(t_c), rel=1e-12)


@pytest.mark.parametrize("t0_c", [0.0, 27.0, 85.0])
def test_ieff_has_no_kink_in_temperature_at_a_sweep(t0_c):
    """d ln Ieff/dT just below and just above an inner sweep temperature agree: the slope
    the locus of temperature inversion reads there has no step. A residual interpolated
    linearly between the sweeps steps by its change of slope (here tens of percent)."""
    def scale(t):
        return {-40.0: 1.31, 0.0: 1.05, 27.0: 1.0, 85.0: 0.80, 125.0: 0.77, 150.0: 0.65}[t]

    cur = CellCurrents({SIZE_N: _ieff_table(SIZE_N, SIX_C, scale)}, {"n": _StandInModel()})
    h, d = 0.005, 0.05

    def slope(t):
        return (math.log(float(cur.ieff(SIZE_N, 1.08, t + h))) - math.log(float(cur.ieff(SIZE_N, 1.08, t - h)))) / (2 * h)

    below, above = slope(t0_c - d), slope(t0_c + d)
    assert above == pytest.approx(below, rel=0.02)
    # the residual's straight lines would differ on each side by the change of their slopes
    ln_s = {t: math.log(scale(t)) for t in SIX_C}
    k = SIX_C.index(t0_c)
    step = (ln_s[SIX_C[k + 1]] - ln_s[t0_c]) / (SIX_C[k + 1] - t0_c) - (ln_s[t0_c] - ln_s[SIX_C[k - 1]]) / (t0_c - SIX_C[k - 1])
    assert abs(step) > 0.1 * abs(below)


@pytest.mark.parametrize("t_c", [-13.0, 44.0, 131.0])
def test_ieff_in_temperature_follows_a_table_that_is_the_model_times_a_linear_factor(t_c):
    """An independent check: where the sweeps are the model's Ieff times exp(a + b T), the
    interpolation is exact (the model carries the curvature, the linear part is linear)."""
    def factor(t):
        return math.exp(0.07 - 0.0021 * t + float(_StandInModel.ln_ieff(1.0, t) - _StandInModel.ln_ieff(1.0, 27.0)))

    cur, _ = _currents(scale=factor)
    u = _lerp_weight(1.08, 0.9, 1.4)                    # the table is linear in VDD between 0.9 and 1.4 V
    at_vdd_a = (1 - u) * _ieff_vdd_a(0.9) + u * _ieff_vdd_a(1.4)
    assert float(cur.ieff(SIZE_N, 1.08, t_c)) == pytest.approx(at_vdd_a * factor(t_c), rel=1e-12)


@pytest.mark.parametrize("t_c", SWEEP_C)
def test_ieff_at_a_sweep_temperature_is_the_table(t_c):
    cur, _ = _currents()
    assert float(cur.ieff(SIZE_N, 1.08, t_c)) == pytest.approx(float(cur.tables[SIZE_N].at(t_c, 1.08)), rel=REL)


@pytest.mark.parametrize("t_c, t0_c", [(-55.0, -40.0), (175.0, 150.0)])
def test_ieff_beyond_the_sweeps_is_the_models_stated_extrapolation(t_c, t0_c):
    """Beyond the sweep temperatures: Ieff(T) = I(T0) M(T) / M(T0), T0 the nearest sweep."""
    cur, m = _currents()
    i0 = float(cur.tables[SIZE_N].at(t0_c, 1.08))
    want = i0 * math.exp(float(m.ln_ieff(1.08, t_c)) - float(m.ln_ieff(1.08, t0_c)))
    got = float(cur.ieff(SIZE_N, 1.08, t_c))
    assert got == pytest.approx(want, rel=1e-12)
    assert abs(got / i0 - 1) > 0.01                   # not the nearest sweep's value


def test_ieff_refuses_a_supply_beyond_its_table_at_any_temperature():
    cur, _ = _currents()
    for t_c in (27.0, 44.0, 175.0):
        with pytest.raises(ValueError, match="its table holds 0.2..1.7 V"):
            cur.ieff(SIZE_N, 1.75, t_c)


# ------------------------------------------------------------------ the model's width for a size

@pytest.mark.parametrize("w_um, ng, want", [(1.48, 2, 0.74), (0.42, 1, 0.42), (2.24, 2, 1.12), (0.15, 1, 0.15),
                                            (10.0, 1, 10.0), (20.0, 2, 10.0)])
def test_model_width_is_the_finger_width(w_um, ng, want):
    cur, _ = _currents()
    size = TransistorSize("nokit_nmos", w_um, 0.13, ng, 0.0, 0.0, 0.0, 0.0)
    assert cur.model_width(size) == pytest.approx(want, rel=REL)


@pytest.mark.parametrize("w_um, ng, finger", [(0.12, 1, "0.12"), (0.28, 2, "0.14"), (12.0, 1, "12")])
def test_model_width_refuses_a_finger_beyond_the_models_widths(w_um, ng, finger):
    cur, _ = _currents()
    size = TransistorSize("nokit_nmos", w_um, 0.13, ng, 0.0, 0.0, 0.0, 0.0)
    with pytest.raises(GeometryError, match=rf"its finger width {finger} um lies outside the nokit_nmos model's "
                                            r"fitted widths 0\.15\.\.10 um"):
        cur.model_width(size)


# ------------------------------------------------------------------ the reference's own

# a waveform on uneven time steps (s), not linear between its samples' neighbours
WAVE_T_S = np.array([0.0, 1e-10, 2.5e-10, 4.5e-10, 7e-10, 1.0e-9])
WAVE_V = np.array([0.0, 0.08, 0.35, 0.61, 0.72, 1.05])


@pytest.mark.parametrize("at_s, k", [(0.3e-10, 0), (8.8e-10, 4), (3.1e-10, 2)])
def test_value_at_is_linear_between_samples(at_s, k):
    u = _lerp_weight(at_s, WAVE_T_S[k], WAVE_T_S[k + 1])
    want = (1 - u) * WAVE_V[k] + u * WAVE_V[k + 1]
    assert float(measure.value_at(WAVE_T_S, WAVE_V, at_s)) == pytest.approx(want, rel=REL)
    assert measure.value_at(WAVE_T_S, WAVE_V, [0.0, at_s, 1e-9]).tolist() == pytest.approx([0.0, want, 1.05], rel=REL)


@pytest.mark.parametrize("at_s", [-1e-12, 1.001e-9])
def test_value_at_refuses_a_time_beyond_the_waveform(at_s):
    with pytest.raises(measure.MeasureError, match=r"waveform asked at .* s: its samples span 0\.\.1e-09 s"):
        measure.value_at(WAVE_T_S, WAVE_V, [5e-10, at_s])


@pytest.mark.parametrize("level, k", [(0.05, 0), (0.9, 4), (0.5, 2)])
def test_crossing_time_is_linear_between_the_samples_around_it(level, k):
    want = WAVE_T_S[k] + (WAVE_T_S[k + 1] - WAVE_T_S[k]) * (level - WAVE_V[k]) / (WAVE_V[k + 1] - WAVE_V[k])
    got = measure.crossings(WAVE_T_S, WAVE_V, level, "rise")
    assert got.tolist() == pytest.approx([want], rel=REL)
    mirrored_t_s = WAVE_T_S[-1] - WAVE_T_S[::-1]        # the waveform run backwards: a falling edge
    fall = measure.crossings(mirrored_t_s, WAVE_V[::-1], level, "fall")
    assert fall.tolist() == pytest.approx([WAVE_T_S[-1] - want], rel=1e-9)


def test_no_crossing_beyond_the_waveform():
    assert measure.crossings(WAVE_T_S, WAVE_V, 1.1, "rise").size == 0
    assert measure.crossings(WAVE_T_S, WAVE_V, -0.1, "rise").size == 0
    with pytest.raises(measure.MeasureError, match="only 0 rise crossings of 1.1"):
        measure.nth_crossing(WAVE_T_S, WAVE_V, 1.1, "rise")


def test_clock_gate_peak_reads_the_output_at_the_clocks_crossings():
    """The peak of GCLK over the clock's pulse takes GCLK at CLK's two crossings, linear
    between samples (here the largest value is at the falling crossing, between samples)."""
    from zavsat.reference.constraints import gclk_peak
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * 1e-10
    clk = np.array([0.0, 0.2, 1.0, 1.0, 1.0, 0.3, 0.0])
    gclk = np.array([0.0, 0.0, 0.01, 0.02, 0.03, 0.09, 0.2])
    t_r = 1e-10 + 1e-10 * (0.5 - 0.2) / (1.0 - 0.2)
    t_f = 4e-10 + 1e-10 * (1.0 - 0.5) / (1.0 - 0.3)
    g_f = 0.03 + (0.09 - 0.03) * (t_f - 4e-10) / 1e-10
    assert g_f > 0.03 and gclk_peak(t, clk, gclk, 0.5) == pytest.approx(g_f, rel=1e-12)
    assert measure.value_at(t, gclk, [t_r])[0] == pytest.approx(0.0 + 0.01 * (t_r - 1e-10) / 1e-10, rel=1e-12)


# ------------------------------------------------------------------ other interpolations

def test_first_root_is_linear_in_the_first_sign_change_without_g():
    from zavsat.calculator.inversion import first_root
    vs = np.array([0.7, 0.8, 0.95, 1.2, 1.65])
    gs = np.array([0.5, 0.3, 0.12, 0.04, -0.08])        # the sign changes in the last interval
    want = 1.2 + (1.65 - 1.2) * 0.04 / (0.04 + 0.08)
    assert first_root(vs, gs) == pytest.approx(want, rel=REL)
    assert first_root(vs, np.abs(gs)) is None           # no root in the samples: none, not an end


def test_gate_voltage_at_a_current_is_log_linear_between_samples():
    vgs = np.array([0.0, 0.1, 0.25, 0.4, 0.6])
    ids = np.array([1e-12, 1e-10, 3e-8, 2e-6, 9e-5])
    target = 2e-5                                       # in the last interval
    want = 0.4 + 0.2 * (math.log(target) - math.log(2e-6)) / (math.log(9e-5) - math.log(2e-6))
    assert physics.vgs_at_current(vgs, ids, target) == pytest.approx(want, rel=REL)
    with pytest.raises(ValueError, match="never crosses"):
        physics.vgs_at_current(vgs, ids, 1e-4)          # beyond the sweep: an error


# ------------------------------------------------------------------ liberty.lookup: the grid only

_LIB = """library (nokit_lib) {
  cell (nokit_dff) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (tmpl) {
          index_1 ("0.0186, 0.0966, 0.3");
          index_2 ("0.001, 0.0234");
          values ("0.11, 0.22", "0.13, 0.25", "0.19, 0.34");
        }
      }
    }
  }
}
"""


@pytest.mark.parametrize("slew_ns, load_pf, want", [(0.0186, 0.001, 0.11), (0.3, 0.0234, 0.34), (0.0966, 0.001, 0.13),
                                                    (0.0186, 0.0234, 0.22)])
def test_lookup_reads_an_entry_on_the_grid(slew_ns, load_pf, want):
    from zavsat.liberty.reader import lookup, parse_liberty
    assert lookup(parse_liberty(_LIB), "nokit_dff", "Q", "CLK", "cell_rise", slew_ns, load_pf) == want


@pytest.mark.parametrize("slew_ns, load_pf", [(0.05, 0.001), (0.0186, 0.01), (0.31, 0.0234), (0.3, 0.03)])
def test_lookup_refuses_a_point_off_the_grid(slew_ns, load_pf):
    from zavsat.liberty.reader import lookup, parse_liberty
    with pytest.raises(KeyError,
                       match=r"is not a table point \(index_1 0\.0186, 0\.0966, 0\.3; index_2 0\.001, 0\.0234\)"):
        lookup(parse_liberty(_LIB), "nokit_dff", "Q", "CLK", "cell_rise", slew_ns, load_pf)


# ------------------------------------------------------------------ the main job stays inside the tables

def test_the_main_jobs_supplies_lie_inside_the_ieff_tables(cfg):
    """Every supply the main job asks of Ieff (the accepted range holds the use corners,
    anchors, held-out grid and the inversion scans) lies within the tables' supplies:
    0.2 V (CellCurrents.from_surfaces) .. surface_max_v (the surfaces' grid)."""
    lo_v, hi_v = cfg.supply_range_v
    assert 0.2 <= lo_v and hi_v <= cfg.device_sweep.surface_max_v - cfg.device_sweep.surface_step_v
    asked = ([c.vdd_v for c in cfg.use_corners.values()] + [v for v, _ in cfg.anchor_corners]
             + [v for v, _ in cfg.heldout_corners] + list(cfg.heldout.vdd_v))
    assert asked and all(lo_v <= v <= hi_v for v in asked)


def test_the_cells_transistors_lie_inside_the_models_geometries(cfg, kit):
    """The finger width and the length of every transistor of the sequential cells lie within
    the device grid's widths and lengths, so model_width and the model never raise in the
    main job (the model is fitted on that whole grid)."""
    from zavsat.devices.surface import cell_transistor_sizes
    g = cfg.device_grid
    sizes = cell_transistor_sizes(kit, cfg.sequential_cells)
    assert sizes
    for s in sizes:
        assert min(g.widths_um) <= s.w_um / s.ng <= max(g.widths_um), s.label
        assert min(g.lengths_um) <= s.l_um <= max(g.lengths_um), s.label


def test_the_dcalc_points_lie_inside_the_grid(cfg):
    """report_dcalc on every arc is compared at slews and loads inside the table, where the
    calculator's bilinear read interpolates (the path's arcs are read as OpenSTA reads them,
    extrapolating beyond the table as it does)."""
    from zavsat.mainjob import DCALC_LOADS_PF, DCALC_SLEWS_NS
    assert all(min(cfg.input_slew_ns) < s < max(cfg.input_slew_ns) for s in DCALC_SLEWS_NS)
    assert all(min(cfg.load_pf) < c < max(cfg.load_pf) for c in DCALC_LOADS_PF)
