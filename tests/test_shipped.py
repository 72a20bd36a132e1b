"""The shipped-corner comparison of every written arc: each delay and transition table of
every arc written (Q_N included, the scan flop's conditioned groups, the cells characterised
directly), one median gate and one plain-netlist bound per arc, against the shipped file's
group of the same arc; one arc that misses is left out while the rest stay."""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pytest

from zavsat import mainjob, library
from zavsat.signoff import shipped
from zavsat.gates import Gate
from zavsat.liberty.reader import parse_liberty
from zavsat.tables import ArcTable

EPS = 1e-6
KINDS = ArcTable.KINDS


def _table_text(kind: str, slews, loads, values) -> str:
    rows = ", ".join('"' + ", ".join(f"{v:.15g}" for v in r) + '"' for r in values)
    return (f"      {kind} (t) {{ index_1 (\"{', '.join(f'{s:g}' for s in slews)}\"); "
            f"index_2 (\"{', '.join(f'{c:g}' for c in loads)}\"); values ({rows}); }}\n")


def _shipped_lib(cfg, groups: dict, time_unit: str = "1ns", loads=None):
    """A shipped file of one cell "c" with the timing groups given: (pin, related, when) ->
    {kind: values on the grid}. The grid carries one extra index on each axis, off ours, so
    that an exact lookup is needed."""
    slews = list(cfg.input_slew_ns) + [0.5]
    loads = list(loads or cfg.load_pf) + [0.3]
    pins: dict[str, list[str]] = {}
    for (pin, related, when), tabs in groups.items():
        body = f'      related_pin : "{related}";\n      timing_type : rising_edge;\n      timing_sense : non_unate;\n'
        if when:
            body += f'      when : "{when}";\n'
        for kind, v in tabs.items():
            full = np.full((len(slews), len(loads)), 9.0)
            full[:len(cfg.input_slew_ns), :len(cfg.load_pf)] = v
            body += _table_text(kind, slews, loads, full)
        pins.setdefault(pin, []).append("    timing () {\n" + body + "    }\n")
    text = f'library (x) {{\n  time_unit : "{time_unit}";\n  cell (c) {{\n'
    for pin, ts in pins.items():
        text += f"   pin ({pin}) {{\n    direction : output;\n" + "".join(ts) + "   }\n"
    return parse_liberty(text + "  }\n}\n")


def _ours(cfg, base: float, pin="Q", related="CLK", when="") -> ArcTable:
    n, m = len(cfg.input_slew_ns), len(cfg.load_pf)
    v = [base * (1 + 0.1 * k) * (1 + np.arange(n * m).reshape(n, m) / 7) for k in range(4)]
    return ArcTable("c", related, pin, "rising_edge", "non_unate", cfg.input_slew_ns, cfg.load_pf, *v, when=when)


def _tabs(t: ArcTable, scale: float = 1.0) -> dict:
    return {k: t.table(k) * scale for k in KINDS}


@pytest.mark.unit
def test_every_kind_of_the_arc_is_compared_with_its_own_group(cfg):
    """Four kinds, each against the same kind of the shipped group: ours 5 % below the
    shipped passes both gates with the median 5 % and the max ratio 0.95."""
    t = _ours(cfg, 0.2)
    lib = _shipped_lib(cfg, {("Q", "CLK", ""): _tabs(t, 1 / 0.95)})
    x = shipped.compare_table(cfg, lib, t, "c CLK->Q", "")
    assert x.kinds == KINDS and x.ours.shape == (4, len(cfg.input_slew_ns), len(cfg.load_pf))
    assert x.median_gate and x.upper_gate
    assert x.median_gate.measured == pytest.approx(0.05, rel=1e-6)
    assert x.upper_gate.measured == pytest.approx(0.95, rel=1e-9)
    assert "c CLK->Q" in x.median_gate.name and "c CLK->Q" in x.upper_gate.name


@pytest.mark.unit
@pytest.mark.parametrize("kind", KINDS)
def test_one_kind_just_past_the_bound_fails_the_arc(cfg, kind):
    """One point of one kind (each in turn, transitions included) just past the
    plain-netlist bound fails the arc's upper gate; just inside, it passes."""
    r = cfg.limits.shipped_plain_upper_ratio
    t = _ours(cfg, 0.2)
    for margin, ok in ((-EPS, True), (+EPS, False)):
        ref = _tabs(t, 1 / 0.95)
        ref[kind] = ref[kind].copy()
        ref[kind][-1, -1] = t.table(kind)[-1, -1] / (r + margin)
        x = shipped.compare_table(cfg, _shipped_lib(cfg, {("Q", "CLK", ""): ref}), t, "c CLK->Q", "")
        assert bool(x.upper_gate) is ok and x.median_gate, x.upper_gate.line()
        assert f"max at CLK->Q {kind}" in x.upper_gate.detail


@pytest.mark.unit
@pytest.mark.parametrize("sign", (+1, -1))
def test_the_median_just_past_its_limit_fails_the_arc(cfg, sign):
    lim = cfg.limits.shipped_median_rel_plain
    t = _ours(cfg, 0.2)
    for margin, ok in ((-EPS, True), (+EPS, False)):
        lib = _shipped_lib(cfg, {("Q", "CLK", ""): _tabs(t, 1 / (1 + sign * (lim + margin)))})
        x = shipped.compare_table(cfg, lib, t, "c CLK->Q", "")
        assert bool(x.median_gate) is ok, x.median_gate.line()


@pytest.mark.unit
def test_the_shipped_time_unit_is_read(cfg):
    """A shipped file in ps: its numbers are 1000 times ours, and they compare equal."""
    t = _ours(cfg, 0.2)
    lib = _shipped_lib(cfg, {("Q", "CLK", ""): _tabs(t, 1000.0)}, time_unit="1ps")
    x = shipped.compare_table(cfg, lib, t, "c CLK->Q", "")
    assert x.median_gate.measured == pytest.approx(0.0, abs=1e-9) and x.upper_gate.measured == pytest.approx(1.0)


@pytest.mark.unit
def test_the_group_of_the_same_condition_is_taken_and_the_default_for_ours_unmatched(cfg):
    """The scan flop: the shipped file's SCE group for our SCD path, its unconditioned group
    for our D path (when !SCE, which it does not carry) and for a merged arc (no when). Each
    group differs, so a wrong pick fails by value."""
    t = _ours(cfg, 0.2)
    lib = _shipped_lib(cfg, {("Q", "CLK", "SCE"): _tabs(t, 1 / 0.9), ("Q", "CLK", ""): _tabs(t, 1 / 0.97)})
    assert shipped.compare_table(cfg, lib, t, "c CLK->Q when SCE", "SCE").median_gate.measured == \
        pytest.approx(0.1, rel=1e-6)
    for when in ("!SCE", ""):
        assert shipped.compare_table(cfg, lib, t, "c CLK->Q", when).median_gate.measured == \
            pytest.approx(0.03, rel=1e-6)
    # the conditioned group listed second: still found by its condition
    lib2 = _shipped_lib(cfg, {("Q", "CLK", ""): _tabs(t, 1 / 0.97), ("Q", "CLK", "SCE"): _tabs(t, 1 / 0.9)})
    assert shipped.compare_table(cfg, lib2, t, "c CLK->Q when SCE", "SCE").median_gate.measured == \
        pytest.approx(0.1, rel=1e-6)


@pytest.mark.unit
def test_q_n_is_compared_with_the_q_n_group(cfg):
    q, qn = _ours(cfg, 0.2), _ours(cfg, 0.3, pin="Q_N")
    lib = _shipped_lib(cfg, {("Q", "CLK", ""): _tabs(q, 1 / 0.95), ("Q_N", "CLK", ""): _tabs(qn, 1 / 0.9)})
    assert shipped.compare_table(cfg, lib, qn, "c CLK->Q_N", "").median_gate.measured == pytest.approx(0.1, rel=1e-6)


@pytest.mark.unit
@pytest.mark.parametrize("case", ["no group", "no such pin", "a kind missing", "our slew not an index", "nan"])
def test_a_missing_or_garbled_shipped_group_fails_both_gates(cfg, case):
    t = _ours(cfg, 0.2)
    ref = _tabs(t, 1 / 0.95)
    groups = {("Q", "CLK", ""): ref}
    if case == "no group":
        groups = {("Q", "D", ""): ref}
    elif case == "no such pin":
        t = _ours(cfg, 0.2, pin="Q_N")
    elif case == "a kind missing":
        del ref["fall_transition"]
    elif case == "nan":
        ref["cell_fall"] = ref["cell_fall"].copy()
        ref["cell_fall"][0, 1] = np.nan
    if case == "our slew not an index":
        cfg2 = SimpleNamespace(**{**cfg.__dict__, "input_slew_ns": (0.0186, 0.05)})
        lib = _shipped_lib(cfg, groups)
        x = shipped.compare_table(cfg2, lib, t, "c CLK->Q", "")
    else:
        try:
            lib = _shipped_lib(cfg, groups)
            x = shipped.compare_table(cfg, lib, t, "c CLK->Q", "")
        except KeyError:
            return      # refused before judging: the run stops with the error
    assert not x.median_gate and not x.upper_gate, (x.median_gate.line(), x.upper_gate.line())


def _g(ok, name="g"):
    return Gate(name, 0.5 if ok else 1.5, 1.0, ok)


@pytest.mark.unit
@pytest.mark.parametrize("term", ["median", "upper"])
@pytest.mark.parametrize("which", [0, 2, 4])
def test_one_arc_missing_the_shipped_tables_is_left_out_and_no_other(term, which):
    """Five arcs of two cells (Q and Q_N included), every other gate passing: the one arc whose
    median (or upper) shipped gate fails is left out by its label; the cell's other arc stays."""
    labels = ["c0 CLK->Q", "c0 CLK->Q_N", "c1 CLK->Q", "c1 CLK->Q_N", "c2 GATE->Q"]
    arcs = [SimpleNamespace(label=l, gates=[_g(True)], path_gates=[_g(True)]) for l in labels]
    studies = {l: SimpleNamespace(gates=[_g(True)]) for l in labels}
    found = [SimpleNamespace(label=l, cell=l.split()[0],
                             median_gate=_g(not (k == which and term == "median"), "median"),
                             upper_gate=_g(not (k == which and term == "upper"), "upper"))
             for k, l in enumerate(labels)]
    res = SimpleNamespace(arcs=arcs, refused=[])
    left = mainjob.left_out_arcs(res, studies, found)
    assert [lo.arc for lo in left] == [labels[which]]
    assert [g.name for g in left[0].gates] == [term]
    assert mainjob.left_out_arcs(res, studies, [f for k, f in enumerate(found) if k != which]) == []


@pytest.mark.unit
def test_a_comparison_of_an_arc_the_run_does_not_have_is_refused():
    arcs = [SimpleNamespace(label="c0 CLK->Q", gates=[], path_gates=[])]
    found = [SimpleNamespace(label="c9 CLK->Q", cell="c9", median_gate=_g(True), upper_gate=_g(True))]
    with pytest.raises(ValueError, match="c9 CLK->Q"):
        mainjob.left_out_arcs(SimpleNamespace(arcs=arcs, refused=[]), {"c0 CLK->Q": SimpleNamespace(gates=[])}, found)


def test_every_written_arc_is_compared_with_the_shipped_tables(cfg, full):
    """The main job's sample: one comparison per arc of the calculator (every cell, Q_N
    included) and per arc of each cell characterised directly; each written one passes both
    gates (a miss would have left the arc out)."""
    found = full.facts["shipped"]
    import csv
    with open(full.library.out_dir / "shipped_typical.csv", newline="") as f:
        rows = list(csv.DictReader(f))
    assert len(rows) == sum(x.ours.size for x in found) and {r["arc"] for r in rows} == {x.label for x in found}
    labels = [x.label for x in found]
    assert len(labels) == len(set(labels))
    assert {fa.label for fa in full.library.arcs} <= set(labels)
    written = {(t.cell, t.related_pin, t.pin, t.when) for cd in full.library.cells for t in cd.arcs}
    for cell in cfg.direct_cells:
        assert any(x.cell == cell for x in found), cell
    gone = {lo.arc for lo in full.facts["left_out"]}
    for x in found:
        print(x.median_gate.line())
        print(x.upper_gate.line())
        assert x.kinds == KINDS
        if x.label not in gone and x.cell in {c for c, *_ in written}:
            assert x.median_gate and x.median_gate in full.gates
            if x.cell in cfg.direct_cells:        # their bound stands on UNMET.md (tests/test_unmet.py)
                assert x.upper_gate not in full.gates
            else:
                assert x.upper_gate and x.upper_gate in full.gates
    seq = {fa.label for fa in full.library.arcs}
    assert {x.label for x in found if x.label in seq and x.cell in {c for c, *_ in written}} >= \
        {fa.label for fa in full.library.arcs if fa.label not in gone and fa.info.name in {c for c, *_ in written}}


@pytest.mark.unit
def test_the_comparison_runs_on_the_shipped_groups_own_first_indices(cfg):
    """A cell of twice the drive: its shipped loads scale (0.001, 0.0468 pF); ours are run
    there, never on our own grid's 0.0234 pF, which the shipped table does not hold."""
    t = _ours(cfg, 0.2)
    loads = (cfg.load_pf[0], 2 * cfg.load_pf[1])
    lib = _shipped_lib(cfg, {("Q", "CLK", ""): _tabs(t)}, loads=loads)
    assert shipped.shipped_grid(cfg, lib, "c", "Q", "CLK") == (tuple(cfg.input_slew_ns), loads)
    lib1 = _shipped_lib(cfg, {("Q", "CLK", ""): _tabs(t)})
    assert shipped.shipped_grid(cfg, lib1, "c", "Q", "CLK") == (tuple(cfg.input_slew_ns), tuple(cfg.load_pf))


@pytest.mark.unit
def test_a_shipped_group_whose_kinds_lie_on_different_grids_is_refused(cfg):
    t = _ours(cfg, 0.2)
    lib = _shipped_lib(cfg, {("Q", "CLK", ""): _tabs(t)})
    g = shipped.shipped_group(lib, "c", "Q", "CLK")
    tab = g.one("fall_transition")
    tab.complex["index_2"] = ["0.001, 0.05, 0.3"]
    with pytest.raises(KeyError, match="different grids"):
        shipped.shipped_grid(cfg, lib, "c", "Q", "CLK")



@pytest.mark.unit
def test_the_comparison_frame_holds_every_point_in_order(cfg):
    """One row per arc, kind, slew and load, in that order, with ours, the shipped value,
    their ratio and our relative error: the table written as shipped_typical.csv."""
    t = _ours(cfg, 0.2)
    lib = _shipped_lib(cfg, {("Q", "CLK", ""): _tabs(t, 1 / 0.95)})
    a = shipped.compare_table(cfg, lib, t, "c CLK->Q", "")
    t2 = _ours(cfg, 0.3, pin="Q_N")
    lib2 = _shipped_lib(cfg, {("Q_N", "CLK", ""): _tabs(t2, 1 / 0.9)})
    b = shipped.compare_table(cfg, lib2, t2, "c CLK->Q_N", "")
    f = shipped.comparison_frame([a, b])
    n, m = len(cfg.input_slew_ns), len(cfg.load_pf)
    assert len(f) == 2 * 4 * n * m
    assert list(f["arc"][:4 * n * m]) == ["c CLK->Q"] * (4 * n * m)
    first, last = f.iloc[0], f.iloc[-1]
    assert (first["kind"], first["slew_ns"], first["load_pf"]) == ("cell_rise", cfg.input_slew_ns[0], cfg.load_pf[0])
    assert (last["arc"], last["kind"], last["slew_ns"], last["load_pf"]) == \
        ("c CLK->Q_N", "fall_transition", cfg.input_slew_ns[-1], cfg.load_pf[-1])
    assert first["ours_ns"] == pytest.approx(t.cell_rise[0, 0]) and first["ours_over_shipped"] == pytest.approx(0.95)
    assert last["rel_error"] == pytest.approx(-0.1) and last["shipped_ns"] == pytest.approx(t2.fall_transition[-1, -1] / 0.9)
