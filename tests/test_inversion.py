"""Temperature inversion: the root finding and the bisection as plain functions on a
stand-in delay, the gate just past its limit, and on the fixed sample the calculator
against the direct sweep, the decomposition, the JSON and the planted VT-tempco fault."""
import json
from dataclasses import replace

import numpy as np
import pytest

from zavsat import cli
from zavsat.calculator import heldout, inversion
from zavsat.calculator.inversion import Entry, Row, Target


def _delay(v, t, v0=1.15, k=2e-3):
    """A stand-in CK->Q delay (ns) whose temperature slope changes sign at v0 + 1e-4 (T - 25)."""
    return 0.1 / (v - 0.3) * np.exp(-k * (v - v0 - 1e-4 * (t - 25.0)) * (t - 25.0))


def _simulate(calls):
    def simulate(reqs):
        calls.append(len(reqs))
        return [{"cell_rise": _delay(p.vdd_v, p.temperature_c), "cell_fall": 1.3 * _delay(p.vdd_v, p.temperature_c)}
                for p, i, j in reqs]
    return simulate


@pytest.mark.unit
def test_first_root_is_the_lowest_sign_change():
    vs = np.linspace(0.7, 1.65, 20)
    assert inversion.first_root(vs, (vs - 1.0) * (vs - 1.4)) == pytest.approx(1.0, abs=1e-9)
    assert inversion.first_root(vs, vs + 1.0) is None
    assert inversion.first_root(vs, vs - vs[3]) == vs[3]


@pytest.mark.unit
def test_bisection_reaches_the_tolerance(cfg):
    entries = [Entry("rise", 0, 0), Entry("fall", 0, 0)]
    tgts = inversion.targets(cfg)
    calls = []
    ds = inversion.direct_sweep(cfg, _simulate(calls), entries, tgts)
    g = lambda v, tg: np.log(_delay(v, tg.t_a)) - np.log(_delay(v, tg.t_b))      # noqa: E731
    for e in entries:
        for tg in tgts:
            exact = float(__import__("scipy.optimize", fromlist=["brentq"]).brentq(g, 0.7, 1.65, args=(tg,)))
            assert ds.supplies[(e, tg)] == pytest.approx(exact, abs=cfg.inversion.supply_tolerance_v)
    # a scan on the spec's supplies, then one round per halving, never a run twice
    assert calls[0] == len(cfg.heldout.vdd_v) * len(inversion.temperatures(cfg))
    assert ds.runs == sum(calls)
    assert ds.rounds <= int(np.ceil(np.log2(0.15 / cfg.inversion.supply_tolerance_v)))


@pytest.mark.unit
@pytest.mark.parametrize("root", [1.0001, 1.0009, 1.0031, 1.05, 1.0937, 1.0999])
@pytest.mark.parametrize("shape", ["linear", "curved", "steep"])
def test_refinement_closes_on_the_root_wherever_it_lies(cfg, root, shape):
    tol = cfg.inversion.supply_tolerance_v
    g = {"linear": lambda v: v - root, "curved": lambda v: (v - root) * (1 + 40 * (v - 1.0) ** 2),
         "steep": lambda v: np.tanh(50 * (v - root))}[shape]
    b = inversion._Bracket(Entry("rise", 0, 0), Target("cross", -40.0, 125.0), 1.0, 1.1, g(1.0), g(1.1))
    for rounds in range(1, 20):
        vs = inversion.probes(b, tol)
        assert all(b.lo_v < v < b.hi_v for v in vs)
        found = inversion.narrow(b, vs, [g(v) for v in vs])
        if found is not None or b.hi_v - b.lo_v <= tol + 1e-9:
            break
    assert b.lo_v <= root <= b.hi_v and b.hi_v - b.lo_v <= tol + 1e-9
    # the safeguard bounds the rounds by those of bisection; secant steps need far fewer
    assert rounds <= int(np.ceil(np.log2(0.1 / tol))) + 2
    if shape != "steep":
        assert rounds <= 4


@pytest.mark.unit
def test_no_sign_change_is_an_answer(cfg):
    def simulate(reqs):
        return [{"cell_rise": 1.0 + 0.01 * p.temperature_c + 10, "cell_fall": 1.0} for p, i, j in reqs]
    ds = inversion.direct_sweep(cfg, simulate, [Entry("rise", 0, 0)], inversion.targets(cfg))
    assert set(ds.supplies.values()) == {None}


def _row(calc_v, direct_v):
    return Row(Entry("rise", 0, 0), Target("cross", -40.0, 125.0), 0.02, 0.001, calc_v, direct_v, None)


@pytest.mark.unit
def test_gate_just_past_its_limit_on_each_side(cfg):
    lim, eps = cfg.limits.inversion_supply_v, 1e-6
    for sign in (1, -1):
        assert inversion.inversion_gate(cfg, [_row(1.1 + sign * (lim - eps), 1.1)], "x")
        assert not inversion.inversion_gate(cfg, [_row(1.1 + sign * (lim + eps), 1.1)], "x")
    assert inversion.inversion_gate(cfg, [_row(None, None)], "x")
    assert not inversion.inversion_gate(cfg, [_row(None, 1.1)], "x")
    assert not inversion.inversion_gate(cfg, [_row(1.1, None)], "x")


@pytest.mark.unit
def test_temperatures_outside_the_models_range_are_flagged(cfg):
    inv = replace(cfg.inversion, local_c=(25.0, 120.0))
    assert inversion.extrapolated_temperatures(replace(cfg, inversion=inv)) == [130.0]
    assert inversion.extrapolated_temperatures(cfg) == []


# ------------------------------------------------------------------ on the fixed sample

@pytest.fixture(scope="module")
def inv(full):
    return full.facts["inversion"]


def test_v_cross_agrees_with_the_direct_sweep(cfg, inv):
    cross = inv.gates[0]
    assert cross.name.startswith("inversion V_cross")
    rows = [r for r in inv.rows if r.target.name == "cross"]
    assert {(r.entry.i, r.entry.j) for r in rows} == set(cfg.inversion_ci_entries)
    assert {r.entry.edge for r in rows} == {"rise", "fall"}
    assert all(r.direct_v is not None and 0.7 <= r.direct_v <= 1.65 for r in rows)
    assert cross, cross.line()


def test_locus_agrees_with_the_direct_sweep(cfg, inv):
    locus = inv.gates[1]
    assert locus.name.startswith("inversion locus V_inv(T)")
    rows = [r for r in inv.rows if r.target.name == "local"]
    assert {r.target.temperature_c for r in rows} == set(cfg.inversion_ci_local_c)      # CI's; the main job all
    assert locus, locus.line()


def test_terms_add_up_to_the_slope(cfg, run, inv):
    for r in inv.rows:
        t = r.terms
        assert t["threshold"] + t["mobility"] + t["remainder"] == pytest.approx(t["total"], abs=1e-9)
        # the threshold's fall speeds the cell up as it warms, the mobility's fall slows it down
        assert t["threshold"] < 0 < t["mobility"]
        assert abs(t["total"]) < 1e-5        # the mean slope vanishes at the supply
    # the local total is the calculator's own slope, by its own finite difference
    e = Entry("rise", 0, 0)
    tt = run.calc.temperature_terms("cell_rise", 1.0, 60.0)
    ln = [np.log(run.calc.predict(1.0, 60.0 + s).cell_rise[0, 0]) for s in (-0.5, 0.5)]
    assert tt["total"][e.i, e.j] == pytest.approx(ln[1] - ln[0], rel=1e-3)
    # a transition's, with the ramp term's share of the threshold term, on the clock gate
    # whose ramp term carries most (slow slew, high supply)
    fa = next(fa for fa in run.arcs if fa.info.kind == "clock_gate")
    for kind in ("rise_transition", "fall_transition"):
        tt = fa.calc.temperature_terms(kind, 1.6, 60.0)
        ln = np.log(fa.calc.predict(1.6, 60.5).table(kind)) - np.log(fa.calc.predict(1.6, 59.5).table(kind))
        assert tt["total"] == pytest.approx(ln, rel=1e-3, abs=1e-7)


@pytest.mark.unit
@pytest.mark.parametrize("slope, pct, err_v", [(-0.2, -2.0, 0.025), (0.05, 0.5, 0.1), (-0.4, -4.0, 0.0125)])
def test_conditioning_by_hand(slope, pct, err_v):
    """d ln ratio/dV of -0.2 /V is -2 % per 100 mV; a 0.5 % error of the ratio moves the
    supply by 0.005 / 0.2 = 25 mV."""
    got_pct, got_v = inversion.conditioning(slope)
    assert got_pct == pytest.approx(pct) and got_v == pytest.approx(err_v)
    assert inversion.conditioning(None) == (None, None)
    assert inversion.conditioning(0.0)[1] == float("inf")
    with pytest.raises(ValueError, match="not finite"):
        inversion.conditioning(float("nan"))


@pytest.mark.unit
def test_direct_sweep_slope_is_that_of_the_bracketing_supplies(cfg):
    """The direct sweep's sensitivity: the slope of ln(delay(T1)/delay(T2)) between the
    held-out supplies bracketing the root, computed in the test on the stand-in delay."""
    e, tg = Entry("rise", 0, 0), inversion.targets(cfg)[0]
    ds = inversion.direct_sweep(cfg, _simulate([]), [e], [tg])
    root = ds.supplies[(e, tg)]
    grid = sorted(cfg.heldout.vdd_v)
    k = max(n for n, v in enumerate(grid) if v <= root)
    g = [np.log(_delay(v, tg.t_a)) - np.log(_delay(v, tg.t_b)) for v in grid[k:k + 2]]
    assert ds.slopes[(e, tg)] == pytest.approx((g[1] - g[0]) / (grid[k + 1] - grid[k]), rel=1e-12)


def test_v_cross_sensitivity_agrees_with_the_direct_sweeps(cfg, full):
    """The calculator's sensitivity at each V_cross against the direct sweep's over its
    bracketing supplies: the same sign and within a factor of 1.5 (a factor of 2 fails)."""
    n = 0
    for st in full.facts["studies"].values():
        for r in st.rows:
            if r.target.name != "cross" or r.calc_v is None or r.direct_slope_per_v is None:
                continue
            n += 1
            ratio = r.slope_per_v / r.direct_slope_per_v
            assert 1 / 1.5 < ratio < 1.5, (st.cell, st.related_pin, st.pin, r.entry, r.slope_per_v,
                                            r.direct_slope_per_v)
    assert n >= 2 * len(full.facts["studies"]) - 4


def test_every_arc_is_swept_and_an_arc_that_misses_is_left_out(cfg, full):
    """CI: V_cross of every arc with a calculator, both edges, on inversion_sweep.ci_entries;
    the locus on ci_locus_arcs. An arc whose inversion gate fails is not in the Liberty file."""
    studies = full.facts["studies"]
    assert set(studies) == {fa.label for fa in full.library.arcs}
    gone = {lo.arc for lo in full.facts["left_out"]}
    written = {t.label for cd in full.library.cells for t in cd.arcs}
    for label, st in studies.items():
        cross = [r for r in st.rows if r.target.name == "cross"]
        assert {(r.entry.i, r.entry.j) for r in cross} == set(cfg.inversion_ci_entries), label
        assert {r.entry.edge for r in cross} == {"rise", "fall"}, label
        kinds = {r.target.name for r in st.rows}
        assert kinds == ({"cross", "local"} if label in cfg.inversion_ci_locus else {"cross"}), label
        assert {r.target.temperature_c for r in st.rows if r.target.name == "local"} == \
            set(cfg.inversion_ci_locus.get(label, ())), label
        for g in st.gates:
            print(g.line())
        if not all(st.gates):
            assert label in gone and label not in written, label
        elif label not in gone:
            assert label in written, label


def test_report_and_plot(full, inv):
    text, details = full.report_text, full.facts["details"].read_text()
    assert "V_cross" in text and "![inversion_locus]" in text
    assert "## Temperature inversion" in details and "V_cross" in details
    assert (full.library.out_dir / "inversion_locus.png").stat().st_size > 1000
    d = json.loads((full.library.out_dir / "inversion.json").read_text())
    assert d["cell"] == inv.cell


def test_inversion_command_prints_the_json(cfg, run, tmp_path, capsys):
    rc = cli.main(["inversion", "--cell", cfg.lead_flop, "--arc", "CLK->Q", "--entries", "ci", "--json",
                   "--model-dir", str(run.out_dir), "--out", str(tmp_path)])
    (d,) = json.loads(capsys.readouterr().out)          # one arc, replayed from the main job's sweep
    assert rc == (0 if all(g["ok"] for g in d["gates"]) else 1)
    assert d["cell"] == cfg.lead_flop and d["extrapolated_temperatures_c"] == []
    for arc in d["arcs"]:
        assert (arc["pin"], arc["related_pin"]) == ("Q", "CLK") and arc["edge"] in ("rise", "fall")
        assert set(arc["v_inv_v"]) == {f"{t:g}" for t in cfg.inversion_ci_local_c}
        assert set(arc["terms_pct_per_k"]) == {"threshold", "mobility", "remainder", "total"}
        assert isinstance(arc["v_cross_v"], float) and arc["slew_ns"] in cfg.input_slew_ns
        c = arc["v_cross_conditioning"]
        assert c["ratio_error"] == inversion.RATIO_ERROR
        assert c["supply_error_v"] == pytest.approx(inversion.RATIO_ERROR / abs(c["sensitivity_pct_per_100mv"] / 10.0))
        assert np.sign(c["sensitivity_pct_per_100mv"]) == np.sign(c["direct_sensitivity_pct_per_100mv"])


@pytest.mark.unit
def test_inversion_refuses_an_unknown_cell(capsys):
    assert cli.main(["inversion", "--cell", "nokit_dff"]) == 2
    assert "nokit_dff" in capsys.readouterr().err


def test_inversion_refuses_an_unknown_arc(cfg, run, capsys):
    assert cli.main(["inversion", "--cell", cfg.lead_flop, "--arc", "D->Q", "--model-dir", str(run.out_dir)]) == 2
    assert "no arc 'D->Q'" in capsys.readouterr().err


def test_heldout_rows_outside_the_models_range_are_flagged(cfg, run):
    rows = heldout.summary(cfg, run.heldout)
    assert {r["temperature_c"] for r in rows if r["extrapolated"] == 1} == {"150"}
