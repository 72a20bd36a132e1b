"""Every gate has a case just past its limit, on each side and of each kind, that must fail."""
import numpy as np
import pytest

from zavsat import gates
from zavsat.devices.physics import idsat_vsat

EPS = 1e-6


def test_worst_error_relative_side(cfg):
    lim = cfg.limits
    ref = np.array([0.4, 0.5])        # relative allowance dominates (5 % of 0.4 ns = 20 ps)
    for sign in (+1, -1):
        ok = ref * (1 + sign * (lim.heldout_worst_rel - EPS))
        bad = ref * (1 + sign * (lim.heldout_worst_rel + EPS))
        assert gates.worst_error(ok, ref, lim.heldout_worst_rel, lim.heldout_worst_abs_ns)
        assert not gates.worst_error(bad, ref, lim.heldout_worst_rel, lim.heldout_worst_abs_ns)


def test_worst_error_absolute_side(cfg):
    lim = cfg.limits
    ref = np.array([0.01, 0.02])      # absolute allowance dominates (2 ps > 5 % of 20 ps)
    for sign in (+1, -1):
        ok = ref + sign * (lim.heldout_worst_abs_ns - EPS)
        bad = ref + sign * (lim.heldout_worst_abs_ns + EPS)
        assert gates.worst_error(ok, ref, lim.heldout_worst_rel, lim.heldout_worst_abs_ns)
        assert not gates.worst_error(bad, ref, lim.heldout_worst_rel, lim.heldout_worst_abs_ns)


def test_worst_error_one_bad_point_fails(cfg):
    lim = cfg.limits
    ref = np.full(8, 0.3)
    pred = ref.copy()
    pred[5] *= 1 + lim.heldout_worst_rel + EPS
    assert not gates.worst_error(pred, ref, lim.heldout_worst_rel, lim.heldout_worst_abs_ns)


@pytest.mark.parametrize("name", ["path_worst_rel", "dcalc_vs_calculator_rel"])
def test_worst_rel_both_sides(cfg, name):
    lim = getattr(cfg.limits, name)
    ref = np.array([1.0, 2.0])
    for sign in (+1, -1):
        assert gates.worst_rel(ref * (1 + sign * (lim - EPS)), ref, lim, name)
        assert not gates.worst_rel(ref * (1 + sign * (lim + EPS)), ref, lim, name)


def test_shipped_median_both_sides(cfg):
    lim = cfg.limits.shipped_median_rel_plain
    ref = np.ones(5)
    for sign in (+1, -1):
        assert gates.median_rel(ref * (1 + sign * (lim - EPS)), ref, lim, "m")
        assert not gates.median_rel(ref * (1 + sign * (lim + EPS)), ref, lim, "m")


def test_shipped_upper_ratio(cfg):
    r = cfg.limits.shipped_plain_upper_ratio
    ref = np.array([0.2, 0.3])
    assert gates.upper_ratio(ref * (r - EPS), ref, r, "u")
    assert not gates.upper_ratio(ref * (r + EPS), ref, r, "u")
    # the bound is one-sided: far below the shipped value is the median gate's business
    assert gates.upper_ratio(ref * 0.5, ref, r, "u")


def test_pin_cap_entry_gate(cfg):
    lim = cfg.pin_cap_rel
    for sign in (+1, -1):
        assert gates.worst_rel([2.0 * (1 + sign * (lim - EPS))], [2.0], lim, "c")
        assert not gates.worst_rel([2.0 * (1 + sign * (lim + EPS))], [2.0], lim, "c")
    assert not gates.worst_rel([4.0], [2.0], lim, "c")   # a factor of 2


def test_worked_value_limits_have_both_sides(cfg):
    lim = cfg.limits
    i = idsat_vsat(0.5, 1e-4, 50e-7, 2.3e-6, 300, 1e7)
    assert gates.within_abs(i, lim.idsat_50nm_a, lim.idsat_50nm_tol_a)
    for sign in (+1, -1):
        assert not gates.within_abs(lim.idsat_50nm_a + sign * (lim.idsat_50nm_tol_a + 1e-9),
                                    lim.idsat_50nm_a, lim.idsat_50nm_tol_a)
        assert not gates.within_abs(lim.vt_extract_v + sign * (lim.vt_extract_tol_v + 1e-6),
                                    lim.vt_extract_v, lim.vt_extract_tol_v)
        assert not gates.within_abs(lim.swing_v_per_dec + sign * 2 * lim.swing_tol_v_per_dec,
                                    lim.swing_v_per_dec, lim.swing_tol_v_per_dec)
        assert not gates.within_rel(1 + sign * (lim.gm_over_id_rel + EPS), 1.0, lim.gm_over_id_rel)
        assert not gates.within_rel(1 + sign * (lim.square_law_10um_rel + EPS), 1.0, lim.square_law_10um_rel)


def _pairs(missing=None, bad=None):
    """Held-out pairs on a 2 x 2 table at three points; one reference entry nan or off."""
    from zavsat.tables import ArcTable, Point
    out = {}
    for k, p in enumerate([Point(0.7, -40.0), Point(1.2, 25.0), Point(1.65, 150.0)]):
        ref = np.full((2, 2), 0.3 + 0.1 * k)
        pred = ref.copy()
        if missing == k:
            ref[1, 0] = np.nan
        if bad == k:
            pred[0, 1] *= 1.2
        tabs = [ArcTable("c", "CLK", "Q", "rising_edge", "non_unate", (0.1, 0.2), (0.01, 0.02),
                         *(t.copy() for _ in range(4))) for t in (pred, ref)]
        out[p] = tuple(tabs)
    return out


@pytest.mark.parametrize("entries", [None, [(1, 0)], [(1, 0), (0, 1)]])
def test_a_missing_reference_entry_fails_the_heldout_gate(cfg, entries):
    from zavsat import heldout
    assert all(heldout.class_gates(cfg, _pairs(), "c CLK->Q", None, entries))
    gs = heldout.class_gates(cfg, _pairs(missing=1), "c CLK->Q", None, entries)
    assert not any(gs) and all(g.measured == float("inf") and "missing" in g.detail for g in gs)


def test_an_entry_not_asked_for_may_be_missing(cfg):
    from zavsat import heldout
    assert all(heldout.class_gates(cfg, _pairs(missing=1), "c CLK->Q", None, [(0, 1)]))


def test_one_point_off_among_many_fails_the_heldout_gate(cfg):
    from zavsat import heldout
    gs = heldout.class_gates(cfg, _pairs(bad=2), "c CLK->Q", None, None)
    assert not any(gs) and "1.65 V, 150 C, table point 1" in gs[0].detail
    assert all(heldout.class_gates(cfg, _pairs(bad=2), "c CLK->Q", None, [(1, 0)]))


def test_a_missing_reference_entry_fails_the_spines_heldout_gate(cfg):
    from zavsat import spine
    assert spine.heldout_gate(cfg, _pairs())
    assert not spine.heldout_gate(cfg, _pairs(missing=0))
    assert not spine.heldout_gate(cfg, _pairs(bad=0))
