"""Every gate has a case just past its limit, on each side and of each kind, that must fail,
and just inside, that must pass; a single item off among several fails a gate over several
items (a median's excepted: that is what a median is for); the worst (least, greatest)
figure is found wherever it lies, first or last; and input the gate cannot judge (none,
not finite, of sizes that do not match) is refused or fails, never passes.

Limits are the specification's, read from cfg.limits (and the project's own from cfg)."""
import re

import numpy as np
import pytest

from zavsat import gates
from zavsat.devices.physics import DriveParams, drive_current

pytestmark = pytest.mark.unit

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
    # the worked value through the product's drive model: VGS - VT = 0.5 V, theta = eta = 0
    i = drive_current(0.8, 1.0, 1.0, 0.05, 2.3e-6, DriveParams(0.3, 300.0, 1e7, 0.0, 0.0, 1.0, 27.0))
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
    from zavsat.calculator import heldout
    assert all(heldout.class_gates(cfg, _pairs(), "c CLK->Q", None, entries))
    gs = heldout.class_gates(cfg, _pairs(missing=1), "c CLK->Q", None, entries)
    assert not any(gs) and all(g.measured == float("inf") and "missing" in g.detail for g in gs)


def test_an_entry_not_asked_for_may_be_missing(cfg):
    from zavsat.calculator import heldout
    assert all(heldout.class_gates(cfg, _pairs(missing=1), "c CLK->Q", None, [(0, 1)]))


def test_one_point_off_among_many_fails_the_heldout_gate(cfg):
    from zavsat.calculator import heldout
    gs = heldout.class_gates(cfg, _pairs(bad=2), "c CLK->Q", None, None)
    assert not any(gs) and "1.65 V, 150 C, table point 1" in gs[0].detail
    assert all(heldout.class_gates(cfg, _pairs(bad=2), "c CLK->Q", None, [(1, 0)]))


def test_a_missing_reference_entry_fails_the_library_heldout_gate(cfg):
    from zavsat import library
    assert library.heldout_gate(cfg, _pairs())
    assert not library.heldout_gate(cfg, _pairs(missing=0))
    assert not library.heldout_gate(cfg, _pairs(bad=0))


# ------------------------------------------------------------------ helpers

ENDS = ["first", "last"]


def _placed(worst, others, where):
    """worst put first or last among others (a list)."""
    return [worst, *others] if where == "first" else [*others, worst]


def _allow(cfg, ref_ns):
    """The held-out allowance of a reference delay: max(rel * |ref|, abs)."""
    lim = cfg.limits
    return np.maximum(lim.heldout_worst_rel * np.abs(np.asarray(ref_ns, float)), lim.heldout_worst_abs_ns)


def _ref_for(cfg, term):
    """A reference delay (ns) whose allowance is the relative term (ten times the crossover
    abs/rel) or the absolute term (a tenth of it)."""
    lim = cfg.limits
    cross = lim.heldout_worst_abs_ns / lim.heldout_worst_rel
    return 10 * cross if term == "rel" else 0.1 * cross


def _worst_error(cfg, pred, ref, name="heldout"):
    lim = cfg.limits
    return gates.worst_error(pred, ref, lim.heldout_worst_rel, lim.heldout_worst_abs_ns, name)


def _detail_figures(g):
    """(worst relative error, worst absolute error ns) printed in worst_error's detail."""
    m = re.search(r"worst relative error ([-+0-9.eE]+|inf|nan), worst absolute ([-+0-9.eE]+) ns", g.detail)
    assert m, g.detail
    return float(m.group(1)), float(m.group(2))


# ------------------------------------------------------------------ worst_error (held-out, entries)

@pytest.mark.parametrize("where", ENDS)
def test_worst_error_reports_its_worst_point_wherever_it_lies(cfg, where):
    # error/allowance 1.2 at the small reference, 0.4 .. 0.8 elsewhere; the worst relative
    # error is at the small reference too, the worst absolute error at the largest one
    ref = np.array(_placed(_ref_for(cfg, "abs"), [0.2, 0.3, 0.4], where))
    factor = np.array(_placed(1.2, [-0.4, 0.6, -0.8], where))
    dev = factor * _allow(cfg, ref)
    g = _worst_error(cfg, ref + dev, ref)
    assert not g
    assert g.measured == pytest.approx(1.2, rel=1e-9)
    rel_w, abs_w = _detail_figures(g)
    assert rel_w == pytest.approx(max(abs(d) / r for d, r in zip(dev, ref)), rel=1e-3)
    assert abs_w == pytest.approx(max(abs(d) for d in dev), rel=1e-3)


@pytest.mark.parametrize("term", ["rel", "abs"])
@pytest.mark.parametrize("side", [+1, -1])
def test_worst_error_one_point_off_among_many(cfg, term, side):
    """One point of eight just past its allowance (above or below the reference, where the
    relative or the absolute term sets it) fails; just inside passes."""
    ref = _ref_for(cfg, term) * np.linspace(0.5, 1.5, 8)
    for k, ok in ((0, True), (3, False), (7, True), (7, False)):
        pred = ref.copy()
        pred[k] += side * (1 - EPS if ok else 1 + EPS) * _allow(cfg, ref[k])
        assert bool(_worst_error(cfg, pred, ref)) is ok, (k, ok)


def test_worst_error_allowance_is_the_larger_term(cfg):
    """At a small reference an error within the absolute term passes, however large
    relative to the reference; at a large one the absolute term adds nothing to the
    relative one."""
    small, large = _ref_for(cfg, "abs"), _ref_for(cfg, "rel")
    lim = cfg.limits
    assert _worst_error(cfg, [small + lim.heldout_worst_abs_ns * (1 - EPS)], [small])
    assert not _worst_error(cfg, [large * (1 + lim.heldout_worst_rel) + EPS], [large])


@pytest.mark.parametrize("pred, ref, why", [
    ([], [], "nothing to compare"),
    ([1.0], [1.0, 1.1, 0.9, 1.0], "1 values against 4"),
    ([1.0, 1.0, 1.0, 1.0], [1.0], "4 values against 1"),
    ([1.0, np.nan], [1.0, 1.0], "not finite"),
    ([1.0, 1.0], [np.inf, 1.0], "not finite"),
    ([1.0, 1.0], [1.0, np.nan], "not finite"),
    ([[1.0, 2.0], [1.0]], [1.0, 2.0, 3.0], "not arrays of numbers"),
])
@pytest.mark.parametrize("gate", ["worst_error", "worst_rel", "median_rel", "upper_ratio"])
def test_every_gate_refuses_input_it_cannot_judge(cfg, gate, pred, ref, why):
    lim = cfg.limits
    call = {"worst_error": lambda: gates.worst_error(pred, ref, lim.heldout_worst_rel, lim.heldout_worst_abs_ns,
                                                     "the gate"),
            "worst_rel": lambda: gates.worst_rel(pred, ref, lim.path_worst_rel, "the gate"),
            "median_rel": lambda: gates.median_rel(pred, ref, lim.shipped_median_rel_plain, "the gate"),
            "upper_ratio": lambda: gates.upper_ratio(pred, ref, lim.shipped_plain_upper_ratio, "the gate")}[gate]
    with pytest.raises(ValueError, match=f"^the gate: .*{re.escape(why)}"):
        call()


def test_a_median_of_one_value_against_four_is_refused_not_broadcast(cfg):
    with pytest.raises(ValueError, match="shipped median: 1 values against 4 references"):
        gates.median_rel([1.0], [1, 1.1, 0.9, 1], cfg.limits.shipped_median_rel_plain, "shipped median")


def test_a_relative_gate_refuses_a_zero_reference(cfg):
    lim = cfg.limits
    for f in (gates.worst_rel, gates.median_rel):
        with pytest.raises(ValueError, match="^g: reference at item 1 is zero"):
            f([1.0, 0.0, 1.0], [1.0, 0.0, 1.0], lim.path_worst_rel, "g")
    with pytest.raises(ValueError, match="^g: bound at item 0 is not positive"):
        gates.upper_ratio([0.1, 0.1], [-0.2, 0.2], lim.shipped_plain_upper_ratio, "g")
    with pytest.raises(ValueError, match="^g: a zero allowance"):
        gates.worst_error([0.0], [0.0], lim.heldout_worst_rel, 0.0, "g")
    # a zero reference has an allowance when the absolute term is there
    assert gates.worst_error([0.0, lim.heldout_worst_abs_ns * (1 - EPS)], [0.0, 0.0],
                             lim.heldout_worst_rel, lim.heldout_worst_abs_ns, "g")


@pytest.mark.parametrize("bad", [np.nan, -0.01, np.inf, "five"])
def test_a_gate_refuses_a_limit_that_is_no_limit(cfg, bad):
    lim = cfg.limits
    for call in (lambda: gates.worst_rel([1.0], [1.0], bad, "g"),
                 lambda: gates.median_rel([1.0], [1.0], bad, "g"),
                 lambda: gates.upper_ratio([1.0], [1.0], bad, "g"),
                 lambda: gates.worst_error([1.0], [1.0], bad, lim.heldout_worst_abs_ns, "g"),
                 lambda: gates.worst_error([1.0], [1.0], lim.heldout_worst_rel, bad, "g")):
        with pytest.raises(ValueError, match="^g: "):
            call()


# ------------------------------------------------------------------ worst_rel (path, dcalc, pin caps)

@pytest.mark.parametrize("where", ENDS)
def test_worst_rel_reports_the_worst_wherever_it_lies(cfg, where):
    lim = cfg.limits.path_worst_rel
    ref = np.array([1.0, 2.0, 3.0, 4.0])
    err = np.array(_placed(1.5 * lim, [0.2 * lim, -0.5 * lim, 0.9 * lim], where))
    g = gates.worst_rel(ref * (1 + err), ref, lim, "p")
    assert not g and g.measured == pytest.approx(1.5 * lim)


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("k", [0, 4])
def test_worst_rel_one_item_off_among_many(cfg, side, k):
    lim = cfg.limits.dcalc_vs_calculator_rel
    ref = np.linspace(0.1, 0.5, 5)
    for ok in (True, False):
        pred = ref.copy()
        pred[k] *= 1 + side * (lim - EPS if ok else lim + EPS)
        assert bool(gates.worst_rel(pred, ref, lim, "d")) is ok


# ------------------------------------------------------------------ median_rel (shipped tables)

@pytest.mark.parametrize("where", ENDS)
@pytest.mark.parametrize("n", [5, 4])
def test_median_is_the_middle_of_the_sorted_errors(cfg, where, n):
    """Unequal errors, the largest first or last, the middle position not the median's:
    the gate reads the median (0.5 of the limit), neither the worst nor the least nor the mean."""
    lim = cfg.limits.shipped_median_rel_plain
    others = [0.1, 0.2, 0.9, 0.5] if n == 5 else [0.1, 0.4, 0.6]
    ref = np.linspace(0.2, 0.6, n)
    err = np.array(_placed(3.0, others, where)) * lim
    g = gates.median_rel(ref * (1 + err), ref, lim, "m")
    assert g and g.measured == pytest.approx(0.5 * lim)


@pytest.mark.parametrize("side", [+1, -1])
def test_median_just_past_its_limit_on_unequal_items(cfg, side):
    """Three of five just past the limit (above or below the reference) fail the median;
    two, with the rest well inside, do not: one or two items far off are not its business."""
    lim = cfg.limits.shipped_median_rel_plain
    ref = np.linspace(0.2, 0.6, 5)
    for n_off, ok in ((3, False), (2, True)):
        err = np.array([lim + EPS] * n_off + [0.3 * lim] * (5 - n_off))
        assert bool(gates.median_rel(ref * (1 + side * err), ref, lim, "m")) is ok
        err = np.array([lim - EPS] * n_off + [0.3 * lim] * (5 - n_off))
        assert gates.median_rel(ref * (1 + side * err), ref, lim, "m")
    # a single item far off, over or under, leaves the median where it was
    err = np.array([0.0, 0.1, 5.0 * side, 0.2, 0.1]) * lim
    assert gates.median_rel(ref * (1 + err), ref, lim, "m")


# ------------------------------------------------------------------ upper_ratio (shipped bound)

@pytest.mark.parametrize("where", ENDS)
def test_upper_ratio_reports_the_greatest_ratio_wherever_it_lies(cfg, where):
    r = cfg.limits.shipped_plain_upper_ratio
    bound = np.array([0.2, 0.3, 0.4, 0.5])
    q = np.array(_placed(r + 0.05, [0.5, 0.9, 0.7], where))
    g = gates.upper_ratio(q * bound, bound, r, "u")
    assert not g and g.measured == pytest.approx(r + 0.05)


@pytest.mark.parametrize("k", [0, 3])
def test_upper_ratio_one_item_over_fails_and_below_is_no_limit(cfg, k):
    """One item just past ratio x bound fails, just inside passes. A ratio below 1 is no
    limit of this gate: an item far below its bound passes (the median gate's business)."""
    r = cfg.limits.shipped_plain_upper_ratio
    bound = np.array([0.2, 0.3, 0.4, 0.5])
    for q, ok in ((r + EPS, False), (r - EPS, True), (0.01, True)):
        value = 0.9 * bound
        value[k] = q * bound[k]
        assert bool(gates.upper_ratio(value, bound, r, "u")) is ok, q


# ------------------------------------------------------------------ inside_range (kit spec)

@pytest.mark.parametrize("lo, hi", [(0.43, 0.55), (None, -9.0), (2.0, None), (-1.0, -1.0)])
def test_inside_range_both_sides_and_the_side_it_prints(lo, hi):
    eps = 1e-9
    if lo is not None:
        g = gates.inside_range(lo - eps, lo, hi, "x")
        assert not g and g.limit == lo
        assert gates.inside_range(lo + (eps if hi != lo else 0.0), lo, hi, "x")
    if hi is not None:
        g = gates.inside_range(hi + eps, lo, hi, "x")
        assert not g and g.limit == hi
        assert gates.inside_range(hi - (eps if hi != lo else 0.0), lo, hi, "x")
    if lo is not None and hi is not None and lo < hi:
        # the printed limit is the nearer side, whichever is first
        assert gates.inside_range(lo + 0.1 * (hi - lo), lo, hi, "x").limit == lo
        assert gates.inside_range(hi - 0.1 * (hi - lo), lo, hi, "x").limit == hi


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_inside_range_fails_a_value_not_measured(value):
    for lo, hi in ((0.43, 0.55), (None, None), (None, 1.0), (0.0, None)):
        assert not gates.inside_range(value, lo, hi, "x")


def test_inside_range_refuses_bounds_that_are_no_range():
    with pytest.raises(ValueError, match="^x: lower bound 0.55 above upper bound 0.43"):
        gates.inside_range(0.5, 0.55, 0.43, "x")
    with pytest.raises(ValueError, match="^x: upper bound is not a number"):
        gates.inside_range(0.5, 0.43, float("nan"), "x")
    with pytest.raises(ValueError, match="^x: lower bound is not a number"):
        gates.inside_range(0.5, float("nan"), None, "x")


def _spec_row(measured, lo, hi):
    from zavsat.devices.spec import SpecRow
    return SpecRow("VTN10x013", "V", measured, lo, 0.49, hi, "VDS = 0.05 V", (10.0, 0.13))


@pytest.mark.parametrize("lo, hi", [(0.43, 0.55), (None, 0.55), (0.43, None)])
def test_kit_spec_row_gate_both_sides(lo, hi):
    eps = 1e-9
    for v, ok in ((0.43 - eps, lo is None), (0.43 + eps, True), (0.55 - eps, True), (0.55 + eps, hi is None),
                  (float("nan"), False)):
        row = _spec_row(v, lo, hi)
        assert bool(row.gate()) is ok and row.inside is ok, v
        assert "kit spec VTN10x013 (VDS = 0.05 V, 10 x 0.13 um) in" in row.gate().name


# -------------------------------------------------------------- the held-out gates: calculator/heldout.py, library.py

def _points():
    from zavsat.tables import Point
    return [Point(0.7, -40.0), Point(1.2, 25.0), Point(1.65, 150.0)]


def _tables(cfg, ref_ns, off=()):
    """Held-out pairs (prediction, reference) on a 2 x 2 table at three (VDD, T) points,
    every entry of every kind at point k referenced at ref_ns * (1 + 0.25 k) and predicted
    there, except off: items (point index, kind, (i, j), f) predicted f held-out
    allowances away from the reference."""
    from zavsat.tables import ArcTable
    out = {}
    for k, p in enumerate(_points()):
        ref = {kind: np.full((2, 2), ref_ns * (1 + 0.25 * k)) for kind in ArcTable.KINDS}
        pred = {kind: t.copy() for kind, t in ref.items()}
        for at, kind, (i, j), f in off:
            if at == k:
                pred[kind][i, j] += f * float(_allow(cfg, ref[kind][i, j]))
        out[p] = tuple(ArcTable("c", "CLK", "Q", "rising_edge", "non_unate", (0.1, 0.2), (0.01, 0.02),
                                *(t[kind] for kind in ArcTable.KINDS)) for t in (pred, ref))
    return out


@pytest.mark.parametrize("where", ENDS)
def test_class_gate_reports_the_worst_and_where_it_is(cfg, where):
    """Unequal errors in cell_fall: the worst (1.3 allowances) at the first point's first
    entry or the last point's last; the least (0) elsewhere."""
    from zavsat.calculator import heldout
    small = [(1, "cell_fall", (0, 1), 0.5), (1, "cell_fall", (1, 0), -0.7), (2, "cell_fall", (0, 0), 0.2)]
    worst = (0, "cell_fall", (0, 0), -1.3) if where == "first" else (2, "cell_fall", (1, 1), 1.3)
    gs = heldout.class_gates(cfg, _tables(cfg, _ref_for(cfg, "rel"), _placed(worst, small, where)),
                             "c CLK->Q")
    by = dict(zip(("cell_rise", "cell_fall", "rise_transition", "fall_transition"), gs))
    assert all(by[k] for k in by if k != "cell_fall")
    g = by["cell_fall"]
    assert not g and g.measured == pytest.approx(1.3)
    p = _points()[worst[0]]
    assert g.detail.endswith(f"worst at {p.vdd_v:g} V, {p.temperature_c:g} C, table point "
                             f"{worst[2][0] * 2 + worst[2][1]}")


@pytest.mark.parametrize("term", ["rel", "abs"])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("kind", ["cell_rise", "fall_transition"])
def test_class_gate_one_entry_off_among_many(cfg, term, side, kind):
    """One entry of twelve just past its allowance, over or under the reference, where the
    relative or the absolute term sets it, fails its class alone; just inside passes."""
    from zavsat.calculator import heldout
    for f, ok in ((1 - EPS, True), (1 + EPS, False)):
        gs = heldout.class_gates(cfg, _tables(cfg, _ref_for(cfg, term), [(1, kind, (1, 0), side * f)]),
                                 "c CLK->Q")
        assert [bool(g) for g in gs] == [ok or k != kind for k in
                                         ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]


def test_class_gates_fail_input_they_cannot_judge(cfg):
    """A prediction that is not finite, tables of different shapes, an entry outside the
    table, no point at all: each class fails (a gate with an infinite figure), none passes."""
    from zavsat.calculator import heldout
    from zavsat.tables import ArcTable
    ok = _tables(cfg, 0.3)
    p = _points()[2]
    nan = dict(ok)
    nan[p] = (ArcTable(**{**ok[p][0].__dict__, "cell_rise": np.array([[0.3, np.nan], [0.3, 0.3]])}), ok[p][1])
    small = dict(ok)
    small[p] = (ArcTable(**{**ok[p][0].__dict__, "cell_rise": np.full((1, 2), 0.5)}), ok[p][1])
    assert all(heldout.class_gates(cfg, ok, "c"))
    g = heldout.class_gates(cfg, nan, "c")[0]
    assert not g and g.measured == float("inf") and "not finite" in g.detail
    g = heldout.class_gates(cfg, small, "c")[0]
    assert not g and g.measured == float("inf") and "(1, 2)" in g.detail
    assert not any(heldout.class_gates(cfg, ok, "c", None, [(2, 0)]))
    assert not any(heldout.class_gates(cfg, ok, "c", None, [(-1, 0)]))
    assert not any(heldout.class_gates(cfg, {}, "c"))
    assert not any(heldout.class_gates(cfg, ok, "c", None, []))


@pytest.mark.parametrize("where", ENDS)
def test_library_heldout_gate_reads_the_worst_over_every_kind(cfg, where):
    from zavsat import library
    small = [(1, "cell_fall", (0, 1), 0.5), (1, "rise_transition", (1, 0), -0.7)]
    worst = (0, "cell_rise", (0, 0), -1.3) if where == "first" else (2, "fall_transition", (1, 1), 1.3)
    g = library.heldout_gate(cfg, _tables(cfg, _ref_for(cfg, "rel"), _placed(worst, small, where)))
    assert not g and g.measured == pytest.approx(1.3)


@pytest.mark.parametrize("term", ["rel", "abs"])
@pytest.mark.parametrize("side", [+1, -1])
def test_library_heldout_gate_one_entry_off(cfg, term, side):
    from zavsat import library
    for f, ok in ((1 - EPS, True), (1 + EPS, False)):
        g = library.heldout_gate(cfg, _tables(cfg, _ref_for(cfg, term), [(2, "cell_fall", (0, 1), side * f)]))
        assert bool(g) is ok


def test_library_heldout_gate_fails_input_it_cannot_judge(cfg):
    from zavsat import library
    from zavsat.tables import ArcTable
    ok = _tables(cfg, 0.3)
    p = _points()[0]
    nan = dict(ok)
    nan[p] = (ArcTable(**{**ok[p][0].__dict__, "fall_transition": np.full((2, 2), np.inf)}), ok[p][1])
    big = dict(ok)
    big[p] = (ok[p][0], ArcTable(**{**ok[p][1].__dict__, "cell_rise": np.full((3, 2), 0.3)}))
    assert library.heldout_gate(cfg, ok)
    for pairs, why in ((nan, "not finite"), (big, "(3, 2)"), ({}, "no held-out points")):
        g = library.heldout_gate(cfg, pairs)
        assert not g and g.measured == float("inf") and why in g.detail


def _signed_pairs(cfg, worst_at, sign):
    """Reference 0.4 ns everywhere; relative errors +1 %, -3 %, +1.5 %, -2 % over each table,
    and sign * 9 % at worst_at (point index, kind, (i, j))."""
    from zavsat.tables import ArcTable
    pairs = {}
    for k, p in enumerate(_points()):
        ref = {kind: np.full((2, 2), 0.4) for kind in ArcTable.KINDS}
        pred = {}
        for kind in ArcTable.KINDS:
            e = np.array([[0.01, -0.03], [0.015, -0.02]])
            if worst_at[0] == k and worst_at[1] == kind:
                e[worst_at[2]] = sign * 0.09
            pred[kind] = ref[kind] * (1 + e)
        pairs[p] = tuple(ArcTable("c", "CLK", "Q", "rising_edge", "non_unate", (0.1, 0.2), (0.01, 0.02),
                                  *(t[kind] for kind in ArcTable.KINDS)) for t in (pred, ref))
    return pairs


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("where", ENDS)
def test_heldout_summary_worst_and_where_wherever_it_lies(cfg, where, sign):
    """The summary's worst relative error is the largest in magnitude, with its sign, over
    every point and at its own temperature, first or last."""
    from zavsat.calculator import heldout
    at = (0, "cell_rise", (0, 0)) if where == "first" else (2, "cell_rise", (1, 1))
    p = _points()[at[0]]
    rows = [r for r in heldout.summary(cfg, _signed_pairs(cfg, at, sign)) if r["class"] == "cell_rise"]
    for r in rows:
        if r["temperature_c"] in ("all", f"{p.temperature_c:g}"):
            assert r["worst_rel"] == pytest.approx(sign * 0.09)
            assert r["worst_at"] == f"{p.vdd_v:g} V {p.temperature_c:g} C #{at[2][0] * 2 + at[2][1]}"
        else:
            assert r["worst_rel"] == pytest.approx(-0.03) and r["worst_at"].endswith(" #1")


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("where", ENDS)
@pytest.mark.parametrize("in_arc", [0, 1])
def test_heldout_histogram_titles_the_worst(cfg, monkeypatch, tmp_path, where, sign, in_arc):
    """A class of two arcs, the worst error in the first or the second, at the first or the
    last point, of either sign: its row's title names it, with its arc; the other kinds'
    titles keep the table's own worst, -3 %. A class without held-out arcs has no row."""
    from zavsat.calculator import heldout
    from zavsat import figures
    shown = []
    monkeypatch.setattr(figures, "save_figure", lambda fig, path: shown.append([a.get_title() for a in fig.axes]))
    at = (0, "rise_transition", (0, 1)) if where == "first" else (2, "rise_transition", (1, 1))
    plain = _signed_pairs(cfg, (99, "none", (0, 0)), sign)
    arcs = [("arc A", plain), ("arc B", plain)]
    arcs[in_arc] = (arcs[in_arc][0], _signed_pairs(cfg, at, sign))
    heldout.class_histograms(tmp_path / "h.png", {"flop CK->Q": arcs, "latch D->Q": []}, "t")
    p = _points()[at[0]]
    (titles,) = shown
    assert len(titles) == 4
    assert titles[2] == (f"flop CK->Q, rise_transition (2 arcs)\nworst {sign * 9.0:+.2f} % at {p.vdd_v:g} V "
                         f"{p.temperature_c:g} C, arc {'AB'[in_arc]}")
    assert all("worst -3.00 %" in t for t in titles[:2] + titles[3:])


def test_worst_of_refuses_errors_without_their_points():
    from zavsat.calculator import heldout
    with pytest.raises(ValueError, match="worst_of: 0 errors against 0 points"):
        heldout.worst_of([], [])
    with pytest.raises(ValueError, match="worst_of: 2 errors against 1 points"):
        heldout.worst_of([(None, 0)], [0.1, 0.2])


# ------------------------------------------------------------------ the in-sample playback gate

def _sweeps(supplies_v, idvg_err=None, ieff_err=None, vt_v=0.4, sign=1.0):
    """Playback data: Id-Vg at each supply and the (IH, IL) sweep over the supply, model =
    transistor, except idvg_err {(supply index, VGS V): model/transistor - 1} and ieff_err
    {supply index: model/transistor - 1 of IH and IL}."""
    idvg = []
    for n, v in enumerate(supplies_v):
        vg = np.round(np.arange(0.0, v + 1e-9, 0.01), 6)
        i_tr = 1e-4 * np.maximum(vg - vt_v, 0.0) ** 1.3 + 1e-9
        i_m = i_tr.copy()
        for (m, at), e in (idvg_err or {}).items():
            if m == n:
                i_m[np.argmin(np.abs(vg - at))] *= 1 + e
        idvg.append(sign * np.column_stack([vg, i_tr, i_m]))
    sup = np.round(np.arange(min(supplies_v), max(supplies_v) + 1e-9, 0.01), 6)
    ih, il = 2e-4 * sup ** 2, 0.6e-4 * sup ** 2
    ih_m, il_m = ih.copy(), il.copy()
    for n, e in (ieff_err or {}).items():
        k = int(np.argmin(np.abs(sup - supplies_v[n])))
        ih_m[k] *= 1 + e
        il_m[k] *= 1 + e
    return idvg, sign * np.column_stack([sup, ih, ih_m, il, il_m])


def _playback(cfg, name, held="", **err):
    from zavsat.devices.playback import Playback, worst_figures
    sup = cfg.device_grid.supplies_v
    idvg, ieff = _sweeps(sup, **err)
    return Playback(name, 0.74, 0.13, 27.0, held, *worst_figures(sup, 0.4, idvg, ieff))


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("supply", [0, -1])
def test_in_sample_playback_gate_one_point_off(cfg, side, supply):
    """One supply of one in-sample playback just past the Ieff limit (model above or below
    the transistor) fails; just inside passes; a held-out playback far off is not in it."""
    from zavsat.devices.playback import in_sample_gate
    lim = cfg.playback_ieff_in_sample_rel
    n = len(cfg.device_grid.supplies_v)
    for e, ok in ((lim - EPS, True), (lim + EPS, False)):
        pbs = [_playback(cfg, "a", ieff_err={n // 2: 0.3 * lim}),
               _playback(cfg, "b", ieff_err={supply % n: side * e}),
               _playback(cfg, "c"),
               _playback(cfg, "held", held="W", ieff_err={0: 10 * lim})]
        g = in_sample_gate(cfg, pbs)
        assert bool(g) is ok and g.measured == pytest.approx(e, rel=1e-6)
        assert g.limit == lim and "3 in-sample points" in g.name and "worst b " in g.detail


@pytest.mark.parametrize("where", ENDS)
def test_in_sample_playback_gate_reports_the_worst_wherever_it_lies(cfg, where):
    from zavsat.devices.playback import Playback, in_sample_gate
    lim = cfg.playback_ieff_in_sample_rel
    pb = [Playback(f"d{n}", 0.74, 0.13, t, "", 0.0, e, 0.0, 0.0)
          for n, (t, e) in enumerate(_placed((125.0, 1.4 * lim), [(-40.0, 0.2 * lim), (27.0, 0.7 * lim)], where))]
    g = in_sample_gate(cfg, pb)
    assert not g and g.measured == pytest.approx(1.4 * lim) and g.detail == "(worst d" + \
        f"{0 if where == 'first' else 2} 0.74 x 0.13 um at 125 C)"


@pytest.mark.parametrize("where", ENDS)
def test_in_sample_playback_gate_fails_a_figure_not_finite(cfg, where):
    from zavsat.devices.playback import Playback, in_sample_gate
    pb = [Playback(f"d{n}", 0.74, 0.13, 27.0, "", 0.0, e, 0.0, 0.0)
          for n, e in enumerate(_placed(float("nan"), [0.001, 0.002], where))]
    g = in_sample_gate(cfg, pb)
    assert not g and np.isnan(g.measured)
    with pytest.raises(ValueError, match="no in-sample playback"):
        in_sample_gate(cfg, [])
    with pytest.raises(ValueError, match="no in-sample playback"):
        in_sample_gate(cfg, [Playback("d", 0.74, 0.13, 27.0, "W", 0.0, 0.0, 0.0, 0.0)])


@pytest.mark.parametrize("where", ENDS)
def test_playback_figures_are_the_worst_over_every_supply(cfg, where):
    """Each figure is the greatest |model/transistor - 1| over the supplies, its extreme at
    the first or the last supply, with the sign of the error either way (a pMOS's currents
    are negative); an Id-Vg error below VT + 0.2 V does not count."""
    from zavsat.devices.playback import worst_figures
    sup = cfg.device_grid.supplies_v
    n = len(sup)
    hi, lo = (0, n - 1) if where == "first" else (n - 1, 0)
    for sign in (1.0, -1.0):
        idvg, ieff = _sweeps(sup, sign=sign, vt_v=0.4,
                             idvg_err={(hi, 0.65): -0.08, (lo, 0.65): 0.01, (n // 2, 0.61): 0.03,
                                       (hi, 0.55): 0.5},
                             ieff_err={hi: -0.07, lo: 0.02, n // 2: 0.04})
        f = worst_figures(sup, 0.4, idvg, ieff)
        assert f == pytest.approx((0.08, 0.07, 0.07, 0.07), rel=1e-6)


def test_playback_figures_keep_what_they_cannot_judge(cfg):
    """A current that is not finite makes its figure so (and the gate fails it), never
    dropped; sweeps that do not match the supplies, none above VT + 0.2 V, or an empty
    supply sweep are refused."""
    from zavsat.devices.playback import worst_figures
    sup = cfg.device_grid.supplies_v
    idvg, ieff = _sweeps(sup, idvg_err={(0, 0.65): 0.01})
    idvg[-1][-1, 2] = np.nan
    f = worst_figures(sup, 0.4, idvg, ieff)
    assert np.isnan(f[0]) and f[1:] == (0.0, 0.0, 0.0)
    idvg, ieff = _sweeps(sup)
    k = int(np.argmin(np.abs(ieff[:, 0] - sup[3])))
    ieff[k, 2] = np.nan
    ieff[k, 4] = np.nan
    f = worst_figures(sup, 0.4, idvg, ieff)
    assert np.isnan(f[1]) and np.isnan(f[2]) and np.isnan(f[3])
    idvg, ieff = _sweeps(sup)
    with pytest.raises(ValueError, match=f"playback: {len(sup) - 1} Id-Vg sweeps for {len(sup)} supplies"):
        worst_figures(sup, 0.4, idvg[:-1], ieff)
    with pytest.raises(ValueError, match="no Id-Vg point"):
        worst_figures(sup, 5.0, idvg, ieff)
    with pytest.raises(ValueError, match="supply sweep .* is empty"):
        worst_figures(sup, 0.4, idvg, np.zeros((0, 5)))


# ------------------------------------------------------------------ the inversion gate and its roots

def _inv_row(target, calc_v, direct_v, slew_ns=0.02, load_pf=0.001, edge="rise"):
    from zavsat.calculator.inversion import Entry, Row
    return Row(Entry(edge, 0, 0), target, slew_ns, load_pf, calc_v, direct_v, None)


def _inv_targets(cfg):
    from zavsat.calculator import inversion
    ts = inversion.targets(cfg)
    return {"cross": ts[0], "local": ts[-1]}


@pytest.mark.parametrize("what", ["cross", "local"])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("k", [0, 3])
def test_inversion_gate_one_entry_off(cfg, what, side, k):
    """One row of four (V_cross, or the locus) with the calculator just past the limit above
    or below the direct sweep fails; just inside passes."""
    from zavsat.calculator import inversion
    lim = cfg.limits.inversion_supply_v
    tg = _inv_targets(cfg)[what]
    for e, ok in ((lim - EPS, True), (lim + EPS, False)):
        rows = [_inv_row(tg, 1.0 + 0.01 * n, 1.0 + 0.01 * n + 0.3 * lim * (-1) ** n, slew_ns=0.01 * (n + 1))
                for n in range(4)]
        rows[k] = _inv_row(tg, 1.1 + side * e, 1.1, slew_ns=0.07)
        g = inversion.inversion_gate(cfg, rows, "x")
        assert bool(g) is ok and g.measured == pytest.approx(e) and g.limit == lim
        assert f"worst {tg.label} rise slew 0.07 ns" in g.detail


@pytest.mark.parametrize("where", ENDS)
def test_inversion_gate_reports_the_worst_and_where_it_is(cfg, where):
    from zavsat.calculator import inversion
    lim = cfg.limits.inversion_supply_v
    tg = _inv_targets(cfg)["local"]
    rows = _placed(_inv_row(tg, 1.0, 1.0 + 1.5 * lim, slew_ns=0.3, load_pf=0.05, edge="fall"),
                   [_inv_row(tg, 1.0, 1.0 + f * lim) for f in (0.1, -0.5, 0.8)], where)
    g = inversion.inversion_gate(cfg, rows, "x")
    assert not g and g.measured == pytest.approx(1.5 * lim)
    assert g.detail.startswith(f"(V; worst {tg.label} fall slew 0.3 ns load 0.05 pF: calculator 1.0000 V")


@pytest.mark.parametrize("where", ENDS)
def test_inversion_gate_fails_a_supply_not_found_or_not_finite(cfg, where):
    from zavsat.calculator import inversion
    tg = _inv_targets(cfg)["cross"]
    for bad in (_inv_row(tg, float("nan"), 1.1), _inv_row(tg, 1.1, float("inf")), _inv_row(tg, None, 1.1),
                _inv_row(tg, 1.1, None)):
        rows = _placed(bad, [_inv_row(tg, 1.0, 1.0), _inv_row(tg, None, None)], where)
        g = inversion.inversion_gate(cfg, rows, "x")
        assert not g and g.measured == float("inf")
    assert _inv_row(tg, None, None).error_v == 0.0
    assert _inv_row(tg, 1.0, 1.02).error_v == pytest.approx(0.02)
    with pytest.raises(ValueError, match="inversion gate: no entries"):
        inversion.inversion_gate(cfg, [], "x")


@pytest.mark.parametrize("refine", [False, True])
@pytest.mark.parametrize("where", ["low", "high"])
def test_first_root_is_the_lowest_of_several(where, refine):
    """Two roots (or a root and a zero sample) at the low end of the supplies, the lower in
    the first interval, or at the high end, the higher in the last: the lower is the answer
    either way, refined by brentq or linearly."""
    from zavsat.calculator import inversion
    vs = np.linspace(0.7, 1.65, 96)
    a, b = (0.7034, 0.7517) if where == "low" else (1.6012, 1.6456)
    g = lambda v: (v - a) * (v - b)         # noqa: E731
    got = inversion.first_root(vs, g(vs), g if refine else None)
    assert got == pytest.approx(a, abs=1e-6 if refine else 1e-3) and got < 0.5 * (a + b)
    # a zero sample above a sign change, then below one
    z = vs[3] if where == "low" else vs[-3]
    for lo_root, hi_root in ((z - 0.025, z), (z, z + 0.025)):
        gz = (vs - lo_root) * (vs - hi_root)
        gz[np.argmin(np.abs(vs - z))] = 0.0
        got = inversion.first_root(vs, gz)
        assert got == pytest.approx(lo_root, abs=1e-9 if lo_root == z else 2e-3)


@pytest.mark.parametrize("vs, gs, why", [
    ([], [], "0 samples at 0 supplies"),
    ([0.7, 0.8, 0.9], [1.0, -1.0], "2 samples at 3 supplies"),
    ([0.7, 0.8, 0.9], [1.0, np.nan, -1.0], "supply 0.8 V is not finite"),
    ([0.7, 0.8, 0.9], [np.inf, 1.0, -1.0], "supply 0.7 V is not finite"),
    ([0.9, 0.8, 0.7], [1.0, -1.0, 1.0], "supplies do not increase"),
])
def test_first_root_refuses_samples_it_cannot_read(vs, gs, why):
    from zavsat.calculator import inversion
    with pytest.raises(ValueError, match=f"^first_root: .*{re.escape(why)}"):
        inversion.first_root(np.array(vs), np.array(gs))


@pytest.mark.parametrize("signs, part", [
    ((+1, -1, +1, -1), (0, 1)),          # three sign changes: the lowest
    ((+1, +1, +1, -1), (2, 3)),          # the only one, in the last part
    ((-1, -1, +1, +1), (1, 2)),
])
def test_narrow_keeps_the_lowest_part_where_the_sign_changes(signs, part):
    from zavsat.calculator import inversion
    from zavsat.calculator.inversion import Entry, Target
    xs = [1.0, 1.01, 1.02, 1.03]
    ys = [s * (0.1 + 0.01 * n) for n, s in enumerate(signs)]
    b = inversion._Bracket(Entry("rise", 0, 0), Target("cross", 125.0, -40.0), xs[0], xs[3], ys[0], ys[3])
    assert inversion.narrow(b, xs[1:3], ys[1:3]) is None
    assert (b.lo_v, b.hi_v, b.g_lo, b.g_hi) == (xs[part[0]], xs[part[1]], ys[part[0]], ys[part[1]])
