"""A scan flop's merged data paths: where the D path's written table stands for the SCD path
too, the SCD path's own reference runs are held to it within the held-out allowance."""
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from zavsat import library
from zavsat.cells import cell_info, data_paths
from zavsat.tables import ArcTable, Point

pytestmark = pytest.mark.unit

SCAN = "sg13g2_sdfbbp_1"
ARC = (SCAN, "CLK", "Q")
LABEL = f"{SCAN} CLK->Q through SCD (the D path's table)"
POINTS = [Point(1.2, 25.0), Point(0.7, -40.0), Point(1.65, 150.0)]


def _table(value_ns=0.3, when=""):
    return ArcTable(SCAN, "CLK", "Q", "rising_edge", "non_unate", (0.0186, 0.0966), (0.001, 0.0055),
                    *(np.full((2, 2), value_ns) for _ in ArcTable.KINDS), when)


def _at(t: ArcTable, kind: str, entry, value_ns: float) -> ArcTable:
    """t with one entry of one kind set to value_ns."""
    x = t.table(kind).copy()
    x[entry] = value_ns
    return replace(t, **{kind: x})


def _sides(value_ns=0.3):
    """The written table and the SCD path's own runs, equal at every point."""
    return {p: _table(value_ns) for p in POINTS}, {p: _table(value_ns) for p in POINTS}


def _gates(cfg, written, runs, entries=None, label=LABEL):
    return library.merged_path_gates(cfg, label, ARC, written, runs, entries)


def test_equal_tables_pass_every_kind(cfg):
    gs = _gates(cfg, *_sides())
    assert [g.name.split(" over ")[0].rsplit(" ", 1)[1] for g in gs] == list(ArcTable.KINDS)
    assert all(gs) and all(LABEL in g.name for g in gs)


@pytest.mark.parametrize("kind", ArcTable.KINDS)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("term, ref_ns", [("rel", 0.3), ("abs", 0.01)])
@pytest.mark.parametrize("side, ok", [(1 + 1e-9, False), (1 - 1e-9, True)])
def test_one_entry_just_past_or_within_the_allowance(cfg, kind, sign, term, ref_ns, side, ok):
    """One entry of one kind at one point, the written table off the SCD path's own run by
    the allowance times side, above or below: on the relative term (0.3 ns: 5 % is 15 ps)
    or the absolute (0.01 ns: 5 % is 0.5 ps, under 2 ps). That kind alone fails, or none."""
    rel, abs_ns = cfg.limits.heldout_worst_rel, cfg.limits.heldout_worst_abs_ns
    allow = rel * ref_ns if term == "rel" else abs_ns
    assert allow == max(rel * ref_ns, abs_ns)
    written, runs = _sides(ref_ns)
    written[POINTS[1]] = _at(written[POINTS[1]], kind, (1, 0), ref_ns + sign * allow * side)
    gs = _gates(cfg, written, runs)
    assert [bool(g) for g in gs] == [ok or k != kind for k in ArcTable.KINDS], [g.line() for g in gs]
    failed = [g for g in gs if not g]
    if failed:
        assert "0.7 V, -40 C, table point 2" in failed[0].detail, failed[0].detail


def test_the_arcs_wider_bound_is_its_allowance(tmp_path):
    """A wider bound of the scan flop's CLK->Q fall_transition (8 %) is that kind's allowance;
    the other kinds keep the specification's."""
    from importlib import resources

    from zavsat.config import load_config
    text = resources.files("zavsat").joinpath("data/zavsat.toml").read_text()
    text = text[:text.index("[wider_bounds]")] + (
        f'[wider_bounds]\n[[wider_bounds.class]]\ncell = "{SCAN}"\nrelated_pin = "CLK"\npin = "Q"\n'
        'kinds = ["fall_transition"]\nheldout_worst_rel = 0.08\nreason = "measured"\n')
    path = tmp_path / "wider.toml"
    path.write_text(text)
    wide = load_config(path)
    written, runs = _sides()
    for kind in ("cell_rise", "fall_transition"):
        written[POINTS[0]] = _at(written[POINTS[0]], kind, (0, 1), 0.3 * 1.07)
    gs = _gates(wide, written, runs)
    assert [bool(g) for g in gs] == [False, True, True, True], [g.line() for g in gs]
    assert "wider bound of the class: 0.08" in gs[3].name


def test_only_the_entries_asked_for_are_judged(cfg):
    """An entry the CI sample does not run (nan in the SCD runs), and far off in the written
    table, is not judged; the sampled entry is."""
    written, runs = _sides()
    for p in POINTS:
        written[p] = _at(written[p], "cell_rise", (0, 0), 9.9)
        for kind in ArcTable.KINDS:
            runs[p] = _at(runs[p], kind, (0, 0), np.nan)
    entries = [(1, 0)]
    assert all(_gates(cfg, written, runs, entries))
    written[POINTS[2]] = _at(written[POINTS[2]], "cell_fall", (1, 0), 0.3 * 1.06)
    assert [bool(g) for g in _gates(cfg, written, runs, entries)] == [True, False, True, True]


@pytest.mark.parametrize("garble", ["a point run on one side only", "the SCD runs missing", "no points",
                                    "an entry not run", "a prediction not finite", "an entry outside the table",
                                    "tables of another shape"])
def test_input_it_cannot_judge_fails(cfg, garble):
    written, runs = _sides()
    entries = [(1, 0)]
    if garble == "a point run on one side only":
        runs.pop(POINTS[2])
    elif garble == "the SCD runs missing":
        runs = {}
    elif garble == "no points":
        written, runs = {}, {}
    elif garble == "an entry not run":
        runs[POINTS[0]] = _at(runs[POINTS[0]], "rise_transition", (1, 0), np.nan)
    elif garble == "a prediction not finite":
        written[POINTS[0]] = _at(written[POINTS[0]], "rise_transition", (1, 0), np.inf)
    elif garble == "an entry outside the table":
        entries = [(2, 0)]
    else:
        runs[POINTS[1]] = replace(runs[POINTS[1]], cell_fall=np.full((3, 2), 0.3))
    gs = _gates(cfg, written, runs, entries)
    assert len(gs) == 4 and not all(gs)
    assert all(g.measured == float("inf") for g in gs if not g)
    if garble in ("an entry not run", "a prediction not finite"):
        assert [bool(g) for g in gs] == [True, True, False, True]
    if garble == "tables of another shape":
        assert [bool(g) for g in gs] == [True, False, True, True]


# ------------------------------------------------------------------ which arcs stand for another path

def _arc(cell: str, path_name: str | None, when: str = "", out: str = "Q"):
    info = cell_info(cell)
    path = None if path_name is None else next(p for p in data_paths(info) if p.name == path_name)
    calc = SimpleNamespace(predict=lambda v, t: _table(0.3 + 0.01 * v + 1e-4 * t), template=_table())
    return library.FlopArc(info, out, path, {}, calc, replace(_table(), pin=out, when=when))


def test_a_merged_scan_arc_stands_for_the_scd_path():
    assert [p.name for p in library.merged_paths(_arc(SCAN, "D"))] == ["SCD"]
    assert [p.name for p in library.merged_paths(_arc(SCAN, "D", out="Q_N"))] == ["SCD"]


@pytest.mark.parametrize("cell, path, when", [
    (SCAN, "D", "!SCE"),            # kept apart: each path writes its own table
    (SCAN, "SCD", "SCE"),
    ("sg13g2_dfrbp_1", "D", ""),    # one data path
    ("sg13g2_dlhq_1", None, ""),    # a latch
])
def test_other_arcs_stand_for_no_other_path(cell, path, when):
    assert library.merged_paths(_arc(cell, path, when)) == []


def test_the_check_runs_the_scd_paths_own_reference_against_the_written_table(cfg, monkeypatch):
    """check_merged_paths asks the reference for the SCD path at the points and entries given
    and holds each kind of the runs to the arc's calculator there; an arc that stands for no
    other path runs nothing."""
    from zavsat.reference import flops
    asked = []

    def check_flop(cfg_, kit, header, info, points, out, path, entries):
        asked.append((info.name, list(points), out, path, entries))
        return {p: _table(0.3 + 0.01 * p.vdd_v + 1e-4 * p.temperature_c) for p in points}

    monkeypatch.setattr(flops, "check_flop", check_flop)
    fa = _arc(SCAN, "D")
    pts, entries = POINTS[:1], [(1, 0)]
    gs = library.check_merged_paths(cfg, None, None, fa, pts, entries)
    assert asked == [(SCAN, pts, "Q", "SCD", entries)]
    assert len(gs) == 4 and all(gs) and all("through SCD (the D path's table)" in g.name for g in gs)
    assert all("over 1 (VDD, T) points" in g.name for g in gs)

    def off(cfg_, kit, header, info, points, out, path, entries):
        return {p: _at(_table(0.3 + 0.01 * p.vdd_v + 1e-4 * p.temperature_c), "cell_fall", (1, 0), 0.2)
                for p in points}
    monkeypatch.setattr(flops, "check_flop", off)
    assert [bool(g) for g in library.check_merged_paths(cfg, None, None, fa, pts, entries)] == [True, False, True, True]

    asked.clear()
    monkeypatch.setattr(flops, "check_flop", check_flop)
    assert library.check_merged_paths(cfg, None, None, _arc(SCAN, "D", "!SCE"), pts, entries) == []
    assert asked == []
