"""The report's new figures as plain functions: the arc classes and their pooled held-out
summary, the input slew's share of a table, the calculator's sensitivity at a supply, the
corners of the ramp shares. No simulator."""
import numpy as np
import pytest

from zavsat.calculator import heldout, inversion
from zavsat import mainjob
from zavsat.cells import cell_info
from zavsat.calculator.inversion import Entry, Target
from zavsat.tables import ArcTable, Point, slew_share

pytestmark = pytest.mark.unit


@pytest.mark.parametrize("cell, related, out, want", [
    ("sg13g2_dfrbp_1", "CLK", "Q", "flop CK->Q"), ("sg13g2_dfrbp_2", "CLK", "Q_N", "flop CK->Q_N"),
    ("sg13g2_dlhq_1", "GATE", "Q", "latch enable->Q"), ("sg13g2_dllrq_1", "GATE_N", "Q", "latch enable->Q"),
    ("sg13g2_dllrq_1", "D", "Q", "latch D->Q"), ("sg13g2_slgcp_1", "CLK", "GCLK", "clock gate CLK->GCLK")])
def test_arc_class(cell, related, out, want):
    assert heldout.arc_class(cell_info(cell), related, out) == want


def test_arc_class_refuses_an_arc_of_no_class():
    with pytest.raises(ValueError, match="no arc class"):
        heldout.arc_class(cell_info("sg13g2_dlhq_1"), "nokit_pin", "Q")


POINTS = [Point(0.7, -40.0), Point(1.2, 25.0), Point(1.65, 150.0)]


def _pairs(errors_by_point):
    """Held-out pairs on a 2 x 2 table: reference 0.4 ns, each kind's relative error e."""
    out = {}
    for p, e in zip(POINTS, errors_by_point):
        ref = np.full((2, 2), 0.4)
        pred = ref * (1 + np.asarray(e, float))
        out[p] = tuple(ArcTable("c", "CLK", "Q", "rising_edge", "non_unate", (0.02, 0.1), (0.001, 0.02),
                                *(t for _ in ArcTable.KINDS)) for t in (pred, ref))
    return out


SMALL = [[[0.01, -0.02], [0.005, 0.0]]] * 3


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("worst_in", [0, 1])
def test_class_summary_pools_the_arcs_and_names_the_worst(cfg, sign, worst_in):
    """Two arcs of a class, the larger error in one or the other, of either sign: the
    class's worst is the largest in magnitude with its sign and its arc; its RMS pools both."""
    big = [e for e in SMALL]
    big = [big[0], [[0.01, -0.02], [sign * 0.07, 0.0]], big[2]]
    arcs = [("arc A", _pairs(big if worst_in == 0 else SMALL)), ("arc B", _pairs(big if worst_in == 1 else SMALL))]
    rows = heldout.class_summary(cfg, {"flop CK->Q": arcs, "latch D->Q": []})
    assert {r["arc_class"] for r in rows} == {"flop CK->Q"}
    r = next(r for r in rows if r["kind"] == "cell_rise" and r["temperature_c"] == "all")
    assert r["worst_rel"] == pytest.approx(sign * 0.07)
    assert r["worst_at"] == f"arc {'AB'[worst_in]} 1.2 V 25 C #2"
    assert r["arcs"] == 2 and r["points"] == 2 * 3 * 4
    every = np.array([x for e in (big, SMALL) for pt in e for row in pt for x in row])
    assert r["rms_rel"] == pytest.approx(np.sqrt(np.mean(every ** 2)))
    cold = next(r for r in rows if r["kind"] == "cell_rise" and r["temperature_c"] == "-40")
    assert cold["worst_rel"] == pytest.approx(-0.02) and cold["points"] == 8


@pytest.mark.parametrize("last", [0.30, 0.52])
def test_slew_share_by_hand(last):
    """Values 0.20 and `last` ns at slews 0.02 and 0.10 ns: on their line the value at zero
    slew is 0.20 - 0.02 (last - 0.20) / 0.08, and the share is what the slew adds at 0.10."""
    v0 = 0.20 - 0.02 * (last - 0.20) / 0.08
    got = slew_share((0.02, 0.10), np.array([[0.20, 0.4], [last, 0.4]]))
    assert got[0] == pytest.approx((last - v0) / last)
    assert got[1] == pytest.approx(0.0)


@pytest.mark.parametrize("slews, values, says", [
    ((0.1,), [[0.2]], "two at least"), ((0.1, 0.02), [[0.2], [0.3]], "not rising"),
    ((0.02, 0.1), [[0.2], [float("nan")]], "finite and positive"), ((0.02, 0.1), [[0.2], [-0.3]], "finite and positive")])
def test_slew_share_refuses_what_it_cannot_read(slews, values, says):
    with pytest.raises(ValueError, match=says):
        slew_share(slews, np.array(values))


class _StandInCalc:
    """predict(V, T).table(kind) of a delay whose ln ratio between -40 and 125 C is
    a (V - 1.2) + b (V - 1.2)^2."""
    def __init__(self, a, b):
        self.a, self.b = a, b

    def predict(self, v, t):
        x = (v - 1.2) * (t + 40.0) / 165.0
        d = np.full((2, 2), 0.3) * np.exp(-(self.a * x + self.b * (v - 1.2) * x))
        return ArcTable("c", "CLK", "Q", "rising_edge", "non_unate", (0.02, 0.1), (0.001, 0.02), d, d, d, d)


@pytest.mark.parametrize("a", [-0.3, 0.2])
@pytest.mark.parametrize("v", [1.1, 1.35])
def test_ratio_slope_is_the_calculators_derivative(a, v):
    """ln(d(-40)/d(125)) = a (V - 1.2) + b (V - 1.2)^2: its derivative a + 2 b (V - 1.2)."""
    calc, b = _StandInCalc(a, 0.4), 0.4
    got = inversion.ratio_slope(calc, Entry("rise", 1, 0), Target("cross", -40.0, 125.0), v)
    assert got == pytest.approx(a + 2 * b * (v - 1.2), rel=1e-6)


def test_ramp_corners_are_the_grids_supply_ends_at_its_coldest(cfg):
    slow, fast = mainjob.ramp_corners(cfg)
    assert slow == Point(min(cfg.heldout.vdd_v), min(cfg.heldout.temperature_c))
    assert fast == Point(max(cfg.heldout.vdd_v), min(cfg.heldout.temperature_c))
    assert slow.vdd_v < fast.vdd_v


# ------------------------------------------------------------------ the short report

def _short(n_arcs: int, failing: int | None = None):
    from types import SimpleNamespace
    from zavsat.gates import Gate
    from zavsat.report import short_report

    def g(name, m, ok=True):
        return Gate(name, m, 1.0, ok)
    arcs = [SimpleNamespace(label=f"c{k} CLK->Q", gates=[g("h", 0.1 * (k % 7)), g("h", 0.2), g("h", 0.3),
                                                          g("h", 0.4, k != failing)],
                            calc=SimpleNamespace(anchor_residual_rel=0.012)) for k in range(n_arcs)]
    studies = {a.label: SimpleNamespace(gates=[g("inversion V_cross x", 0.0123), g("inversion locus V_inv(T) x", 0.02)])
               for a in arcs}
    compared = [SimpleNamespace(label=a.label, median_gate=g("m", 0.05), upper_gate=g("u", 0.99)) for a in arcs]
    verdict = [x for a in arcs for x in a.gates]
    return short_report(["Run: `x`.", ""], "# Zavsat at c", verdict, [], arcs, studies, compared, [], ["- devices"],
                        [], [], "details_c.md", ["heldout_histograms"])


def test_the_short_report_names_each_arc_its_verdict_and_the_details():
    text = _short(11, failing=3)
    assert text.count("\n") <= 250
    assert "**FAIL**: 43 of 44 gates" in text and "- FAIL h: measured 0.4" in text
    assert "| c3 CLK->Q | 1.2 % | FAIL 0.300 / 0.200 / 0.300 / 0.400 | PASS 12.3 mV | PASS 20.0 mV | PASS 5.0 % | " \
           "PASS 0.990 |" in text
    assert "`details_c.md`" in text and "![heldout_histograms](heldout_histograms.png)" in text
    assert "**PASS**: 44 of 44" in _short(11)


def test_a_report_past_its_line_limit_is_refused():
    with pytest.raises(ValueError, match="more than 250: per-entry tables belong in details_c.md"):
        _short(300)


def test_the_cost_ledger_closes_each_stage_at_its_mark(monkeypatch):
    """Each stage's runs, replays and CPU are what STATS gained between two marks; the
    report's lines split them into what builds the models and what checks them."""
    from zavsat.sim import runner
    monkeypatch.setitem(runner.STATS, "runs", 10)
    monkeypatch.setitem(runner.STATS, "cached", 4)
    monkeypatch.setitem(runner.STATS, "cpu_s", 60.0)
    cost = runner.StageCost()
    runner.STATS.update(runs=110, cached=14, cpu_s=660.0)
    cost.mark("a", "builds the models")
    runner.STATS.update(runs=140, cached=44, cpu_s=690.0)
    cost.mark("b", "checks them")
    (a, b) = cost.rows()
    assert a[:5] == ("a", "builds the models", 100, 10, 600.0) and b[:5] == ("b", "checks them", 30, 30, 30.0)
    lines = mainjob.cost_lines(cost)
    assert "| a | builds the models | 100 | 10 | 10.0 |" in "\n".join(lines)
    assert any(l.startswith("- building the models: 100 runs (10 replayed), 10.0 ngspice CPU min") for l in lines)
    assert any(l.startswith("- checking them: 30 runs (30 replayed), 0.5 ngspice CPU min") for l in lines)


def test_the_committed_reports_are_short():
    """The blessed reports under reports/: at most REPORT_MAX_LINES lines each (the per-entry
    tables stay in the run folder's details file)."""
    from pathlib import Path
    from zavsat.report import REPORT_MAX_LINES
    reports = sorted((Path(__file__).resolve().parents[1] / "reports").glob("report_*.md"))
    assert reports
    for r in reports:
        assert r.read_text().count("\n") <= REPORT_MAX_LINES, r.name
