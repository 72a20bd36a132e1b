"""Every worst, least or greatest value that is judged, reported or written to Liberty,
on unequal inputs with the extreme item first and then last : each
test fails when a max and a min (or an argmax and an argmin) change places.

Covered here: the device extraction (devices/physics.py, devices/extraction.py), the
temperature coefficients' worst residuals (devices/tempco.py), the worst lines of the
devices' report (devices/report.py), the calculator's anchor residual and its refusal
(calculator/scaling.py), the clock gate's setup and hold bisection (characterise/constraints.py), and the
Liberty writer, which writes no max_* or min_* attribute (liberty/writer.py). No simulator or
EDA tool is started; the inputs are synthetic."""
import inspect
import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from standins import HEADER
from zavsat.calculator import scaling as calculator
from zavsat.characterise import constraints
from zavsat.liberty import reader, writer
from zavsat.characterise.arcs import CellData
from zavsat.cells import CellInfo
from zavsat.config import Corner
from zavsat.devices import DeviceSet, physics, tempco
from zavsat.devices import report as device_report
from zavsat.devices.extraction import extract_point
from zavsat.devices.model import DeviceModel
from zavsat.devices.playback import Playback
from zavsat.devices.sweep import DeviceKey, Sweep
from zavsat.tables import ArcTable, Point
from standins import StandInCurrents

pytestmark = pytest.mark.unit

POSITIONS = ("first", "last")
COX_F_PER_CM2 = physics.cox_f_per_cm2(2.65)
SUPPLIES_V = np.array([0.70, 0.80, 0.90, 1.00, 1.08, 1.20, 1.32, 1.50, 1.65])
W_UM, L_UM = 10.0, 0.13


def _placed(items: list, k: int, position: str) -> list:
    """items with items[k] moved to the front ("first") or to the end ("last"), the
    others in their order."""
    rest = items[:k] + items[k + 1:]
    return [items[k]] + rest if position == "first" else rest + [items[k]]


# ================================================================== devices/physics.py

# -- VT at maximum gm: the gm peak at the first interior point, then at the last

def _vt_case(position):
    """A transfer curve (V, A) whose central-difference gm peaks at the first interior
    point (a concave curve) or at the last (a convex one)."""
    vgs_v = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6])
    if position == "first":
        ids_a = 1e-4 * np.array([0.0, 1.0, 2.0, 2.5, 2.8, 3.0, 3.1])
    else:
        ids_a = 1e-4 * np.array([0.0, 0.1, 0.3, 0.6, 1.0, 1.5, 2.1])
    return vgs_v, ids_a


@pytest.mark.parametrize("position", POSITIONS)
def test_vt_is_taken_at_the_greatest_gm(position):
    vgs_v, ids_a = _vt_case(position)
    vds_v = 0.05
    # gm written out at each interior point k: (I[k+1] - I[k-1]) / (V[k+1] - V[k-1])
    gm = [(ids_a[k + 1] - ids_a[k - 1]) / (vgs_v[k + 1] - vgs_v[k - 1]) for k in range(1, len(vgs_v) - 1)]
    k = 1 + max(range(len(gm)), key=lambda i: gm[i])
    assert k == (1 if position == "first" else len(vgs_v) - 2)          # the set-up: the peak where meant
    assert len(set(np.round(gm, 12))) == len(gm)                        # and unequal gm
    want_v = vgs_v[k] - ids_a[k] / gm[k - 1] - vds_v / 2
    assert physics.vt_extract(vgs_v, ids_a, vds_v) == pytest.approx(want_v, abs=1e-12)


# -- the steepest swing: the least dVGS per decade, the steepest pair first, then last

@pytest.mark.parametrize("position", POSITIONS)
def test_swing_is_the_least_mv_per_decade(position):
    # per pair of neighbours: the decades it climbs over 10 mV (a 60, 80, 100, 120 mV/dec pair)
    decades = [0.01 / s for s in (0.060, 0.080, 0.100, 0.120)]
    steps = _placed(decades, 0, position)
    vgs_v = 0.01 * np.arange(len(steps) + 1)
    ids_a = 1e-12 * 10.0 ** np.concatenate([[0.0], np.cumsum(steps)])
    assert physics.swing(vgs_v, ids_a) == pytest.approx(0.060, rel=1e-9)


def test_swing_skips_a_falling_pair_rather_than_taking_it_as_the_steepest():
    # a pair where the current falls has a negative dV/dlog I: it is no swing
    vgs_v = np.array([0.0, 0.01, 0.02, 0.03])
    ids_a = np.array([1e-12, 1e-11, 5e-12, 5e-11])          # 10 mV/dec, falling, 10 mV/dec
    assert physics.swing(vgs_v, ids_a) == pytest.approx(0.01, rel=1e-9)


# -- the first crossing of a current: the crossing pair at the front, then at the back

@pytest.mark.parametrize("position", POSITIONS)
def test_vgs_at_current_takes_the_first_rising_crossing(position):
    target_a = 1e-8
    if position == "first":      # crosses between points 0 and 1, dips, crosses again between 2 and 3
        ids_a = np.array([1e-9, 1e-7, 1e-9, 1e-7])
        want_v = 0.0 + 0.1 * 0.5
    else:                        # stays below until the last pair
        ids_a = np.array([1e-10, 2e-10, 1e-9, 1e-7])
        want_v = 0.2 + 0.1 * 0.5
    vgs_v = np.array([0.0, 0.1, 0.2, 0.3])
    assert physics.vgs_at_current(vgs_v, ids_a, target_a) == pytest.approx(want_v, abs=1e-12)


# -- fit_drive: the worst |model Ieff / measured Ieff - 1| over the supplies

def _drive_true():
    return physics.DriveParams(0.48, 280.0, 1.1e7, 0.25, 0.05, 1.35, 27.0)


K_BUMP = 4              # the 1.08 V supply: the one measured 6 % high, inside the range


@pytest.mark.parametrize("position", POSITIONS)
def test_fit_drive_reports_the_worst_supply(position):
    p = _drive_true()
    ih = physics.drive_current(SUPPLIES_V, SUPPLIES_V / 2, W_UM, L_UM, COX_F_PER_CM2, p)
    il = physics.drive_current(SUPPLIES_V / 2, SUPPLIES_V, W_UM, L_UM, COX_F_PER_CM2, p)
    ih, il = ih.copy(), il.copy()
    ih[K_BUMP] *= 1.06
    il[K_BUMP] *= 1.06
    order = _placed(list(range(len(SUPPLIES_V))), K_BUMP, position)
    vdd, ih, il = SUPPLIES_V[order], ih[order], il[order]
    f = physics.fit_drive(vdd, ih, il, W_UM, L_UM, COX_F_PER_CM2, p.n, 27.0, vt_guess=0.5)
    rel = np.abs(physics.drive_ieff(vdd, W_UM, L_UM, COX_F_PER_CM2, f.params) / (0.5 * (ih + il)) - 1.0)
    at = 0 if position == "first" else len(vdd) - 1
    assert int(np.argmax(rel)) == at and rel[at] > 2 * np.sort(rel)[-2]    # the set-up
    assert f.worst_ieff_rel == pytest.approx(rel[at], rel=1e-9)
    assert f.worst_ieff_rel > 0.01


# -- fit_drive_joint: the worst over the temperatures of the worst over the supplies

def _joint_true():
    return physics.DriveTemperatureModel(
        {"vt_v": 0.48, "dvt_dt_v_per_k": -0.7e-3, "mu_cm2": 280.0, "mu_exp": 1.3, "vsat_cm_s": 1.1e7,
         "dvsat_dt_cm_s_per_k": -1.5e4, "theta_per_v": 0.25, "dtheta_dt_per_v_k": 0.0, "eta": 0.05,
         "deta_dt_per_k": 1e-4}, 1.35, 1e-3)


@pytest.mark.parametrize("t_position", POSITIONS)
@pytest.mark.parametrize("v_position", POSITIONS)
def test_joint_fit_reports_the_worst_temperature_and_supply(t_position, v_position):
    true = _joint_true()
    temps_c = [-40.0, 27.0, 85.0, 125.0]
    k_t = 2                                            # 85 C carries the bump
    order_v = _placed(list(range(len(SUPPLIES_V))), K_BUMP, v_position)
    vdd = SUPPLIES_V[order_v]
    data = []
    for t in _placed(temps_c, k_t, t_position):
        q = true.params(t)
        ih = physics.drive_current(vdd, vdd / 2, W_UM, L_UM, COX_F_PER_CM2, q)
        il = physics.drive_current(vdd / 2, vdd, W_UM, L_UM, COX_F_PER_CM2, q)
        if t == temps_c[k_t]:
            at_v = 0 if v_position == "first" else len(vdd) - 1
            ih, il = ih.copy(), il.copy()
            ih[at_v] *= 1.06
            il[at_v] *= 1.06
        data.append((t, vdd, ih, il))
    f = physics.fit_drive_joint(data, W_UM, L_UM, COX_F_PER_CM2, 1.35, 1e-3, dict(true.coef))
    rel = np.array([np.abs(physics.drive_ieff(v, W_UM, L_UM, COX_F_PER_CM2, f.model.params(t)) / (0.5 * (ih + il))
                           - 1.0) for t, v, ih, il in data])
    at_t = 0 if t_position == "first" else len(data) - 1
    at_v = 0 if v_position == "first" else len(vdd) - 1
    assert np.unravel_index(int(np.argmax(rel)), rel.shape) == (at_t, at_v)    # the set-up
    per_t = rel.max(axis=1)
    assert per_t[at_t] > 2 * np.sort(per_t)[-2] and rel[at_t, at_v] > 2 * np.sort(rel[at_t])[-2]
    assert f.worst_ieff_rel == pytest.approx(rel[at_t, at_v], rel=1e-9)


# -- the floors of the temperature model's parameters (vsat >= 1e3 cm/s, theta, eta >= 0)

FLOORS = {  # parameter: (its floor, its slope's name, a slope of a typical size per K)
    "vsat_cm_s": (1e3, "dvsat_dt_cm_s_per_k", 1e4),
    "theta_per_v": (0.0, "dtheta_dt_per_v_k", 1e-3),
    "eta": (0.0, "deta_dt_per_k", 1e-4),
}


@pytest.mark.parametrize("name", list(FLOORS))
def test_temperature_model_floors_hold_on_both_sides(name):
    """Each parameter, linear in T, is held at its floor where the line would go below it
    and is the line's value above it: the line here meets its floor at 27 - 50 = -23 C."""
    floor, slope_name, slope = FLOORS[name]
    coef = {**_joint_true().coef, name: floor + 50.0 * slope, slope_name: slope}
    m = physics.DriveTemperatureModel(coef, 1.35, 1e-3)
    assert getattr(m.params(77.0), name) == pytest.approx(floor + 100.0 * slope, rel=1e-12)
    assert getattr(m.params(-73.0), name) == floor


# ================================================================== devices/extraction.py

def _sweep(vgs_max_v: float, gm_id_last: bool) -> Sweep:
    """A sweep of the drive model (n-type, 1 um x 0.13 um, 27 C) on a 10 mV gate grid from
    0 V. On the smooth curve gm/ID peaks at the first interior point (weak inversion).
    gm_id_last: the |VDS| = 0.05 V curve's last interior point is pushed down to 1 nA and
    its neighbours set 1 uA/V apart in gm, so that gm/ID peaks there instead while the
    largest gm (VT) stays where it was."""
    p = physics.DriveParams(0.48, 280.0, 1.1e7, 0.25, 0.05, 1.35, 27.0)
    w, l = 1.0, 0.13
    vgs = np.round(np.arange(0.0, vgs_max_v + 1e-9, 0.01), 6)
    curves = {vds: physics.drive_current(vgs, vds, w, l, COX_F_PER_CM2, p) for vds in (0.05, 0.1, 1.2)}
    if gm_id_last:
        lin = curves[0.05].copy()
        lin[-2] = 1e-9                         # a near-zero current ...
        lin[-1] = lin[-3] + 2 * 0.01 * 1e-6     # ... between neighbours 1 uA/V apart in gm
        curves[0.05] = lin
    ih = physics.drive_current(SUPPLIES_V, SUPPLIES_V / 2, w, l, COX_F_PER_CM2, p)
    il = physics.drive_current(SUPPLIES_V / 2, SUPPLIES_V, w, l, COX_F_PER_CM2, p)
    return Sweep(DeviceKey("nokit_nmos", "n", w, l, 27.0), vgs, curves, SUPPLIES_V.copy(), ih, il, "nokit")


def _extract(sw: Sweep):
    return extract_point(sw, vt_vds_v=0.05, vds_ss_v=0.1, vds_sat_v=1.2, supplies_v=tuple(SUPPLIES_V),
                         cox=COX_F_PER_CM2)


@pytest.mark.parametrize("position", POSITIONS)
def test_extraction_takes_the_greatest_gm_over_id(position):
    sw = _sweep(1.7, gm_id_last=position == "last")
    v, i = sw.vgs_v, sw.idvg(0.05)
    gm_id = np.array([(i[k + 1] - i[k - 1]) / (v[k + 1] - v[k - 1]) / i[k] for k in range(1, len(v) - 1)])
    at = 0 if position == "first" else len(gm_id) - 1
    assert int(np.argmax(gm_id)) == at and gm_id[at] > np.sort(gm_id)[-2]          # the set-up
    assert gm_id[at] > 10 * np.min(gm_id)
    pt = _extract(sw)
    assert pt.gm_over_id_max_per_v == pytest.approx(gm_id[at], rel=1e-12)


@pytest.mark.parametrize("vgs_max_v, where", [(1.7, "interior"), (1.2, "last")])
def test_extraction_reads_idsat_at_the_nearest_gate_point(vgs_max_v, where):
    """IDSAT is the |VDS| = 1.2 V curve at the gate point nearest 1.2 V (kit spec A.b1),
    inside the sweep and at its last point. The sweep starts at VGS = 0, so 1.2 V is never
    its first point."""
    sw = _sweep(vgs_max_v, gm_id_last=False)
    k = int(round(1.2 / 0.01))
    assert (k == len(sw.vgs_v) - 1) == (where == "last")
    pt = _extract(sw)
    w_um = sw.key.w_um
    assert pt.idsat_a_per_um == pytest.approx(sw.idvg(1.2)[k] / w_um, rel=1e-12)
    # the nearest point's current, not a neighbour's
    assert pt.idsat_a_per_um != pytest.approx(sw.idvg(1.2)[k - 1] / w_um, rel=1e-6)


# ================================================================== devices/tempco.py

class _P:   # the fields of a DevicePoint that coefficient() reads
    def __init__(self, t, y):
        self.device, self.polarity, self.w_um, self.l_um, self.temperature_c, self.y = "nokit_nmos", "n", 1.0, 0.13, t, y


# eight temperatures: a point off the line at either end then keeps the largest residual
# (with five, an end point's leverage pulls the line so near that a neighbour's is larger)
TEMPS_C = [-40.0, -20.0, 0.0, 27.0, 55.0, 85.0, 105.0, 125.0]


def _line_fit(ts, ys):
    """Least-squares line by its normal equations: (intercept at 0, slope)."""
    ts, ys = np.asarray(ts, float), np.asarray(ys, float)
    tm, ym = ts.mean(), ys.mean()
    slope = np.sum((ts - tm) * (ys - ym)) / np.sum((ts - tm) ** 2)
    return ym - slope * tm, slope


@pytest.mark.parametrize("position", POSITIONS)
def test_coefficient_reports_the_worst_residual(position):
    # a line with one point off it: the off point the first temperature, then the last
    t = np.array(TEMPS_C)
    ys = 0.5 - 0.7e-3 * (t - 27.0)
    k = 0 if position == "first" else len(t) - 1
    ys[k] += 0.01
    tc = tempco.coefficient([_P(a, b) for a, b in zip(t, ys)], "vt_v", "linear", "V", lambda p: p.y,
                            (-40.0, 125.0))
    b0, b1 = _line_fit(t, ys)
    res = ys - (b0 + b1 * t)
    assert int(np.argmax(np.abs(res))) == k                                   # the set-up
    assert tc.worst_residual == pytest.approx(abs(res[k]), rel=1e-9)
    assert tc.worst_residual_rel == pytest.approx(np.max(np.abs(res / ys)), rel=1e-9)
    assert tc.worst_residual > 1.5 * np.sort(np.abs(res))[-2]


@pytest.mark.parametrize("position", POSITIONS)
def test_coefficient_worst_relative_residual_is_taken_on_its_own(position):
    """The worst relative residual need not be where the worst absolute one is: a line
    rising from 0.02 (or falling to it), with residuals whose largest lies at 27 C and
    whose largest in proportion lies at the small value, at the first temperature, then
    at the last."""
    t = np.array(TEMPS_C)
    design = np.vstack([np.ones_like(t), t]).T
    k_mid = TEMPS_C.index(27.0)
    shape = np.zeros_like(t)
    shape[[0, -1]], shape[k_mid] = 1.0, -3.0
    res = shape - design @ np.linalg.lstsq(design, shape, rcond=None)[0]    # what a line fit leaves
    res *= 5e-3 / np.max(np.abs(res))
    line = 0.02 + 0.008 * ((t + 40.0) if position == "first" else (125.0 - t))
    ys = line + res
    k_small = 0 if position == "first" else len(t) - 1
    rel = np.abs(res / ys)
    assert int(np.argmax(np.abs(res))) == k_mid and int(np.argmax(rel)) == k_small     # the set-up
    assert rel[k_small] > 5 * rel[k_mid]
    tc = tempco.coefficient([_P(a, b) for a, b in zip(t, ys)], "x", "linear", "V", lambda p: p.y, (-40.0, 125.0))
    assert tc.worst_residual == pytest.approx(abs(res[k_mid]), rel=1e-6)
    assert tc.worst_residual_rel == pytest.approx(rel[k_small], rel=1e-6)


@pytest.mark.parametrize("position", POSITIONS)
def test_power_coefficient_reports_the_worst_residual_in_its_unit(position):
    t = np.array(TEMPS_C)
    ys = 300.0 * ((t + 273.15) / 300.15) ** -1.5
    k = 0 if position == "first" else len(t) - 1
    ys[k] *= 1.05
    tc = tempco.coefficient([_P(a, b) for a, b in zip(t, ys)], "mu_cm2_per_vs", "power", "cm2/Vs",
                            lambda p: p.y, (-40.0, 125.0))
    x = np.log((t + 273.15) / 300.15)
    b0, b1 = _line_fit(x, np.log(ys))
    res = ys - np.exp(b0 + b1 * x)
    assert int(np.argmax(np.abs(res))) == k                                   # the set-up
    assert abs(res[k]) > 1.5 * np.sort(np.abs(res))[-2]
    assert tc.worst_residual == pytest.approx(abs(res[k]), rel=1e-6)
    assert tc.worst_residual_rel == pytest.approx(np.max(np.abs(res / ys)), rel=1e-6)


# ================================================================== devices/report.py

def _tc(device, w, l, name, worst_rel):
    return tempco.TempCoefficient(device, "n" if device.endswith("nmos") else "p", w, l, name, "V", "linear", 27.0,
                                  0.5, -7e-4, -1.4e-3, tuple(TEMPS_C), 0.5 * worst_rel * 0.5, worst_rel * 0.5,
                                  worst_rel, {150.0: {"predicted": 0.4, "measured": 0.41, "error_rel": -0.0244}})


def _jointfit(worst):
    return physics.JointFit(_joint_true(), {}, 0.5 * worst, worst)


def _model(cfg, device, pol, worsts: dict):
    ref = (cfg.device_sweep.reference_w_um, cfg.device_sweep.reference_l_um)
    fits = {g: _jointfit(w) for g, w in worsts.items()}
    return DeviceModel(device, pol, COX_F_PER_CM2, tuple(sorted({g[0] for g in fits})),
                       tuple(sorted({g[1] for g in fits})), fits, (-40.0, 27.0, 125.0), *ref)


def _pb(device, w, l, t, held, worst_id, worst_ieff, worst_idsat=0.003, offered=True):
    return Playback(device, w, l, t, held, worst_id, worst_ieff, 0.001, 0.002, worst_idsat, offered)


GEOS = [(10.0, 0.13), (0.42, 0.26), (0.74, 1.0)]


def _report(cfg, position):
    """The devices' section on made-up points: per device, three geometries whose
    worst values are 3 %, 1 % and 2 % (the 3 % one placed first, then last)."""
    worsts = dict(zip(GEOS, (0.03, 0.01, 0.02)))
    geos = _placed(GEOS, 0, position)
    coefs = [_tc(dev, w, l, "vt_v", worsts[(w, l)]) for dev in ("nokit_nmos", "nokit_pmos") for (w, l) in geos]
    models = {"n": _model(cfg, "nokit_nmos", "n", {g: worsts[g] for g in geos}),
              "p": _model(cfg, "nokit_pmos", "p", {g: worsts[g] / 2 for g in geos})}
    # playback on points the fit never saw: the worst Id (5 %), the worst Ieff (4 %) and the
    # worst IDSAT (6 %) at different points, one first and another last; an in-sample point and
    # one the model is not offered at (between its fitted lengths), larger still, are none of
    # them and sit at the ends; the latter has a line of its own
    worst_id = _pb("nokit_nmos", 0.74, 0.13, 85.0, "W and T", 0.05, 0.01, 0.02)
    middle = _pb("nokit_nmos", 0.74, 0.13, 27.0, "W", 0.02, 0.01, 0.06)
    worst_ieff = _pb("nokit_nmos", 10.0, 0.13, 85.0, "T", 0.01, 0.04, 0.01)
    held = [worst_id, middle, worst_ieff]
    if position == "last":
        held = held[::-1]
    pbs = [_pb("nokit_nmos", 10.0, 0.26, 27.0, "L", 0.30, 0.30, 0.25, offered=False), *held,
           _pb("nokit_nmos", 10.0, 0.13, 27.0, "", 0.20, 0.20, 0.20)]
    ds = DeviceSet([], coefs, models, models, [], pbs)
    return device_report.tables(cfg, ds)


@pytest.mark.parametrize("position", POSITIONS)
def test_report_names_the_worst_coefficient_residual_and_its_geometry(cfg, position):
    lines = _report(cfg, position)
    for dev in ("nokit_nmos", "nokit_pmos"):
        assert f"- {dev} vt_v: worst residual 3.00 % at 10 x 0.13 um" in lines, lines


@pytest.mark.parametrize("position", POSITIONS)
def test_report_gives_the_worst_joint_fit_over_every_geometry(cfg, position):
    lines = _report(cfg, position)
    want = ("- worst Ieff residual of the joint fits over every W x L and fitted temperature: "
            "nokit_nmos 3.00 %, nokit_pmos 1.50 %")
    assert want in lines, lines


@pytest.mark.parametrize("position", POSITIONS)
def test_report_gives_the_worst_held_out_playback(cfg, position):
    lines = _report(cfg, position)
    assert ("- nokit_nmos, points the fit never saw: worst IDSAT 6.0 %, worst Ieff 4.0 %, worst Id 5.0 % "
            "(reported)") in lines, lines
    assert "- nokit_nmos, not offered (between the fitted lengths): worst IDSAT 25.0 %, worst Ieff 30.0 %" in lines
    gate = next(x for x in lines if "Ieff on points the fit never saw" in x)
    assert gate.startswith("- PASS") and "measured 0.04," in gate and "worst nokit_nmos 10 x 0.13 um at 85 C" in gate


# ================================================================== calculator/scaling.py

DRIVE = calculator.Drive("n", "p")
ANCHORS = [Point(v, t) for v in (0.75, 1.14, 1.58) for t in (-40.0, 55.0, 150.0)]
T_MID_C = 55.0
TRUE = np.array([-4.0, 0.4, 0.6, 0.3, 0.5, 0.02])
K_ANCHOR = 1          # Point(0.75, 55.0) is measured off the model (its bump keeps both drive weights > 0)
# (kind, i, j) of the 1 x 2 table in the fit's order: cell_rise[0,0] first ... cell_fall[0,1] the last of
# the delays, whose form is linear in ln d (a transition's ramp constant is found by a search, and
# its refusal is tested in test_anchors.py); the transitions after it fit exactly
FIRST_ENTRY, LAST_ENTRY = ("cell_rise", 0, 0), ("cell_fall", 0, 1)


def _anchor_tables(order, bumps: dict):
    """Anchors of a 1 x 2 table exactly on the model TRUE, but for bumps:
    (kind, i, j) -> factor on the value at ANCHORS[K_ANCHOR]."""
    out = {}
    for p in order:
        x = calculator.features(StandInCurrents(), DRIVE, p.vdd_v, p.temperature_c, T_MID_C)
        base = np.exp(TRUE @ x)
        vals = {k: np.array([[base, 1.1 * base]]) * s for k, s in zip(ArcTable.KINDS, (1.0, 0.9, 0.3, 0.25))}
        if p == ANCHORS[K_ANCHOR]:
            for (kind, i, j), f in bumps.items():
                vals[kind][i, j] *= f
        out[p] = ArcTable("nokit_ff", "CLK", "Q", "rising_edge", "non_unate", (0.02,), (0.001, 0.01), **vals)
    return out


def _expected_residual(order, factor):
    """The worst |fit / anchor - 1| of one entry whose anchor K_ANCHOR is off the model by
    factor, by unbounded least squares in ln d (numpy's lstsq); and where it lies."""
    a = np.array([calculator.features(StandInCurrents(), DRIVE, p.vdd_v, p.temperature_c, T_MID_C) for p in order])
    y = a @ TRUE + np.array([math.log(factor) if p == ANCHORS[K_ANCHOR] else 0.0 for p in order])
    x, *_ = np.linalg.lstsq(a, y, rcond=None)
    assert x[1] > 0 and x[2] > 0        # the drive weights' bounds do not bind: bvls gives the same
    rel = np.abs(np.exp(a @ x - y) - 1.0)
    return float(rel.max()), int(np.argmax(rel))


@pytest.mark.parametrize("anchor_position", POSITIONS)
@pytest.mark.parametrize("entry_position", POSITIONS)
def test_anchor_residual_is_the_worst_anchor_of_the_worst_entry(anchor_position, entry_position):
    order = _placed(ANCHORS, K_ANCHOR, anchor_position)
    big, small = (FIRST_ENTRY, LAST_ENTRY) if entry_position == "first" else (LAST_ENTRY, FIRST_ENTRY)
    calc = calculator.fit(_anchor_tables(order, {big: 1.04, small: 1.01}), StandInCurrents(), DRIVE, 0.05, 9)
    want, at = _expected_residual(order, 1.04)
    assert at == (0 if anchor_position == "first" else len(order) - 1)       # the set-up
    assert want > 2 * _expected_residual(order, 1.01)[0]
    assert calc.anchor_residual_rel == pytest.approx(want, rel=1e-6)


def _limit_case(anchor_position, entry_position):
    order = _placed(ANCHORS, K_ANCHOR, anchor_position)
    entry = FIRST_ENTRY if entry_position == "first" else LAST_ENTRY
    tables = _anchor_tables(order, {entry: 1.04})
    measured = calculator.fit(tables, StandInCurrents(), DRIVE, 1.0, 9).anchor_residual_rel
    return tables, entry, measured


@pytest.mark.parametrize("anchor_position", POSITIONS)
@pytest.mark.parametrize("entry_position", POSITIONS)
def test_anchor_residual_just_under_the_limit_passes(anchor_position, entry_position):
    tables, entry, measured = _limit_case(anchor_position, entry_position)
    assert measured == pytest.approx(_expected_residual(list(tables), 1.04)[0], rel=1e-6)
    for limit in (measured * (1 + 1e-9), measured):      # "within the limit" (calculator/scaling.py) holds its edge
        calc = calculator.fit(tables, StandInCurrents(), DRIVE, limit, 9)
        assert calc.anchor_residual_rel == measured


@pytest.mark.parametrize("anchor_position", POSITIONS)
@pytest.mark.parametrize("entry_position", POSITIONS)
def test_anchor_residual_just_over_the_limit_is_refused(anchor_position, entry_position):
    tables, entry, measured = _limit_case(anchor_position, entry_position)
    limit = measured * (1 - 1e-9)
    with pytest.raises(calculator.AnchorFitError) as e:
        calculator.fit(tables, StandInCurrents(), DRIVE, limit, 9)
    assert e.value.measured == measured and e.value.limit == limit
    kind, i, j = entry
    assert f" {kind}[{i},{j}]: " in str(e.value) and "refused" in str(e.value)


@pytest.mark.parametrize("entry_position", POSITIONS)
def test_per_kind_limit_judges_each_kind_by_its_own_bound(entry_position):
    """A callable bound: the off kind is refused only by its own limit, just under its
    residual; the other kinds' limits are just over their (near-zero) residuals."""
    tables, entry, measured = _limit_case("last", entry_position)
    kind = entry[0]
    loose = calculator.fit(tables, StandInCurrents(), DRIVE, lambda k: measured * (1 + 1e-9) if k == kind else 1e-6, 9)
    assert loose.anchor_residual_rel == measured
    with pytest.raises(calculator.AnchorFitError) as e:
        calculator.fit(tables, StandInCurrents(), DRIVE, lambda k: measured * (1 - 1e-9) if k == kind else 1.0, 9)
    assert e.value.measured == measured and f" {kind}[" in str(e.value)


# ================================================================== characterise/constraints.py

NOM_S = 70e-12
VDD_V = 1.2
KEYS = [(pin, tt, e) for pin in ("GATE", "SCE") for tt in constraints.TIMING_TYPES for e in constraints.EDGES]


def _oracle(boundaries_ns: dict, tried: dict):
    """Stand-ins of _job and run_many: a trial passes when its offset reaches its key's
    boundary. The measures say so in each criterion's own terms: a whole pulse or one
    pushed out to 3x the nominal delay (or cut short before CLK falls), a quiet GCLK or
    a full-height glitch."""
    def job(cfg, kit, header, info, p, pin, timing_type, edge, offset_ns, slew_ns, load_pf):
        return (pin, timing_type, edge, offset_ns)

    def run_many(jobs, stage=None):
        out = []
        for pin, tt, edge, off in jobs:
            if edge is None:
                out.append(SimpleNamespace(measures={"d_test": NOM_S, "t_out_fall": 3.1e-9, "t_clk_fall": 3e-9,
                                                     "peak": VDD_V}))
                continue
            ok = off >= boundaries_ns[(pin, tt, edge)]
            tried.setdefault((pin, tt, edge), []).append((off, ok))
            if constraints.wants_whole_pulse(tt, edge):
                runt = pin == "SCE"        # SCE's failures cut the pulse short, GATE's push it out
                m = {"d_test": NOM_S if ok or runt else 3 * NOM_S,
                     "t_out_fall": 3.1e-9 if ok or not runt else 2.9e-9, "t_clk_fall": 3e-9, "peak": VDD_V}
            else:
                m = {"d_test": NOM_S, "t_out_fall": 3.1e-9, "t_clk_fall": 3e-9, "peak": 0.0 if ok else VDD_V}
            out.append(SimpleNamespace(measures=m))
        return out
    return job, run_many


def _bisect(cfg, monkeypatch, keys, boundaries_ns):
    tried: dict = {}
    job, run_many = _oracle(boundaries_ns, tried)
    monkeypatch.setattr(constraints, "_job", job)
    monkeypatch.setattr(constraints, "run_many", run_many)
    got = constraints.bisect_constraints(cfg, None, None, SimpleNamespace(name="nokit_slgcp_1"), Point(VDD_V, 25.0),
                                         keys, 0.02, 0.001)
    return got, tried


@pytest.mark.parametrize("position", POSITIONS)
def test_bisection_returns_the_least_passing_offset(cfg, monkeypatch, position):
    """Boundaries from just inside the failing end to just inside the passing end of the
    bracket [-period/4, +period/4], a negative hold among them; the key nearest the
    failing end placed first, then last. Each value is the least offset tried that
    passed; it lies at or above the boundary, within the resolution."""
    q = cfg.period_ns / 4
    res = constraints.RESOLUTION_NS
    values = [-q + 0.4 * res, q - 0.4 * res, -0.123, 0.0371, -0.0005, 0.2, -q / 2, q / 3]
    keys = KEYS if position == "first" else KEYS[::-1]
    bounds = dict(zip(keys, values))
    got, tried = _bisect(cfg, monkeypatch, keys, bounds)
    assert list(got) == keys
    for k in keys:
        b, v = bounds[k], got[k]
        passed = [o for o, ok in tried[k] if ok]
        failed = [o for o, ok in tried[k] if not ok]
        assert v == min(passed), (k, v, passed)
        assert max(failed) < b <= v, (k, b, v)
        assert v - max(failed) <= res, (k, v, max(failed))


@pytest.mark.parametrize("where, says", [("above", "fails at the passing end"),
                                         ("below", "passes at the failing end")])
def test_bisection_refuses_a_bracket_that_does_not_hold(cfg, monkeypatch, where, says):
    q = cfg.period_ns / 4
    bounds = {k: 0.0 for k in KEYS}
    bounds[KEYS[-1]] = q + 0.01 if where == "above" else -q - 0.01
    with pytest.raises(constraints.ConstraintError, match=says):
        _bisect(cfg, monkeypatch, KEYS, bounds)


def test_halvings_reach_the_resolution_and_never_go_negative():
    assert constraints.halvings(2.0, 0.001) == 11            # 2 ns / 2^11 < 1 ps <= 2 ns / 2^10
    assert constraints.halvings(0.001, 0.001) == 0
    assert constraints.halvings(0.0004, 0.001) == 0          # narrower than the resolution already


def test_criteria_edges_on_each_side():
    # whole: GCLK's delay at most 1.10 x nominal; quiet: GCLK's peak below 10 % of VDD
    assert constraints.pulse_whole(1.10 * NOM_S, NOM_S, 3.1e-9, 3e-9)
    assert not constraints.pulse_whole(1.10 * NOM_S * (1 + 1e-9), NOM_S, 3.1e-9, 3e-9)
    assert constraints.pulse_whole(0.5 * NOM_S, NOM_S, 3.1e-9, 3e-9)
    assert not constraints.pulse_whole(NOM_S, NOM_S, 3e-9, 3e-9)
    assert constraints.stays_low(0.0, VDD_V) and constraints.stays_low(0.1 * VDD_V * (1 - 1e-9), VDD_V)
    assert not constraints.stays_low(0.1 * VDD_V, VDD_V)


# ================================================================== liberty/writer.py



def _names(g: reader.Group):
    yield from g.attrs
    yield from g.complex
    for s in g.groups:
        yield s.kind
        yield from _names(s)


def test_liberty_writes_no_max_or_min_attribute(tmp_path):
    """The writer writes no max_capacitance, max_transition, min_pulse_width or any other
    max_*/min_* limit: the file's only extremes are the ones the tables carry. A writer
    that gains one needs its own test of the value, extreme first and last."""
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "sg13g2_stdcell.lef").write_text("MACRO nokit_dfrbp_1\n  SIZE 7.2 BY 3.78 ;\nEND nokit_dfrbp_1\n")
    info = CellInfo("nokit_dfrbp_1", "flop", ("CLK", "D"), {"Q": "IQ"}, clock="CLK", data="D",
                    ff={"state": ["IQ", "IQN"], "next_state": "D", "clocked_on": "CLK"})
    v = np.array([[0.1, 0.2], [0.15, 0.3]])
    arc = ArcTable("nokit_dfrbp_1", "CLK", "Q", "rising_edge", "non_unate", (0.02, 0.1), (0.001, 0.01),
                   v, 0.9 * v, 0.5 * v, 0.4 * v)
    content = writer.LibraryContent("nokit_lib", Corner("nokit_typ", "typ", 1.2, 25.0),
                                     [CellData(info, [arc], {"CLK": 0.002, "D": 0.0015})])
    path = writer.write_liberty(tmp_path / "nokit.lib", content, HEADER, SimpleNamespace(stdcell_dir=tmp_path))
    names = set(_names(reader.read_liberty(path)))
    assert {"cell_rise", "capacitance", "timing_type"} <= names           # the reader saw the file
    assert not {n for n in names if n.startswith(("max_", "min_"))}, names
    # and no branch of the writer (the latch, the clock gate) has one in its text
    src = "".join(inspect.getsource(f) for f in (writer.write_liberty, writer._cell, writer._state_group,
                                                 writer._table))
    assert not re.findall(r"\b(?:max|min)_\w+\s*:", src)


# ------------------------------------------------------------------ where the worst is, when the allowance's terms differ

def _mixed_refs(cfg):
    """Two references, one where the relative term sets the held-out allowance and one
    where the absolute term does: (big_ns, small_ns)."""
    lim = cfg.limits
    return 100 * lim.heldout_worst_abs_ns / lim.heldout_worst_rel, 0.1 * lim.heldout_worst_abs_ns / lim.heldout_worst_rel


def _mixed_errors(cfg, position):
    """A 2 x 2 reference and prediction: the worst (0.95 allowances) on a small reference
    (absolute term) at the first or the last entry, 0.8 allowances on a big one (relative
    term). An allowance of min(rel * |ref|, abs) would name the big one."""
    lim = cfg.limits
    big, small = _mixed_refs(cfg)
    w = (0, 0) if position == "first" else (1, 1)
    b = (0, 1) if position == "first" else (0, 0)
    ref = np.full((2, 2), big)
    ref[w] = small
    pred = ref.copy()
    pred[w] += 0.95 * lim.heldout_worst_abs_ns
    pred[b] -= 0.8 * lim.heldout_worst_rel * big
    return ref, pred, w


@pytest.mark.parametrize("position", POSITIONS)
def test_held_out_class_gate_names_the_worst_by_its_own_allowance(cfg, position):
    from zavsat.calculator import heldout
    ref, pred, (i, j) = _mixed_errors(cfg, position)
    p = Point(1.2, 25.0)

    def table(cell_rise):
        z = np.ones((2, 2))
        return ArcTable("c", "CLK", "Q", "rising_edge", "non_unate", (0.1, 0.2), (0.01, 0.02), cell_rise, z, z, z)

    g = heldout.class_gates(cfg, {p: (table(pred), table(ref))}, "c CLK->Q")[0]
    assert g and g.measured == pytest.approx(0.95)
    assert g.detail.endswith(f"table point {i * 2 + j}")


@pytest.mark.parametrize("position", POSITIONS)
def test_liberty_table_gate_names_the_worst_by_its_own_allowance(cfg, position):
    from zavsat.liberty import entries
    lim = cfg.limits
    ref, pred, (i, j) = _mixed_errors(cfg, position)
    slews, loads = (0.02, 0.1), (0.001, 0.02)
    (g,) = entries.table_gates("c CLK->Q cell_rise", (np.array(slews), np.array(loads), pred), 1.0, 1.0,
                               slews, loads, ref, lim.heldout_worst_rel, lim.heldout_worst_abs_ns)
    assert g and g.measured == pytest.approx(0.95)
    assert f"worst at slew {slews[i]:g} ns, load {loads[j]:g} pF" in g.detail


@pytest.mark.parametrize("position", POSITIONS)
def test_a_zero_allowance_is_refused_naming_its_item(position):
    from zavsat import gates
    ref = [0.0, 0.3, 0.4] if position == "first" else [0.3, 0.4, 0.0]
    with pytest.raises(ValueError, match=f"zero allowance at item {0 if position == 'first' else 2} "):
        gates.worst_error([0.1, 0.3, 0.4], ref, 0.05, 0.0, "g")


# ------------------------------------------------------------------ a session's largest current, judged physical

@pytest.mark.parametrize("position", POSITIONS)
def test_a_session_with_one_unphysical_current_is_refused(cfg, position):
    """The largest drain current of a session's curves, wherever it is, is judged against
    5 mA per um of width: one curve over it (the first |VDS| or the last) refuses the session."""
    from zavsat.devices import sweep
    vds = sweep.vds_list(cfg)
    key = DeviceKey(cfg.nmos, "n", 10.0, 0.13, 27.0)
    vg = np.linspace(0.0, 1.5, 16)
    ok_i = 1e-4 * vg

    def result(bad):
        data = {sweep._fname(v): np.column_stack([vg, ok_i * (1 + 0.01 * k)]) for k, v in enumerate(vds)}
        if bad:
            v = vds[0] if position == "first" else vds[-1]
            data[sweep._fname(v)] = np.column_stack([vg, np.where(vg > 1.4, 6e-3 * key.w_um, 1e-4 * vg)])
        data["ieff.dat"] = np.column_stack([vg, 1e-4 * vg, 0.5e-4 * vg])
        return SimpleNamespace(data=data.__getitem__, folder="/nowhere/session")

    assert sweep.parse_session(cfg, key, result(False)).key == key
    with pytest.raises(ValueError, match="unphysical drain current"):
        sweep.parse_session(cfg, key, result(True))


def test_the_weff_sessions_are_at_the_shortest_leff_length(cfg):
    """WEFF's spec geometries (A.h1) are run at the shortest of LEFF's lengths (A.g1)."""
    from zavsat.devices.spec import spec_sessions
    l_min = min(cfg.device_sweep.leff_lengths_um)
    want = {(w, l) for w, l in cfg.device_grid.spec_geometries_um if l == l_min and w != 10.0}
    assert want, "the configuration has a narrow spec geometry at the shortest LEFF length"
    got = {(w, l) for _, _, w, l in spec_sessions(cfg)}
    assert want <= got
    assert all((10.0, l) in got for l in cfg.device_sweep.leff_lengths_um)


# ------------------------------------------------------------------ a scan flop's two data paths

def _anchor_set(scale_at=None, f=1.0):
    """Tables at two points, every entry 0.3 ns, except scale_at = (point index, kind):
    that table's entry [1, 0] times f."""
    pts = [Point(0.75, -40.0), Point(1.58, 150.0)]
    out = {}
    for k, p in enumerate(pts):
        t = {kind: np.full((2, 2), 0.3) for kind in ArcTable.KINDS}
        if scale_at and scale_at[0] == k:
            t[scale_at[1]][1, 0] *= f
        out[p] = ArcTable("c", "CLK", "Q", "rising_edge", "non_unate", (0.1, 0.2), (0.01, 0.02),
                          *(t[kind] for kind in ArcTable.KINDS))
    return out


@pytest.mark.parametrize("position", POSITIONS)
def test_path_difference_is_the_greatest_over_points_and_kinds(position):
    from zavsat import library
    at = (0, "cell_rise") if position == "first" else (1, "fall_transition")
    assert library.path_difference(_anchor_set(), _anchor_set(at, 1.07)) == pytest.approx(0.07)
    assert library.path_difference(_anchor_set(), _anchor_set(at, 0.93)) == pytest.approx(0.07)


@pytest.mark.parametrize("position", POSITIONS)
def test_worst_path_difference_over_outputs_and_paths(position):
    """Two outputs, three data paths: the one path that differs by 7 % (on the first
    output's second path or the last output's last path) sets the figure."""
    from zavsat import library
    outs, paths = ["Q", "Q_N"], [SimpleNamespace(name=n) for n in ("D", "SCD", "SCE")]
    odd = ("Q", "SCD") if position == "first" else ("Q_N", "SCE")
    anchors = {(o, p.name): _anchor_set((1, "cell_fall"), 1.07) if (o, p.name) == odd else _anchor_set()
               for o in outs for p in paths}
    assert library.worst_path_difference(anchors, outs, paths) == pytest.approx(0.07)


# ------------------------------------------------------------------ whether a scan flop's paths merge

def _path_tables(f=1.0, out="Q", at=(1, "cell_fall", (1, 0)), base=0.25):
    """Tables at two points, every entry base ns, except the entry at = (point index, kind,
    (slew index, load index)), times f."""
    pts = [Point(0.75, -40.0), Point(1.58, 150.0)]
    found = {}
    for n, p in enumerate(pts):
        t = {kind: np.full((2, 2), base) for kind in ArcTable.KINDS}
        if n == at[0]:
            t[at[1]][at[2]] *= f
        found[p] = ArcTable("c", "CLK", out, "rising_edge", "non_unate", (0.1, 0.2), (0.01, 0.02),
                            *(t[kind] for kind in ArcTable.KINDS))
    return found


def _scaled(t: ArcTable, f: float) -> ArcTable:
    """t with every entry of every kind times f."""
    from dataclasses import replace
    return replace(t, **{kind: t.table(kind) * f for kind in ArcTable.KINDS})


def _two_paths(scd_over_d: float, scd_first: bool, outs=("Q", "Q_N"), at=(1, "cell_fall", (1, 0))):
    """anchors and paths of a scan flop whose SCD path's entry at is scd_over_d times its D
    path's (every other entry equal), with the SCD path given first or second."""
    d, scd = SimpleNamespace(name="D"), SimpleNamespace(name="SCD")
    anchors = {}
    for out in outs:
        anchors[(out, "D")] = _path_tables(out=out)
        anchors[(out, "SCD")] = _path_tables(scd_over_d, out, at)
    return anchors, list(outs), [scd, d] if scd_first else [d, scd]


@pytest.mark.parametrize("scd_first", [False, True])
@pytest.mark.parametrize("scd_slower", [True, False])
@pytest.mark.parametrize("side, merge", [(1 + 1e-9, False), (1 - 1e-9, True)])
def test_paths_merge_just_within_the_limit_either_way_and_in_either_order(cfg, scd_first, scd_slower, side, merge):
    """The paths differ by limit * side, larger over smaller, less one: the SCD path slower
    (SCD = D (1 + d)) or faster (D = SCD (1 + d)), given first or second: the same verdict."""
    limit = cfg.limits.heldout_worst_rel
    d = limit * side
    anchors, outs, paths = _two_paths(1 + d if scd_slower else 1 / (1 + d), scd_first)
    from zavsat import library
    assert library.worst_path_difference(anchors, outs, paths) == pytest.approx(d, rel=1e-12)
    assert library.paths_merge(anchors, outs, paths, limit) is merge


@pytest.mark.parametrize("scd_first", [False, True])
def test_paths_exactly_at_the_limit_merge(scd_first):
    """0.25 ns against 0.265625 ns: a difference of exactly 1/16, with no rounding."""
    from zavsat import library
    anchors, outs, paths = _two_paths(1.0625, scd_first)
    assert library.worst_path_difference(anchors, outs, paths) == 0.0625
    assert library.paths_merge(anchors, outs, paths, 0.0625) is True
    assert library.paths_merge(anchors, outs, paths, np.nextafter(0.0625, 0.0)) is False


@pytest.mark.parametrize("scd_first", [False, True])
def test_paths_that_one_direction_alone_would_merge_stay_apart(cfg, scd_first):
    """SCD = D / 1.051: relative to D the difference is 4.85 %, within 5 %; the D table as a
    prediction of the SCD path is 5.1 % off: the paths stay apart."""
    from zavsat import library
    limit = cfg.limits.heldout_worst_rel
    anchors, outs, paths = _two_paths(1 / (1 + 1.02 * limit), scd_first)
    assert library.path_difference(anchors[("Q", "D")], anchors[("Q", "SCD")]) < limit
    assert library.paths_merge(anchors, outs, paths, limit) is False


@pytest.mark.parametrize("odd", ["output", "entry", "point"])
@pytest.mark.parametrize("side, merge", [(1 + 1e-9, False), (1 - 1e-9, True)])
def test_one_output_or_one_entry_decides_the_merge(cfg, odd, side, merge):
    """Every table of both paths agrees except one: Q_N's (the other output) entry (1, 0) of
    cell_fall at the second point, or Q's entry (0, 1) of rise_transition, or Q's whole
    first point; that one item, just past or just within the limit, decides."""
    from zavsat import library
    limit = cfg.limits.heldout_worst_rel
    f = 1 + limit * side
    anchors, outs, paths = _two_paths(1.0, False)
    if odd == "output":
        anchors[("Q_N", "SCD")] = _path_tables(f, "Q_N", (1, "cell_fall", (1, 0)))
    elif odd == "entry":
        anchors[("Q", "SCD")] = _path_tables(f, "Q", (0, "rise_transition", (0, 1)))
    else:
        anchors[("Q", "SCD")] = {p: _scaled(t, f) if n == 0 else t
                                 for n, (p, t) in enumerate(_path_tables(1.0, "Q").items())}
    assert library.paths_merge(anchors, outs, paths, limit) is merge


def test_a_single_data_path_has_nothing_to_merge(cfg):
    from zavsat import library
    anchors, outs, paths = _two_paths(1.0, False)
    assert library.paths_merge(anchors, outs, paths[:1], cfg.limits.heldout_worst_rel) is False


@pytest.mark.parametrize("limit", [0.0, -0.05, float("nan"), float("inf"), "five", None])
def test_paths_merge_refuses_a_limit_that_is_not_a_positive_number(limit):
    from zavsat import library
    anchors, outs, paths = _two_paths(1.0, False)
    with pytest.raises(ValueError, match="paths_merge: the limit"):
        library.paths_merge(anchors, outs, paths, limit)


@pytest.mark.parametrize("garble", ["no SCD tables", "a point gone", "an entry not run", "no output"])
def test_paths_merge_refuses_anchors_it_cannot_compare(cfg, garble):
    from zavsat import library
    anchors, outs, paths = _two_paths(1.0, False)
    if garble == "no SCD tables":
        del anchors[("Q_N", "SCD")]
    elif garble == "a point gone":
        anchors[("Q", "SCD")].pop(Point(1.58, 150.0))
    elif garble == "an entry not run":
        anchors[("Q", "SCD")][Point(0.75, -40.0)].cell_rise[0, 1] = np.nan
    else:
        outs = []
    with pytest.raises(ValueError):
        library.paths_merge(anchors, outs, paths, cfg.limits.heldout_worst_rel)


@pytest.mark.filterwarnings("ignore:divide by zero:RuntimeWarning")
@pytest.mark.parametrize("zero_on", ["D", "SCD"])
def test_paths_whose_difference_is_not_finite_stay_apart(cfg, zero_on):
    """A zero delay on one path only: an infinite difference, never a merge."""
    from zavsat import library
    anchors, outs, paths = _two_paths(1.0, False)
    anchors[("Q", zero_on)][Point(0.75, -40.0)].cell_rise[0, 0] = 0.0
    assert not np.isfinite(library.worst_path_difference(anchors, outs, paths))
    assert library.paths_merge(anchors, outs, paths, cfg.limits.heldout_worst_rel) is False


# ------------------------------------------------------------------ the reference's pin capacitance

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_charge_integrates_the_current_until_the_crossing(edge):
    """A source current that grows linearly in time, i = a + b (t - t0), into a pin whose
    voltage ramps through the threshold: the capacitance is the charge up to the crossing
    over the step, a (t1 - t0) + b (t1 - t0)^2 / 2, computed here in plain arithmetic."""
    from zavsat.reference import pin_caps
    t = np.linspace(0.0, 10e-9, 1001) + 3.3e-12      # samples off the events' times
    vdd, lv = 1.2, 0.6
    t0 = 1.05e-9
    ramp = np.clip((t - 2e-9) / 2e-9, 0.0, 1.0) * vdd          # crosses 0.6 V at 3 ns
    vin = ramp if edge == "rise" else vdd - ramp
    a, b = 2e-6, 4e2                                            # A, A/s
    i = a + b * (t - t0)
    step = lv if edge == "rise" else -(vdd - lv)
    dt = 3e-9 - t0
    want_pf = (a * dt + b * dt ** 2 / 2) / step * 1e12
    got = pin_caps.pin_charge_pf(t, vin, i, t0, lv, edge, step)
    assert got == pytest.approx(want_pf, rel=1e-4)
