"""Where each table entry's anchors go (characterise/anchors.py), and the calculator fitted to anchors
that differ from entry to entry, with the ramp's term of the transitions: plain functions
on stand-in currents, no simulator."""
import numpy as np
import pytest

from zavsat.characterise import anchors
from zavsat.calculator import scaling as calculator
from zavsat.tables import ArcTable, Point
from standins import StandInCurrents

pytestmark = pytest.mark.unit

DRIVE = calculator.Drive("n", "p")
TEMPS = (-40.0, 55.0, 150.0)
HELD_V = (0.70, 0.80, 0.90, 1.00, 1.08, 1.20, 1.32, 1.50, 1.65)
RULE = anchors.Rule((0.75, 1.58), 1.14, TEMPS, (0.85, 1.50), 0.005, 0.010, HELD_V, (-40.0, 125.0), (0.70, 1.65))


# ------------------------------------------------------------------ the middle supply

def test_middle_supply_is_the_mean_of_the_edges_crossings():
    assert anchors.middle_supply(RULE, [1.236, 1.254]) == pytest.approx(1.245)


def test_middle_supply_takes_the_one_edge_that_crosses():
    assert anchors.middle_supply(RULE, [None, 1.262]) == pytest.approx(1.26)


def test_middle_supply_is_the_default_where_no_edge_crosses():
    assert anchors.middle_supply(RULE, [None, None]) == 1.14


@pytest.mark.parametrize("crossings, want", [([1.60, 1.62], 1.49), ([0.71, 0.72], 0.86)])
def test_middle_supply_stays_in_its_range_and_clear_of_the_heldout_supplies(crossings, want):
    """1.50 and 0.85 are the range's ends; 1.50 is a held-out supply and 0.85 lies 10 mV
    from none (0.80, 0.90 are 50 mV off) but the range's lower end is 0.85."""
    got = anchors.middle_supply(RULE, crossings)
    assert got == pytest.approx(want if want != 0.86 else 0.85)


@pytest.mark.parametrize("want_v, placed_v", [(1.318, 1.31), (1.323, 1.33), (1.3250, 1.33), (1.199, 1.19),
                                              (1.0805, 1.09)])
def test_middle_supply_moves_off_a_heldout_supply_to_the_nearest_clear_one(want_v, placed_v):
    got = anchors.middle_supply(RULE, [want_v])
    assert got == pytest.approx(placed_v)
    assert min(abs(got - h) for h in HELD_V) >= RULE.clearance_v - 1e-9


def test_middle_supply_refuses_a_crossing_that_is_not_finite():
    with pytest.raises(ValueError, match="not finite"):
        anchors.middle_supply(RULE, [float("nan"), 1.2])


# ------------------------------------------------------------------ the first fit

T_MID = 55.0
TRUE = np.array([-4.0, 0.55, 0.45, 2.0, 2.0, 0.01])   # a delay whose temperature dependence changes sign


def _delay(coef, v, t):
    return float(np.exp(coef @ calculator.features(StandInCurrents(), DRIVE, v, t, T_MID)))


def _crossing(coef):
    from scipy.optimize import brentq
    return brentq(lambda v: np.log(_delay(coef, v, -40.0)) - np.log(_delay(coef, v, 125.0)), 0.72, 1.64)


def test_the_first_fit_of_the_outer_anchors_predicts_the_crossing_of_the_calculators_form():
    """Six outer anchors of a delay in the calculator's own form: the first fit finds its
    coefficients, and the crossing it predicts is the form's own (found here by brentq on
    the true coefficients, not the first fit's scan)."""
    pts = anchors.outer_points(RULE)
    coef = anchors.first_fit(StandInCurrents(), DRIVE, pts, [_delay(TRUE, p.vdd_v, p.temperature_c) for p in pts],
                             T_MID)
    want = _crossing(TRUE)
    assert 0.8 < want < 1.6
    got = anchors.predicted_crossing(StandInCurrents(), DRIVE, coef, T_MID, RULE)
    assert got == pytest.approx(want, abs=1e-4)


def _tables(points, value_of, n=2, m=2):
    """ArcTables at points: value_of(kind, i, j, point) or None (not run: NaN)."""
    out = {}
    for p in points:
        vals = []
        for kind in ArcTable.KINDS:
            a = np.full((n, m), np.nan)
            for i in range(n):
                for j in range(m):
                    v = value_of(kind, i, j, p)
                    if v is not None:
                        a[i, j] = v
            vals.append(a)
        out[p] = ArcTable("nokit_ff", "CLK", "Q", "rising_edge", "non_unate", (0.02, 0.1)[:n], (0.001, 0.02)[:m],
                          *vals)
    return out


def test_placement_puts_each_entry_at_its_own_crossing():
    """Two entries whose delays cross at different supplies get different middle supplies,
    each near its own crossing (the edges' mean, on the rule's grid)."""
    other = TRUE + np.array([0.0, 0.0, 0.0, 0.8, 0.0, 0.0])         # its crossing moves up
    truth = {(0, 0): TRUE, (0, 1): other}

    def value_of(kind, i, j, p):
        if i != 0:
            return _delay(TRUE, p.vdd_v, p.temperature_c)
        return _delay(truth[(0, j)], p.vdd_v, p.temperature_c) * (1.0 if kind != "cell_fall" else 1.1)

    outer = _tables(anchors.outer_points(RULE), value_of)
    placed = anchors.placement(StandInCurrents(), DRIVE, outer, RULE)
    for j in (0, 1):
        assert placed[(0, j)] == pytest.approx(_crossing(truth[(0, j)]), abs=0.011)
    assert abs(placed[(0, 0)] - placed[(0, 1)]) > 0.02


def test_entry_anchors_runs_the_outer_supplies_then_each_entrys_middle_only():
    asked = []

    def run(pts, entries):
        asked.append((list(pts), entries))
        return _tables(pts, lambda kind, i, j, p: None if entries is not None and (i, j) not in entries[p]
                       else _delay(TRUE + 0.05 * j, p.vdd_v, p.temperature_c))

    got, middles = anchors.entry_anchors(_cfg(), StandInCurrents(), DRIVE, run)
    (outer, all_entries), (mids, per_point) = asked
    assert all_entries is None and set(outer) == set(anchors.outer_points(RULE))
    assert {p.vdd_v for p in mids} == set(middles.values())
    for p in mids:
        assert per_point[p] == sorted(e for e, v in middles.items() if v == p.vdd_v)
    for (i, j), v in middles.items():
        own = calculator.entry_points(got, i, j)
        assert len(own) == 9 and {q.vdd_v for q in own} == {0.75, v, 1.58}


def _cfg():
    from zavsat.config import load_config
    return load_config(None)


def test_the_rule_is_read_from_the_configuration():
    r = anchors.rule(_cfg())
    assert r.outer_v == (0.75, 1.58) and r.default_middle_v == 1.14 and r.temperatures_c == TEMPS
    assert set(HELD_V) <= set(r.heldout_v) and 1.1 in r.heldout_v       # anchors.heldout's supply too


# ------------------------------------------------------------------ the fit, entry by entry

RAMP = 0.8                       # k, ns per ns of input slew
TRANS = TRUE - np.array([9.2, 0, 0, 0, 0, 0])     # transitions of 0.1 to 1 ns


def _transition(coef, k, v, t, slew):
    """The transitions' form written out: the drive's part plus k slew ramp_feature."""
    x = calculator.features(StandInCurrents(), DRIVE, v, t, T_MID)
    return float(np.exp((coef - TRUE + TRANS) @ x) + k * slew * calculator.ramp_feature(StandInCurrents(), DRIVE, v, t))


def test_fit_takes_each_entrys_own_anchors_and_recovers_its_ramp_share():
    """Entry (0, 0) anchored at 1.14 V in the middle, entry (1, 1) at 1.31 V; the others at
    1.22 V. Each is fitted to its own nine points, and the transitions' ramp constant k
    comes back where the table holds one."""
    middles = {(0, 0): 1.14, (0, 1): 1.22, (1, 0): 1.22, (1, 1): 1.31}
    pts = sorted({Point(v, t) for v in (0.75, 1.58, *middles.values()) for t in TEMPS},
                 key=lambda p: (p.vdd_v, p.temperature_c))
    slews = (0.02, 0.1)

    def value_of(kind, i, j, p):
        if p.vdd_v not in (0.75, 1.58) and p.vdd_v != middles[(i, j)]:
            return None
        if kind in calculator.RAMP_KINDS:
            return _transition(TRUE, RAMP * (1 + j), p.vdd_v, p.temperature_c, slews[i])
        return _delay(TRUE, p.vdd_v, p.temperature_c)

    tabs = _tables(pts, value_of)
    calc = calculator.fit(tabs, StandInCurrents(), DRIVE, 0.05, 9)
    assert calc.anchor_residual_rel < 1e-6
    for (i, j), v in middles.items():
        assert {p.vdd_v for p in calc.entry_anchors[(i, j)]} == {0.75, v, 1.58}
        assert calc.coef["rise_transition"][i, j, calculator.BASE_TERMS] == pytest.approx(RAMP * (1 + j), rel=1e-6)
        assert calc.coef["cell_rise"][i, j, calculator.BASE_TERMS] == 0.0
    got = calc.predict(1.4, 100.0).rise_transition[1, 1]
    assert got == pytest.approx(_transition(TRUE, 2 * RAMP, 1.4, 100.0, 0.1), rel=1e-6)
    share = calc.ramp_share("rise_transition", 1.4, 100.0)[1, 1]
    ramp = 2 * RAMP * 0.1 * calculator.ramp_feature(StandInCurrents(), DRIVE, 1.4, 100.0)
    assert 0.05 < share == pytest.approx(ramp / _transition(TRUE, 2 * RAMP, 1.4, 100.0, 0.1), rel=1e-6)
    terms = calc.log_terms("rise_transition", 1.4, 100.0)
    assert sum(v[1, 1] for v in terms.values()) == pytest.approx(np.log(got), rel=1e-9)
    assert terms["ramp"][1, 1] == pytest.approx(-np.log(1 - share), rel=1e-9)
    assert np.all(calc.ramp_share("cell_rise", 1.4, 100.0) == 0.0)


def test_fit_refuses_a_transition_that_needs_a_negative_ramp_share():
    """A transition that loses time where both devices conduct (k < 0, unphysical): the
    bounded fit (k >= 0) misses its anchors and is refused."""
    slews = (0.02, 0.1)
    pts = [Point(v, t) for v in (0.75, 1.14, 1.58) for t in TEMPS]

    def value_of(kind, i, j, p):
        if kind in calculator.RAMP_KINDS:
            return _transition(TRUE, -0.5, p.vdd_v, p.temperature_c, slews[i])
        return _delay(TRUE, p.vdd_v, p.temperature_c)

    with pytest.raises(calculator.AnchorFitError, match="ramp constant"):
        calculator.fit(_tables(pts, value_of), StandInCurrents(), DRIVE, 0.01, 9)


def test_fit_refuses_an_entry_with_too_many_or_too_few_anchors():
    pts = [Point(v, t) for v in (0.75, 1.14, 1.30, 1.58) for t in TEMPS]
    tabs = _tables(pts, lambda kind, i, j, p: None if (i, j) != (0, 0) and p.vdd_v == 1.30 else
                   _delay(TRUE, p.vdd_v, p.temperature_c))
    with pytest.raises(calculator.CalculatorError, match=r"entry \(0, 0\): 12 anchors: at most 9"):
        calculator.fit(tabs, StandInCurrents(), DRIVE, 0.05, 9)
    few = _tables(pts[:9], lambda kind, i, j, p: None if (i, j) == (1, 0) and p.vdd_v == 1.14 else
                  _delay(TRUE, p.vdd_v, p.temperature_c))
    with pytest.raises(calculator.CalculatorError, match=r"entry \(1, 0\): the calculator needs at least 8"):
        calculator.fit(few, StandInCurrents(), DRIVE, 0.05, 9)


def test_ramp_feature_is_zero_below_both_thresholds_and_grows_above():
    cur = StandInCurrents()
    vt_sum = cur.threshold("n", 27.0) + cur.threshold("p", 27.0)
    below = calculator.ramp_feature(cur, DRIVE, vt_sum - 0.3, 27.0)
    assert below < 1e-3 * calculator.RAMP_NPHI_V
    v = vt_sum + 0.5
    assert calculator.ramp_feature(cur, DRIVE, v, 27.0) == pytest.approx(0.5 / v, rel=1e-5)
    # its derivative in VT_n + VT_p (the threshold term of the temperature decomposition),
    # against thresholds shifted in the test itself
    h = 1e-5

    class Shifted(StandInCurrents):
        def __init__(self, dv):
            self.dv = dv

        def threshold(self, size, t):
            return super().threshold(size, t) + (self.dv if size == "n" else 0.0)

    num = (calculator.ramp_feature(Shifted(h), DRIVE, v, 27.0) - calculator.ramp_feature(Shifted(-h), DRIVE, v, 27.0)) / (2 * h)
    assert calculator.ramp_feature_dvt(cur, DRIVE, v, 27.0) == pytest.approx(num, rel=1e-4)


# ------------------------------------------------------------------ a scan flop's two paths

def test_path_difference_reads_the_entries_run_and_refuses_tables_that_differ():
    from zavsat import library
    pts = [Point(0.75, -40.0), Point(1.2, 55.0)]

    def tabs(scale, skip=None):
        return _tables(pts, lambda kind, i, j, p: None if (i, j) == skip and p == pts[1] else 0.3 * scale ** (i + j))
    a = tabs(1.0, (1, 1))
    b = tabs(1.02, (1, 1))           # entry (1, 1) at the second point not run in either
    assert library.path_difference(a, b) == pytest.approx(1.02 ** 2 - 1)
    assert library.path_difference(b, a) == pytest.approx(1 - 1 / 1.02 ** 2)
    with pytest.raises(ValueError, match="do not hold the same entries"):
        library.path_difference(a, tabs(1.02, (0, 1)))
    with pytest.raises(ValueError, match="not at the same points"):
        library.path_difference(a, {pts[0]: b[pts[0]]})
    with pytest.raises(ValueError, match="no entry was run"):
        none = _tables(pts, lambda kind, i, j, p: None)
        library.path_difference(none, none)
