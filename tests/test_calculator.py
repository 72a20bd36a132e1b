"""The calculator: its fit as a plain function (a stand-in for the device currents),
and on the fixed sample the held-out gate on the spec's whole grid, predict and liberty."""
import json

import numpy as np
import pytest

from zavsat.calculator import scaling as calculator, heldout
from zavsat import cli
from zavsat.signoff import sta
from zavsat.liberty.reader import read_liberty
from zavsat.tables import ArcTable, Point
from zavsat.sim.runner import STATS
from standins import StandInCurrents


DRIVE = calculator.Drive("n", "p")
ANCHORS = [Point(v, t) for v in (0.75, 1.14, 1.58) for t in (-40.0, 55.0, 150.0)]


def _table(coef, v, t):
    x = calculator.features(StandInCurrents(), DRIVE, v, t, 55.0)
    val = np.full((1, 1), np.exp(coef @ x))
    return ArcTable("nokit_ff", "CLK", "Q", "rising_edge", "non_unate", (0.02,), (0.001,), val, val * 0.9,
                    val * 0.3, val * 0.25)


@pytest.mark.unit
def test_fit_recovers_physical_coefficients():
    true = np.array([-4.0, 0.4, 0.6, 0.3, 0.5, 0.02])
    calc = calculator.fit({p: _table(true, p.vdd_v, p.temperature_c) for p in ANCHORS}, StandInCurrents(), DRIVE, 0.05, 9)
    assert calc.anchor_residual_rel < 1e-6
    got = calc.predict(1.0, 110.0).cell_rise[0, 0]
    assert got == pytest.approx(_table(true, 1.0, 110.0).cell_rise[0, 0], rel=1e-6)
    terms = calc.log_terms("cell_rise", 1.0, 110.0)
    assert sum(v[0, 0] for v in terms.values()) == pytest.approx(np.log(got))


@pytest.mark.unit
def test_fit_refuses_what_needs_a_negative_drive_weight():
    unphysical = np.array([-4.0, -2.0, 0.6, 0.3, 0.5, 0.0])     # delay falling as the nMOS weakens
    with pytest.raises(calculator.CalculatorError, match="refused"):
        calculator.fit({p: _table(unphysical, p.vdd_v, p.temperature_c) for p in ANCHORS}, StandInCurrents(), DRIVE,
                       0.05, 9)


@pytest.mark.unit
def test_fit_needs_three_anchor_temperatures():
    pts = [Point(v, t) for v in (0.75, 1.0, 1.14, 1.58) for t in (-40.0, 150.0)]
    with pytest.raises(calculator.CalculatorError, match="three at least"):
        calculator.fit({p: _table(np.zeros(6), p.vdd_v, p.temperature_c) for p in pts}, StandInCurrents(), DRIVE, 0.05, 9)


@pytest.mark.unit
def test_fit_refuses_too_many_anchors():
    pts = ANCHORS + [Point(0.9, 10.0)]
    with pytest.raises(calculator.CalculatorError, match="at most 9"):
        calculator.fit({p: _table(np.zeros(6), p.vdd_v, p.temperature_c) for p in pts}, StandInCurrents(), DRIVE, 0.05, 9)


# ------------------------------------------------------------------ on the fixed sample

def test_anchors_are_few_and_off_the_heldout_grid(cfg, run):
    """Every arc's every entry: at most heldout.max_anchor_points anchors, none on the
    held-out grid, none within anchors.middle_clearance_v of a held-out supply."""
    grid = {(p.vdd_v, p.temperature_c) for p in heldout.grid_points(cfg)}
    n, m = run.calc.template.cell_rise.shape
    for fa in run.arcs:
        assert set(fa.calc.entry_anchors) == {(i, j) for i in range(n) for j in range(m)}
        for e, own in fa.calc.entry_anchors.items():
            anchors = {(p.vdd_v, p.temperature_c) for p in own}
            assert len(anchors) == len(own) <= cfg.heldout.max_anchor_points, (fa.label, e)
            assert not anchors & grid
            assert min(abs(v - h) for v, _ in anchors for h in cfg.heldout.vdd_v) >= \
                cfg.anchor_placement.middle_clearance_v - 1e-9
    assert grid <= {(p.vdd_v, p.temperature_c) for p in run.heldout}


def test_heldout_gate_per_arc_class_on_the_whole_grid(cfg, run):
    assert {g.name.split()[3] for g in run.heldout_gates} == set(ArcTable.KINDS)
    for g in run.heldout_gates:
        print(g.line())
    assert all(run.heldout_gates)


def test_heldout_summary_and_histograms(cfg, run):
    rows = heldout.summary(cfg, run.heldout)
    for r in rows:
        print(f"{r['class']} T={r['temperature_c']}: worst {100 * r['worst_rel']:+.2f} %, "
              f"RMS {100 * r['rms_rel']:.2f} % at {r['worst_at']}")
    hot = [r for r in rows if r["temperature_c"] == "150"]
    assert hot and all(r["extrapolated"] == 1 for r in hot)
    # every arc class in CI's sample, each with its rows in the summary and its row of histograms
    from zavsat.cells import cell_info
    sample = {heldout.arc_class(cell_info(a.split()[0]), *a.split()[1].split("->")) for a in cfg.heldout_ci_arcs}
    assert sample == set(heldout.ARC_CLASSES)
    import csv
    with open(run.out_dir / "heldout_summary.csv") as f:
        got = list(csv.DictReader(f))
    assert {(r["arc_class"], r["kind"]) for r in got if r["temperature_c"] == "all"} == \
        {(c, k) for c in heldout.ARC_CLASSES for k in ArcTable.KINDS}
    for r in got:
        if r["temperature_c"] == "all":
            print(f"{r['arc_class']} {r['kind']}: worst {100 * float(r['worst_rel']):+.2f} %, "
                  f"RMS {100 * float(r['rms_rel']):.2f} % at {r['worst_at']}")
    assert (run.out_dir / "heldout_histograms.png").stat().st_size > 5000


def test_both_edges_draw_on_both_devices(run):
    # a rising Q is pulled up by the pMOS: its weight must not vanish there
    c = run.calc.coef
    assert np.all(c["cell_rise"][..., 2] > 0) and np.all(c["cell_fall"][..., 1] > 0)


def test_predict_runs_no_ngspice_and_prints_json(cfg, run, capsys):
    before = STATS["runs"]
    assert cli.main(["predict", "--cell", cfg.lead_flop, "--vdd", "1.08", "--temp", "150", "--json",
                     "--model-dir", str(run.out_dir)]) == 0
    assert STATS["runs"] == before
    d = json.loads(capsys.readouterr().out)
    assert d["extrapolated"] is True and d["cell"] == cfg.lead_flop
    arc = d["arcs"][0]
    assert (arc["pin"], arc["related_pin"], arc["timing_type"]) == ("Q", "CLK", "rising_edge")
    want = run.calc.predict(1.08, 150.0)
    assert np.allclose(arc["cell_rise"], want.cell_rise, rtol=1e-5)
    assert arc["index_1"] == list(want.slews_ns) and arc["index_2"] == list(want.loads_pf)


@pytest.mark.parametrize("args, says", [
    (["--vdd", "1.9", "--temp", "25"], "outside the accepted range"),
    (["--vdd", "1.0", "--temp", "300"], "outside the accepted range"),
])
def test_predict_refuses_out_of_range(cfg, run, capsys, args, says):
    assert cli.main(["predict", "--cell", cfg.lead_flop, *args, "--model-dir", str(run.out_dir)]) == 2
    err = capsys.readouterr().err
    assert says in err and len(err.strip().splitlines()) == 1


@pytest.mark.unit
def test_predict_names_a_damaged_model(cfg, tmp_path, capsys):
    (tmp_path / f"calculator_{cfg.lead_flop}.json").write_text("{ not json")
    assert cli.main(["predict", "--cell", cfg.lead_flop, "--vdd", "1.0", "--temp", "25",
                     "--model-dir", str(tmp_path)]) == 2
    assert "damaged" in capsys.readouterr().err


def test_liberty_at_an_adhoc_point_reads_in_opensta(cfg, run, tmp_path, capsys):
    out = tmp_path / "adhoc.lib"
    # at the use corner's (VDD, T): the pin capacitances and the clock gate's setup and hold
    # are replayed from the main job's cache; the tables are the calculator's
    assert cli.main(["liberty", "--vdd", "0.9", "--temp", "-40", "--out", str(out),
                     "--model-dir", str(run.out_dir)]) == 0
    assert "adhoc_0p90V_m40C" in out.read_text()
    sta.read_liberty_check(out, tmp_path / "sta")


def test_liberty_at_an_extrapolated_point_is_flagged(cfg, run, tmp_path, capsys):
    out = tmp_path / "hot.lib"
    assert cli.main(["liberty", "--vdd", "1.08", "--temp", "150", "--out", str(out), "--cell", cfg.lead_flop,
                     "--model-dir", str(run.out_dir)]) == 0
    assert [g.name for g in read_liberty(out).find("cell")] == [cfg.lead_flop]
    assert "EXTRAPOLATED" in capsys.readouterr().out and "EXTRAPOLATED" in out.read_text()


def _ramp_share_pairs(cfg, kit, run, corner):
    """(arc, kind, calculator's slew share, direct slew share) at one corner, at the slow
    slew into the small load, on the lead flop and the clock gate: the calculator's
    table against the independent deck run there at both slews."""
    from zavsat import library
    from zavsat.tables import slew_share
    j = cfg.inversion_ci_entries[0][1]
    out = []
    for fa in [run.arcs[0], next(fa for fa in run.arcs if fa.info.kind == "clock_gate")]:
        direct = library.check_arc(cfg, kit, run.header, fa, [corner], [(i, j) for i in range(len(cfg.input_slew_ns))])
        pred = fa.calc.predict(corner.vdd_v, corner.temperature_c)
        for kind in ArcTable.KINDS:
            c = slew_share(pred.slews_ns, pred.table(kind)[:, j:j + 1])[0]
            d = slew_share(direct[corner].slews_ns, direct[corner].table(kind)[:, j:j + 1])[0]
            print(f"{fa.label} {corner} {kind}: slew share calculator {100 * c:.1f} %, direct {100 * d:.1f} %")
            out.append((fa, kind, c, d))
    return out


RAMP_SHARE_REL, RAMP_SHARE_ABS = 0.3, 0.01     # a factor of 2 fails wherever the share passes 2 %


def test_ramp_shares_at_the_fastest_corner_against_independent_runs(cfg, kit, run):
    """The report's ramp shares at the held-out grid's fastest corner: each kind's share of
    the input slew, calculator against the independent deck, within 30 % of the direct share
    or 1 point of the value, whichever is larger. The transitions' ramp term carries nothing
    at the slowest corner, where VT_n + VT_p lies above the supply."""
    from zavsat import mainjob
    slow, fast = mainjob.ramp_corners(cfg)
    for fa, kind, c, d in _ramp_share_pairs(cfg, kit, run, fast):
        assert abs(c - d) <= max(RAMP_SHARE_REL * abs(d), RAMP_SHARE_ABS), (fa.label, kind, c, d)
    for fa in run.arcs:
        for kind in ("rise_transition", "fall_transition"):
            assert np.all(fa.calc.ramp_share(kind, slow.vdd_v, slow.temperature_c) < 0.01), fa.label


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="UNMET.md: the input ramp's share of the delay at the slowest corner")
def test_ramp_shares_at_the_slowest_corner_against_independent_runs(cfg, kit, run):
    """The same at the slowest corner (0.70 V, -40 C, below the lowest anchor supply)."""
    from zavsat import mainjob
    found = _ramp_share_pairs(cfg, kit, run, mainjob.ramp_corners(cfg)[0])
    bad = [(fa.label, kind, round(c, 4), round(d, 4)) for fa, kind, c, d in found
           if abs(c - d) > max(RAMP_SHARE_REL * abs(d), RAMP_SHARE_ABS)]
    assert not bad, bad
