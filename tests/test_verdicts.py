"""The verdicts over many items judged on OpenSTA and Liberty output, each on its pure
judging function, with no simulator or EDA tool started:

- OpenSTA's report_dcalc against the calculator (mainjob.dcalc_gate, every_arc_gate,
  path_dcalc_gate) and the parsing of report_dcalc (sta.parse_dcalc);
- the path gate, ngspice of write_path_spice against OpenSTA over the path's edges
  (path.path_gate), OpenSTA's path delays from report_checks (sta.parse_arrivals,
  path.sta_path_delays) and the clock edges of the written deck (path._rising_mid_times);
- the check design's Yosys gate (mainjob.yosys_gate) and the clock gate's report_checks
  gate (sta.parse_gating, mainjob.gating_gate);
- the Liberty entries: each table's worst error (entries.table_gates) and each pin
  capacitance (entries.pin_cap_gates);
- the shipped-corner median and max ours/shipped over the shipped points
  (shipped.shipped_gates).

For each: the worst value with the extreme item first and then last (and where it is,
when reported); a case just past the limit on each side (ours above and below the
reference) that fails and just inside that passes, the limits read from cfg; removed or
garbled input that fails; one item failing among several that pass. The OpenSTA texts
below are in the format of sta 3.1.0's report_dcalc and report_checks between the
markers of zavsat/signoff/tcl/dcalc_arcs.tcl, arrival.tcl and clock_gating.tcl (see the texts
copied from real runs in tests/test_sta_parse.py)."""
from __future__ import annotations

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from zavsat.liberty import entries
from zavsat import mainjob
from zavsat.signoff import shipped, sta
from zavsat.signoff import path as pathmod
from zavsat.signoff.path import PathError, PathResult
from zavsat.tables import ArcTable

pytestmark = pytest.mark.unit

EPS = 1e-6                 # just past / just inside a relative limit
POSITIONS = ("first", "last")
SIDES = (+1, -1)           # ours above, below the reference


def _placed(items: list, k: int, position: str) -> list:
    """items with item k moved first or last."""
    rest = [x for i, x in enumerate(items) if i != k]
    return [items[k]] + rest if position == "first" else rest + [items[k]]


# ------------------------------------------------------------------ report_dcalc texts

def _edge_text(from_port: str, from_edge: str, to_port: str, to_edge: str, slew_ns: float, load_pf: float,
               delay_ns: float, slew_out_ns: float) -> str:
    """One arc edge of report_dcalc -digits 6 (no parasitics: no Pi model line)."""
    table = ("|        0.001000     0.023400\n"
             "v      --------------------\n"
             "0.018600 | 0.189861     0.248624\n"
             "0.096600 | 0.227802     0.286641\n")
    axes = (f"------- input_net_transition = {slew_ns:.6f}\n"
            f"|       total_output_net_capacitance = {load_pf:.6f}\n")
    return (f"{from_port} {from_edge} -> {to_port} {to_edge}\n"
            "P = 1.000000 V = 1.200000 T = 25.000000\n"
            + axes + table
            + f"Table value = {delay_ns:.6f}\nPVT scale factor = 1.000000\nDelay = {delay_ns:.6f}\n\n"
            + axes + table
            + f"Table value = {slew_out_ns:.6f}\nPVT scale factor = 1.000000\nSlew = {slew_out_ns:.6f}\n\n"
            "...............................................\n")


def _section(inst: str, cell: str, from_port: str, to_port: str, edges: list[tuple]) -> str:
    """dcalc_arcs.tcl's section of one arc: edges as (from_edge, to_edge, slew, load, delay)."""
    body = "".join(_edge_text(from_port, fe, to_port, te, s, c, d, 0.03) for fe, te, s, c, d in edges)
    return (f"ZAVSAT dcalc_begin {inst} {cell} {inst}/{from_port} {inst}/{to_port}\n"
            f"Library: zavsat_typ\nCell: {cell}\nArc sense: negative_unate\nArc type: combinational\n"
            + body.rstrip("\n") + "\nZAVSAT dcalc_end\n")


# three cells' arcs, each on both output edges: (cell, from, to) -> (rise delay, fall delay) ns
ARCS = {("sg13g2_nand2_1", "A", "Y"): (0.2, 0.25), ("sg13g2_nand2_1", "B", "Y"): (0.22, 0.27),
        ("sg13g2_inv_1", "A", "Y"): (0.15, 0.12), ("sg13g2_buf_4", "A", "X"): (0.3, 0.28)}


def _report(delays: dict | None = None, drop: tuple | None = None) -> str:
    """dcalc_arcs.tcl's whole output on ARCS (delays overriding), without the arc edge drop
    ((cell, from, to, edge) or (cell, from, to))."""
    delays = dict(ARCS if delays is None else delays)
    out = ["ZAVSAT step liberty zavsat_typ.lib", "ZAVSAT step analysis"]
    for k, ((cell, a, y), (rise, fall)) in enumerate(delays.items()):
        edges = [("v", "^", 0.031, 0.0043, rise), ("^", "v", 0.031, 0.0043, fall)]
        if drop is not None and drop[:3] == (cell, a, y):
            if len(drop) == 3:
                continue
            edges = [e for e in edges if {"^": "rise", "v": "fall"}[e[1]] != drop[3]]
        out.append(_section(f"u{k}", cell, a, y, edges).rstrip("\n"))
    return "\n".join(out) + "\nZAVSAT dcalc_done\n"


def _ref_of(refs: dict):
    """The calculator's number of each arc edge: refs (cell, from, to) -> (rise, fall)."""
    def ref_of(arc):
        r = refs.get((arc.cell, arc.from_pin, arc.to_pin))
        return None if r is None else r[0 if arc.edge == "rise" else 1]
    return ref_of


def _dcalc_verdict(cfg, text: str, refs: dict | None = None):
    got = sta.parse_dcalc(text)
    return mainjob.dcalc_gate(got, set(ARCS), _ref_of(ARCS if refs is None else refs),
                               cfg.limits.dcalc_vs_calculator_rel, "dcalc")


def test_parse_dcalc_reads_every_arc_edge_of_the_text():
    got = sta.parse_dcalc(_report())
    assert len(got) == 2 * len(ARCS)
    assert {(a.cell, a.from_pin, a.to_pin, a.edge): a.delay_ns for a in got} == {
        (*k, e): d for k, v in ARCS.items() for e, d in zip(("rise", "fall"), v)}
    assert all((a.slew_in_ns, a.load_pf, a.slew_out_ns) == (0.031, 0.0043, 0.03) for a in got)


def test_dcalc_gate_passes_the_calculators_own_numbers(cfg):
    g = _dcalc_verdict(cfg, _report())
    assert g and g.measured == 0.0 and g.limit == cfg.limits.dcalc_vs_calculator_rel


@pytest.mark.parametrize("position", POSITIONS)
def test_dcalc_gate_takes_the_worst_arc_edge_wherever_it_is(cfg, position):
    """Unequal errors (2, 4, 6 and 8 tenths of the limit): the measured figure is the largest,
    named where it is, whether that arc comes first or last in OpenSTA's output."""
    lim = cfg.limits.dcalc_vs_calculator_rel
    keys = list(ARCS)
    fracs = [0.2, 0.4, 0.6, 0.8]
    arcs = [sta.DcalcArc(c, f"u{i}", a, y, "rise", 0.03, 0.004, ARCS[(c, a, y)][0] * (1 + f * lim), 0.03)
            for i, ((c, a, y), f) in enumerate(zip(keys, fracs))]
    arcs += [sta.DcalcArc(c, f"u{i}", a, y, "fall", 0.03, 0.004, ARCS[(c, a, y)][1], 0.03)
             for i, (c, a, y) in enumerate(keys)]
    worst = arcs[3]
    got = _placed(arcs, 3, position)
    g = mainjob.dcalc_gate(got, set(ARCS), _ref_of(ARCS), lim, "dcalc")
    assert g
    assert g.measured == pytest.approx(0.8 * lim, rel=1e-9)
    assert f"worst at {worst.cell} {worst.from_pin}->{worst.to_pin} rise" in g.detail


@pytest.mark.parametrize("sign", SIDES)
@pytest.mark.parametrize("position", POSITIONS)
def test_dcalc_gate_one_arc_edge_just_past_the_limit_fails(cfg, sign, position):
    """Every arc edge on the calculator's number but one, just inside (passes) or just past
    (fails) dcalc_vs_calculator_rel, OpenSTA above and below the calculator."""
    lim = cfg.limits.dcalc_vs_calculator_rel
    arcs = [sta.DcalcArc(c, "u", a, y, e, 0.03, 0.004, d, 0.03)
            for (c, a, y), ds in ARCS.items() for e, d in zip(("rise", "fall"), ds)]
    k = 5
    for margin, ok in ((-EPS, True), (+EPS, False)):
        one = list(arcs)
        x = one[k]
        one[k] = sta.DcalcArc(x.cell, x.instance, x.from_pin, x.to_pin, x.edge, x.slew_in_ns, x.load_pf,
                              x.delay_ns * (1 + sign * (lim + margin)), x.slew_out_ns)
        g = mainjob.dcalc_gate(_placed(one, k, position), set(ARCS), _ref_of(ARCS), lim, "dcalc")
        assert bool(g) is ok, (sign, margin, g.line())
        assert g.measured == pytest.approx(lim + margin, rel=1e-6)
        assert f"worst at {x.cell} {x.from_pin}->{x.to_pin} {x.edge}" in g.detail


@pytest.mark.parametrize("sign", SIDES)
def test_dcalc_gate_through_the_report_text_one_arc_off(cfg, sign):
    """The same through OpenSTA's printed text (6 digits): a margin of 1e-4 of the limit
    survives the rounding of a delay near 0.25 ns."""
    lim = cfg.limits.dcalc_vs_calculator_rel
    margin = 1e-4
    for m, ok in ((-margin, True), (+margin, False)):
        delays = dict(ARCS)
        rise, fall = delays[("sg13g2_nand2_1", "B", "Y")]
        delays[("sg13g2_nand2_1", "B", "Y")] = (rise, fall * (1 + sign * (lim + m)))
        g = _dcalc_verdict(cfg, _report(delays))
        assert bool(g) is ok, g.line()
        assert "worst at sg13g2_nand2_1 B->Y fall" in g.detail


@pytest.mark.parametrize("drop", [("sg13g2_inv_1", "A", "Y"), ("sg13g2_nand2_1", "B", "Y", "fall"),
                                  ("sg13g2_buf_4", "A", "X", "rise")])
def test_dcalc_gate_an_arc_or_edge_opensta_did_not_report_fails(cfg, drop):
    """One arc (or one output edge of one arc) missing among many, every other on the
    calculator's number: the gate fails and names what is missing."""
    g = _dcalc_verdict(cfg, _report(drop=drop))
    assert not g
    assert g.measured == 0.0                   # the arcs reported are exact: the missing one fails it
    missing = [f"{drop[0]} {drop[1]}->{drop[2]} {e}" for e in (("rise", "fall") if len(drop) == 3 else drop[3:])]
    assert all(m in g.detail for m in missing), g.detail


def test_dcalc_gate_an_arc_with_no_calculator_fails(cfg):
    refs = {k: v for k, v in ARCS.items() if k != ("sg13g2_buf_4", "A", "X")}
    g = mainjob.dcalc_gate(sta.parse_dcalc(_report()), set(refs), _ref_of(refs),
                            cfg.limits.dcalc_vs_calculator_rel, "dcalc")
    assert not g and "sg13g2_buf_4 A->X rise: no calculator of this arc" in g.detail


def test_dcalc_gate_a_calculator_that_cannot_read_its_table_fails(cfg):
    def ref_of(arc):
        if arc.cell == "sg13g2_inv_1":
            raise ValueError("bilinear: a (1, 2) table on 2 x 2 indices")
        return _ref_of(ARCS)(arc)
    g = mainjob.dcalc_gate(sta.parse_dcalc(_report()), set(ARCS), ref_of, cfg.limits.dcalc_vs_calculator_rel,
                            "dcalc")
    assert not g and "sg13g2_inv_1 A->Y rise: no calculator number" in g.detail


@pytest.mark.parametrize("bad", ["delay", "reference"])
def test_dcalc_gate_a_nan_fails(cfg, bad):
    arcs = sta.parse_dcalc(_report())
    refs = dict(ARCS)
    if bad == "delay":
        x = arcs[2]
        arcs[2] = sta.DcalcArc(x.cell, x.instance, x.from_pin, x.to_pin, x.edge, x.slew_in_ns, x.load_pf,
                               float("nan"), x.slew_out_ns)
    else:
        refs[("sg13g2_inv_1", "A", "Y")] = (float("nan"), 0.12)
    g = mainjob.dcalc_gate(arcs, set(ARCS), _ref_of(refs), cfg.limits.dcalc_vs_calculator_rel, "dcalc")
    assert not g


def test_dcalc_gate_an_empty_report_fails(cfg):
    assert sta.parse_dcalc("ZAVSAT step analysis\nZAVSAT dcalc_done\n") == []
    g = mainjob.dcalc_gate([], set(ARCS), _ref_of(ARCS), cfg.limits.dcalc_vs_calculator_rel, "dcalc")
    assert not g and "sg13g2_inv_1 A->Y rise" in g.detail


def test_dcalc_gate_nothing_expected_and_nothing_reported_fails(cfg):
    g = mainjob.dcalc_gate([], set(), _ref_of(ARCS), cfg.limits.dcalc_vs_calculator_rel, "dcalc")
    assert not g


@pytest.mark.parametrize("garble, match", [
    (lambda t: t.replace("ZAVSAT dcalc_end\nZAVSAT dcalc_begin u1", "ZAVSAT dcalc_begin u1", 1), "no end marker"),
    (lambda t: t.replace("ZAVSAT dcalc_end\nZAVSAT dcalc_done", "ZAVSAT dcalc_done"), "no end marker"),
    (lambda t: t.replace("ZAVSAT dcalc_begin u0", "ZAVSAT dcalc_begin_u0", 1), "bad marker"),
    (lambda t: t.replace("ZAVSAT dcalc_begin u2 sg13g2_inv_1 u2/A u2/Y\n", "", 1), "without a begin"),
    (lambda t: t.replace("A ^ -> Y v", "A ^ -> Y", 1), "unreadable arc line"),
    (lambda t: t.replace("B v -> Y ^", "A v -> Y ^", 1), "printed the arc"),
    (lambda t: t.replace("Delay = 0.200000", "Delay = 0.2.0", 1), "not a number"),
    (lambda t: t.replace("Delay = 0.200000", "Delay = 0.2 ns", 1), "unreadable line"),
    (lambda t: t.replace("Slew = 0.030000", "Slew = abc", 1), "unreadable line"),
    (lambda t: t.replace("total_output_net_capacitance = 0.004300", "total_output_net_capacitance = 4.3fF", 1),
     "unreadable table axis"),
    (lambda t: t.replace("------- input_net_transition = 0.031000", "------- input_net_transition = 3e", 1),
     "not a number"),
    (lambda t: t.replace("Delay = 0.250000\n", "", 1), "no 'Delay ='"),
    (lambda t: t.replace("------- input_net_transition = 0.031000\n", "", 1), "axis is missing"),
    (lambda t: t.replace("Y ^\nP = 1.000000", "Y ^\nDelay = 0.1\nP = 1.000000", 1), "a second 'Delay ='"),
])
def test_parse_dcalc_garbled_text_raises(garble, match):
    text = _report()
    bad = garble(text)
    assert bad != text
    with pytest.raises(sta.StaError, match=match):
        sta.parse_dcalc(bad)


def _fake_run_sta(monkeypatch, output: str):
    """sta.run_sta replaced by one that returns output: no sta is started."""
    seen = []

    def run_sta(script, variables, workdir):
        seen.append(script)
        return output
    monkeypatch.setattr(sta, "run_sta", run_sta)
    return seen


def _design_files(tmp_path: Path) -> dict:
    files = {}
    for name in ("zavsat.lib", "design.v", "design.spef", "design.sdc"):
        (tmp_path / name).write_text("* placeholder\n")
        files[name] = tmp_path / name
    return files


@pytest.mark.parametrize("output, match", [
    ("", "did not finish"),
    ("ZAVSAT step analysis\n", "did not finish"),
    ("ZAVSAT step analysis\nZAVSAT dcalc_done\n", "no cell arc found"),
])
def test_path_dcalc_an_empty_or_unfinished_report_raises(monkeypatch, tmp_path, output, match):
    f = _design_files(tmp_path)
    seen = _fake_run_sta(monkeypatch, output)
    with pytest.raises(sta.StaError, match=match):
        sta.path_dcalc([f["zavsat.lib"]], f["design.v"], "top", f["design.spef"], f["design.sdc"], tmp_path / "w")
    assert seen == ["dcalc.tcl"]


def test_cells_dcalc_an_unfinished_report_raises_and_an_empty_one_fails_the_gate(monkeypatch, tmp_path, cfg):
    f = _design_files(tmp_path)
    _fake_run_sta(monkeypatch, _report().replace("ZAVSAT dcalc_done\n", ""))
    with pytest.raises(sta.StaError, match="did not finish"):
        sta.cells_dcalc([f["zavsat.lib"]], f["design.v"], "top", f["design.sdc"], [], tmp_path / "w")
    _fake_run_sta(monkeypatch, "ZAVSAT step analysis\nZAVSAT dcalc_done\n")
    got = sta.cells_dcalc([f["zavsat.lib"]], f["design.v"], "top", f["design.sdc"], [], tmp_path / "w")
    assert got == [] and not mainjob.dcalc_gate(got, set(ARCS), _ref_of(ARCS), cfg.limits.dcalc_vs_calculator_rel,
                                                 "dcalc")


# ------------------------------------------------------------------ every arc of every cell; the path's arcs

SLEWS_NS, LOADS_PF = (0.02, 0.1), (0.001, 0.02)


def _table(cell: str, rel: str, pin: str, rise: float, fall: float) -> ArcTable:
    """An arc whose cell_rise is rise and cell_fall is fall everywhere (bilinear gives it
    back at any slew and load)."""
    def full(x):
        return np.full((2, 2), x)
    return ArcTable(cell, rel, pin, "combinational", "negative_unate", SLEWS_NS, LOADS_PF,
                    full(rise), full(fall), full(0.03), full(0.03))


class _Calc:
    """A calculator of one arc: its own number per kind at the corner, and where it was asked."""
    def __init__(self, rise, fall):
        self.values, self.asked = {"cell_rise": rise, "cell_fall": fall}, []

    def at(self, kind, vdd_v, temperature_c, slew_ns, load_pf):
        self.asked.append((kind, vdd_v, temperature_c, slew_ns, load_pf))
        return self.values[kind]


def _library_result(table_delays: dict, calc_delays: dict):
    """A stand-in for library.LibraryResult: cells with their written tables, arcs with a
    calculator (a flop's) for the keys of calc_delays."""
    by_cell: dict = {}
    for (c, a, y), (r, f) in table_delays.items():
        by_cell.setdefault(c, []).append(_table(c, a, y, r, f))
    cells = [SimpleNamespace(info=SimpleNamespace(name=c), arcs=ts) for c, ts in by_cell.items()]
    arcs = [SimpleNamespace(info=SimpleNamespace(name=c), related=a, out=y, predicted=SimpleNamespace(when=""),
                            calc=_Calc(*v)) for (c, a, y), v in calc_delays.items()]
    return SimpleNamespace(cells=cells, arcs=arcs, corner=SimpleNamespace(vdd_v=0.9, temperature_c=-40.0))


def test_every_arc_gate_compares_a_flop_arc_with_its_calculator_and_others_with_their_table(cfg):
    """The flop arc's number is its calculator's at the corner, not its written table's."""
    lim = cfg.limits.dcalc_vs_calculator_rel
    flop = ("sg13g2_dfrbp_1", "CLK", "Q")
    tables = {**ARCS, flop: (0.4, 0.35)}
    got = sta.parse_dcalc(_report(tables))
    res = _library_result(tables, {flop: (0.4, 0.35)})
    g = mainjob.every_arc_gate(cfg, res, got)
    assert g and g.measured == pytest.approx(0.0, abs=1e-12)
    assert ("cell_rise", 0.9, -40.0, 0.031, 0.0043) in res.arcs[0].calc.asked
    # the calculator off by twice the limit: fails even though the written table agrees
    res = _library_result(tables, {flop: (0.4 * (1 + 2 * lim), 0.35)})
    g = mainjob.every_arc_gate(cfg, res, got)
    assert not g and "worst at sg13g2_dfrbp_1 CLK->Q rise" in g.detail
    # a table off by twice the limit fails too
    res = _library_result({**tables, ("sg13g2_inv_1", "A", "Y"): (0.15, 0.12 * (1 - 2 * lim))},
                        {flop: (0.4, 0.35)})
    g = mainjob.every_arc_gate(cfg, res, got)
    assert not g and "worst at sg13g2_inv_1 A->Y fall" in g.detail


def test_every_arc_gate_reads_the_table_of_an_arc_whose_calculator_has_a_when(cfg):
    """A scan flop's arc with a `when` shares its pins with the others: OpenSTA's arc is read
    from the written table, not from that calculator."""
    lim = cfg.limits.dcalc_vs_calculator_rel
    flop = ("sg13g2_sdfbbp_1", "CLK", "Q")
    tables = {**ARCS, flop: (0.4, 0.35)}
    res = _library_result(tables, {flop: (0.4 * (1 + 2 * lim), 0.35)})
    res.arcs[0].predicted.when = "SCE"
    assert mainjob.every_arc_gate(cfg, res, sta.parse_dcalc(_report(tables)))
    assert res.arcs[0].calc.asked == []


def test_every_arc_gate_an_arc_written_but_not_reported_fails(cfg):
    tables = {**ARCS, ("sg13g2_dlhq_1", "D", "Q"): (0.3, 0.3)}
    g = mainjob.every_arc_gate(cfg, _library_result(tables, {}), sta.parse_dcalc(_report()))
    assert not g and "sg13g2_dlhq_1 D->Q rise" in g.detail and "sg13g2_dlhq_1 D->Q fall" in g.detail


def test_every_arc_gate_an_arc_reported_but_not_written_fails(cfg):
    tables = {k: v for k, v in ARCS.items() if k != ("sg13g2_buf_4", "A", "X")}
    g = mainjob.every_arc_gate(cfg, _library_result(tables, {}), sta.parse_dcalc(_report()))
    assert not g and "sg13g2_buf_4 A->X" in g.detail


def test_path_dcalc_gate_reads_each_arc_from_its_cells_table(cfg):
    lim = cfg.limits.dcalc_vs_calculator_rel
    res = _library_result(ARCS, {})
    got = sta.parse_dcalc(_report())
    assert mainjob.path_dcalc_gate(cfg, got, res.cells)
    # one edge of one arc just past the limit, each side
    for sign in SIDES:
        bad = dict(ARCS)
        bad[("sg13g2_inv_1", "A", "Y")] = (0.15 * (1 + sign * (lim + 1e-3)), 0.12)
        g = mainjob.path_dcalc_gate(cfg, sta.parse_dcalc(_report(bad)), res.cells)
        assert not g and "worst at sg13g2_inv_1 A->Y rise" in g.detail
    # an arc on the path of a cell not written, or an edge of an arc missing
    other = _library_result({k: v for k, v in ARCS.items() if k[0] != "sg13g2_inv_1"}, {})
    assert not mainjob.path_dcalc_gate(cfg, got, other.cells)
    assert not mainjob.path_dcalc_gate(cfg, sta.parse_dcalc(_report(drop=("sg13g2_inv_1", "A", "Y", "fall"))),
                                        res.cells)
    assert not mainjob.path_dcalc_gate(cfg, [], res.cells)


# ------------------------------------------------------------------ the path: report_checks and ngspice

def _arrival_section(mm: str, rf: str, clock_ns: float, data_ns: float, launch: str = "^") -> str:
    """arrival.tcl's section of one path (report_checks -format full_clock_expanded)."""
    e = "^" if rf == "rise" else "v"
    q_ns = data_ns - 0.05
    return f"""ZAVSAT arrival_begin {mm} {rf} data_arrival_s={data_ns * 1e-9!r}
Startpoint: ff1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: ff2 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: {mm}

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000   clock clk (rise edge)
                           0.000000    0.000000   clock source latency
   0.010957    0.000000    0.000000    0.000000 ^ clk (in)
   0.012932    0.029111    {clock_ns:.6f}    {clock_ns:.6f} ^ clkbuf_0_clk/X (sg13g2_buf_4)
               0.022666    0.000000    {clock_ns:.6f} {launch} ff1/CLK (sg13g2_dfrbp_1)
   0.003684    0.029522    0.198843    {q_ns:.6f} ^ ff1/Q (sg13g2_dfrbp_1)
   0.003288    0.033465    0.043308    {data_ns:.6f} {e} u_nand/Y (sg13g2_nand2_1)
               0.033465    0.000000    {data_ns:.6f} {e} ff2/D (sg13g2_dfrbp_1)
                                       {data_ns:.6f}   data arrival time

                          10.000000   10.000000   clock clk (rise edge)
                          -0.119268   10.031297   library setup time
                                      10.031297   data required time
---------------------------------------------------------------------------------------
                                      10.031297   data required time
                                      -{data_ns:.6f}   data arrival time
---------------------------------------------------------------------------------------
                                       9.637942   slack (MET)
ZAVSAT arrival_end
"""


def _arrivals(**override) -> str:
    paths = {("max", "rise"): (0.151075, 0.441900), ("max", "fall"): (0.151075, 0.507800),
             ("min", "rise"): (0.0, 0.218415), ("min", "fall"): (0.0, 0.230000)}
    text = "ZAVSAT step analysis\n"
    for (mm, rf), (c, d) in paths.items():
        if override.get(f"{mm}_{rf}", True) is None:
            text += f"ZAVSAT arrival_none {mm} {rf}\n"
            continue
        text += _arrival_section(mm, rf, c, d, override.get("launch", "^"))
    return text + "ZAVSAT arrival_done\n"


def test_sta_path_delays_takes_the_max_paths():
    arr = sta.parse_arrivals(_arrivals(), "ff1/CLK", "ff2/D")
    d = pathmod.sta_path_delays(arr)
    assert d == pytest.approx({"rise": 0.441900 - 0.151075, "fall": 0.507800 - 0.151075}, abs=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sta_path_delays_a_missing_max_path_raises(edge):
    arr = sta.parse_arrivals(_arrivals(**{f"max_{edge}": None}), "ff1/CLK", "ff2/D")
    with pytest.raises(sta.StaError, match=f"no max path ending {edge}"):
        pathmod.sta_path_delays(arr)


def test_sta_path_delays_a_path_launched_on_a_falling_clock_raises():
    arr = sta.parse_arrivals(_arrivals(launch="v"), "ff1/CLK", "ff2/D")
    with pytest.raises(PathError, match="launches on a fall edge"):
        pathmod.sta_path_delays(arr)


@pytest.mark.parametrize("garble, match", [
    (lambda t: t.replace("ZAVSAT arrival_end\nZAVSAT arrival_begin max fall", "ZAVSAT arrival_begin max fall", 1),
     "no end marker"),
    (lambda t: t.replace("ZAVSAT arrival_end\nZAVSAT arrival_done", "ZAVSAT arrival_done"), "no end marker"),
    (lambda t: t.replace("ZAVSAT arrival_begin min fall", "ZAVSAT arrival_begin max rise", 1), "two report_checks"),
    (lambda t: t.replace("ZAVSAT arrival_begin max fall", "ZAVSAT arrival_begin max sideways", 1), "bad marker"),
    (lambda t: t.replace("0.507800 v ff2/D", "0.5078.0 v ff2/D", 1), "not a number"),
    (lambda t: t.replace("0.507800   data arrival time", "0.5078e   data arrival time", 1), "not a number"),
    (lambda t: "\n".join(x for x in t.splitlines() if not x.endswith("data arrival time")), "no data arrival time"),
    (lambda t: t.replace("^ ff1/CLK (sg13g2_dfrbp_1)", "^ ff9/CLK (sg13g2_dfrbp_1)"), "no ff1/CLK point"),
    (lambda t: "\n".join(x for x in t.splitlines() if not x.startswith("ZAVSAT arrival_begin max rise")),
     "without a begin"),
])
def test_parse_arrivals_garbled_text_raises(garble, match):
    text = _arrivals()
    bad = garble(text)
    assert bad != text
    with pytest.raises(sta.StaError, match=match):
        sta.parse_arrivals(bad, "ff1/CLK", "ff2/D")


@pytest.mark.parametrize("output, match", [("", "did not finish"),
                                           ("ZAVSAT step analysis\nZAVSAT arrival_done\n", "no timing path")])
def test_path_arrival_an_empty_report_raises(monkeypatch, tmp_path, output, match):
    f = _design_files(tmp_path)
    _fake_run_sta(monkeypatch, output)
    with pytest.raises(sta.StaError, match=match):
        sta.path_arrival([f["zavsat.lib"]], f["design.v"], "top", f["design.spef"], f["design.sdc"], tmp_path / "w")


def _paths(rise_err: float, fall_err: float, sta_rise: float = 0.29, sta_fall: float = 0.36) -> list[PathResult]:
    """The two edges with ngspice off OpenSTA by the given relative errors."""
    return [PathResult("rise", sta_rise, sta_rise * (1 + rise_err), rise_err),
            PathResult("fall", sta_fall, sta_fall * (1 + fall_err), fall_err)]


@pytest.mark.parametrize("position", POSITIONS)
def test_path_gate_takes_the_worse_edge_wherever_it_is(cfg, position):
    lim = cfg.limits.path_worst_rel
    for worse, errs in (("rise", (0.7 * lim, -0.3 * lim)), ("fall", (0.3 * lim, -0.7 * lim))):
        pr = _paths(*errs)
        k = [p.edge for p in pr].index(worse)
        g = pathmod.path_gate(_placed(pr, k, position), lim, "path")
        assert g and g.measured == pytest.approx(0.7 * lim, rel=1e-9)
        assert f"worst on the {worse} edge" in g.detail


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", SIDES)
def test_path_gate_one_edge_just_past_the_limit_fails(cfg, edge, sign):
    """One edge just inside (passes) or just past (fails) path_worst_rel, ngspice above and
    below OpenSTA, the other edge on OpenSTA's number."""
    lim = cfg.limits.path_worst_rel
    for margin, ok in ((-EPS, True), (+EPS, False)):
        err = sign * (lim + margin)
        pr = _paths(err if edge == "rise" else 0.0, err if edge == "fall" else 0.0)
        g = pathmod.path_gate(pr, lim, "path")
        assert bool(g) is ok, g.line()
        assert g.measured == pytest.approx(lim + margin, rel=1e-6)
        assert f"worst on the {edge} edge" in g.detail


@pytest.mark.parametrize("case", ["no fall", "no rise", "none", "rise twice", "an edge of another name",
                                  "spice nan", "sta nan", "sta zero", "spice negative", "both negative"])
def test_path_gate_a_missing_or_broken_edge_fails(cfg, case):
    lim = cfg.limits.path_worst_rel
    rise, fall = _paths(0.0, 0.0)
    pr = {"no fall": [rise], "no rise": [fall], "none": [], "rise twice": [rise, rise, fall],
          "an edge of another name": [rise, fall, PathResult("either", 0.3, 0.3, 0.0)],
          "both negative": [PathResult("rise", -0.29, -0.29, 0.0), fall],
          "spice nan": [PathResult("rise", 0.29, float("nan"), float("nan")), fall],
          "sta nan": [PathResult("rise", float("nan"), 0.29, float("nan")), fall],
          "sta zero": [PathResult("rise", 0.0, 0.29, float("inf")), fall],
          "spice negative": [PathResult("rise", 0.29, -0.29, -2.0), fall]}[case]
    g = pathmod.path_gate(pr, lim, "path")
    assert not g, g.line()


def test_rising_mid_times_interpolates_each_rising_crossing_and_no_falling_one():
    vdd = 1.2
    pts = [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.2), (5e-9, 1.2), (5.1e-9, 0.0), (11e-9, 0.0), (11.2e-9, 1.2)]
    got = pathmod._rising_mid_times(pts, vdd)
    assert got == pytest.approx([1.05e-9, 11.1e-9], rel=1e-12)


def test_rising_mid_times_a_point_on_the_midpoint_counts_once():
    pts = [(0.0, 0.0), (1e-9, 0.6), (2e-9, 1.2), (3e-9, 0.0), (4e-9, 0.6), (5e-9, 0.6), (6e-9, 1.2)]
    assert pathmod._rising_mid_times(pts, 1.2) == pytest.approx([1e-9, 4e-9], rel=1e-12)


def test_a_written_clock_with_one_rising_edge_is_refused():
    deck = ("* Path\n.include \"model.sp\"\n.include \"path_1.subckt\"\n"
            "v1 ff1/CLK 0 pwl(\n+0.000e+00 0.000e+00\n+1.000e-09 0.000e+00\n+1.100e-09 1.200e+00\n"
            "+5.000e-09 1.200e+00\n+5.100e-09 0.000e+00\n+)\n"
            "v1 ff1/D 0 1.200\nv3 ff1/VDD 0 1.200\n.end\n")
    w = pathmod.WrittenPath("rise", deck, "", Path("."))
    with pytest.raises(PathError, match="fewer than two rising edges"):
        pathmod.complete_deck(w, None, vdd_v=1.2, temperature_c=25.0, model_lib="m.lib", process="mos_tt")


# ------------------------------------------------------------------ Yosys and the clock gate's report_checks

KINDS = [("a flop", ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2"]), ("a latch (dfflibmap)", ["sg13g2_dlhq_1"]),
         ("the clock gate (clockgate -liberty)", ["sg13g2_slgcp_1"])]
MAPPED = {"sg13g2_inv_1": 3, "sg13g2_nand2_1": 9, "sg13g2_dfrbp_1": 3, "sg13g2_dlhq_1": 1, "sg13g2_slgcp_1": 1}


def test_yosys_gate_passes_with_each_kind_mapped():
    g = mainjob.yosys_gate(MAPPED, KINDS, "zavsat_typ.lib")
    assert g and g.name.endswith("a flop, a latch (dfflibmap), the clock gate (clockgate -liberty)")


@pytest.mark.parametrize("k", range(len(KINDS)))
def test_yosys_gate_one_kind_not_mapped_fails(k):
    cells = {c: n for c, n in MAPPED.items() if c not in KINDS[k][1]}
    g = mainjob.yosys_gate(cells, KINDS, "zavsat_typ.lib")
    assert not g and f"no {KINDS[k][0]} mapped" in g.detail


def test_yosys_gate_nothing_mapped_or_nothing_written_fails():
    assert not mainjob.yosys_gate({}, KINDS, "zavsat_typ.lib")
    assert not mainjob.yosys_gate(MAPPED, [], "zavsat_typ.lib")


def _gating_section(mm: str, check: str = None) -> str:
    """clock_gating.tcl's section of one path ending on the clock gate's enable."""
    check = check or {"max": "library setup time", "min": "library hold time"}[mm]
    value = {"library setup time": "-0.080000", "library hold time": "0.040000"}[check]
    return f"""ZAVSAT gating_begin {mm}
Startpoint: ffe (rising edge-triggered flip-flop clocked by clk)
Endpoint: icg (rising clock gating-check end-point clocked by clk)
Path Group: gated clock
Path Type: {mm}

     Delay       Time   Description
---------------------------------------------------------
  0.000000   0.000000   clock clk (rise edge)
  0.000000   0.000000   clock network delay (ideal)
  0.000000   0.000000 ^ ffe/CLK (sg13g2_dfrbp_1)
  0.210000   0.210000 v ffe/Q (sg13g2_dfrbp_1)
  0.000000   0.210000 v icg/GATE (sg13g2_slgcp_1)
             0.210000   data arrival time

  0.000000   0.000000   clock clk (rise edge)
  0.000000   0.000000   clock network delay (ideal)
             0.000000 ^ icg/CLK (sg13g2_slgcp_1)
 {value}  {float(value):.6f}   {check}
            {float(value):.6f}   data required time
---------------------------------------------------------
             0.170000   slack (MET)
ZAVSAT gating_end
"""


GATING_OUT = "ZAVSAT step analysis\n" + _gating_section("max") + _gating_section("min") + "ZAVSAT gating_done\n"


def test_gating_gate_passes_a_setup_check_on_max_and_a_hold_check_on_min():
    found = sta.parse_gating(GATING_OUT)
    assert [(c.path_delay, c.check) for c in found] == [("max", "library setup time"), ("min", "library hold time")]
    assert mainjob.gating_gate("sg13g2_slgcp_1", found)


@pytest.mark.parametrize("text", [
    "ZAVSAT step analysis\nZAVSAT gating_done\n",
    "ZAVSAT gating_begin max\nNo paths found.\nZAVSAT gating_end\nZAVSAT gating_begin min\nNo paths found.\n"
    "ZAVSAT gating_end\n",
    _gating_section("max"),
    _gating_section("min"),
    _gating_section("max", "library hold time") + _gating_section("min", "library setup time"),   # min for max
    _gating_section("max") + _gating_section("min", "library setup time"),
    _gating_section("max") + _gating_section("min").replace("slack (MET)", "slack gone").replace("slack", "x"),
], ids=["empty", "no paths", "max only", "min only", "min for max", "setup on min", "no slack"])
def test_gating_gate_without_both_checks_fails(text):
    assert not mainjob.gating_gate("sg13g2_slgcp_1", sta.parse_gating(text))


@pytest.mark.parametrize("garble, match", [
    (lambda t: t.replace("ZAVSAT gating_end\nZAVSAT gating_begin min", "ZAVSAT gating_begin min", 1), "no end marker"),
    (lambda t: t.replace("ZAVSAT gating_end\nZAVSAT gating_done", "ZAVSAT gating_done"), "no end marker"),
    (lambda t: t.replace("ZAVSAT gating_begin max\n", "", 1), "without a begin"),
    (lambda t: t.replace("ZAVSAT gating_begin min", "ZAVSAT gating_begin minimum", 1), "bad marker"),
    (lambda t: t.replace("0.170000   slack", "0.17.0   slack", 1), "not a number"),
])
def test_parse_gating_garbled_text_raises(garble, match):
    bad = garble(GATING_OUT)
    assert bad != GATING_OUT
    with pytest.raises(sta.StaError, match=match):
        sta.parse_gating(bad)


# ------------------------------------------------------------------ Liberty entries: tables

TS, CS = 1.0, 1.0                                  # ns per time unit, pF per capacitance unit
REF_SLEWS_NS, REF_LOADS_PF = (0.02, 0.05, 0.1), (0.001, 0.005, 0.02)


def _written(vals, ts=TS, cs=CS):
    return np.array(REF_SLEWS_NS) / ts, np.array(REF_LOADS_PF) / cs, np.asarray(vals, float) / ts


def _table_gate(cfg, vals, ref, **kw):
    lim = cfg.limits
    gs = entries.table_gates("c CLK->Q cell_rise", kw.get("written", _written(vals)), TS, CS, REF_SLEWS_NS,
                             REF_LOADS_PF, ref, lim.heldout_worst_rel, lim.heldout_worst_abs_ns)
    return gs


REF_TABLE = np.array([[0.20, 0.24, 0.31], [0.22, 0.26, 0.33], [0.25, 0.29, 0.37]])   # ns: the relative side


def test_table_gates_pass_the_references_own_table(cfg):
    (g,) = _table_gate(cfg, REF_TABLE, REF_TABLE)
    assert g and g.measured == 0.0 and g.name == "c CLK->Q cell_rise"


@pytest.mark.parametrize("position", POSITIONS)
def test_table_gates_take_the_worst_entry_wherever_it_is(cfg, position):
    """Errors of 2, 5 and 8 tenths of the allowance on three entries: the measured figure is
    the largest, named at its slew and load, whether it is the first entry or the last."""
    rel = cfg.limits.heldout_worst_rel
    flat = [(0, 0), (1, 1), (2, 2)]
    worst = flat[0] if position == "first" else flat[-1]
    others = [x for x in flat if x != worst]
    vals = REF_TABLE.copy()
    vals[worst] *= 1 + 0.8 * rel
    vals[others[0]] *= 1 - 0.5 * rel
    vals[others[1]] *= 1 + 0.2 * rel
    (g,) = _table_gate(cfg, vals, REF_TABLE)
    assert g and g.measured == pytest.approx(0.8, rel=1e-9)
    i, j = worst
    assert f"worst at slew {REF_SLEWS_NS[i]:g} ns, load {REF_LOADS_PF[j]:g} pF" in g.detail


@pytest.mark.parametrize("sign", SIDES)
@pytest.mark.parametrize("entry", [(0, 0), (1, 2), (2, 2)])
def test_table_gates_one_entry_just_past_the_relative_bound_fails(cfg, sign, entry):
    rel = cfg.limits.heldout_worst_rel
    for margin, ok in ((-EPS, True), (+EPS, False)):
        vals = REF_TABLE.copy()
        vals[entry] *= 1 + sign * (rel + margin)
        (g,) = _table_gate(cfg, vals, REF_TABLE)
        assert bool(g) is ok, g.line()
        assert f"worst at slew {REF_SLEWS_NS[entry[0]]:g} ns, load {REF_LOADS_PF[entry[1]]:g} pF" in g.detail


@pytest.mark.parametrize("sign", SIDES)
def test_table_gates_read_the_file_in_its_own_units(cfg, sign):
    """A file in ps and fF (ts 1e-3 ns per unit, cs 1e-3 pF per unit): its own values pass,
    one entry just past the relative bound fails."""
    lim = cfg.limits
    ts, cs = 1e-3, 1e-3
    for margin, ok in ((0.0, True), (-EPS, True), (+EPS, False)):
        vals = REF_TABLE.copy()
        vals[1, 0] *= 1 + sign * (lim.heldout_worst_rel + margin) if margin else 1.0
        (g,) = entries.table_gates("c CLK->Q cell_fall", _written(vals, ts, cs), ts, cs, REF_SLEWS_NS, REF_LOADS_PF,
                                   REF_TABLE, lim.heldout_worst_rel, lim.heldout_worst_abs_ns)
        assert bool(g) is ok, g.line()


@pytest.mark.parametrize("sign", SIDES)
def test_table_gates_one_entry_just_past_the_absolute_bound_fails(cfg, sign):
    """Small delays, where heldout_worst_abs_ns is the allowance."""
    a = cfg.limits.heldout_worst_abs_ns
    ref = np.full((3, 3), 0.5 * a / cfg.limits.heldout_worst_rel)    # rel * ref = abs / 2
    for margin, ok in ((-EPS * a, True), (+EPS * a, False)):
        vals = ref.copy()
        vals[1, 1] += sign * (a + margin)
        (g,) = _table_gate(cfg, vals, ref)
        assert bool(g) is ok, g.line()


@pytest.mark.parametrize("case", ["not written", "a row short", "transposed", "nan written", "nan simulated",
                                  "index off", "load index off"])
def test_table_gates_a_removed_or_garbled_table_fails(cfg, case):
    vals, ref = REF_TABLE.copy(), REF_TABLE.copy()
    kw = {}
    if case == "not written":
        kw["written"] = None
    elif case == "a row short":
        i1, i2, v = _written(vals)
        kw["written"] = (i1[:2], i2, v[:2])
    elif case == "transposed":
        i1, i2, v = _written(vals[:, :2])
        kw["written"] = (i2[:2], i1, v.T)
    elif case == "nan written":
        vals[2, 0] = np.nan
    elif case == "nan simulated":
        ref[0, 2] = np.nan
    elif case == "index off":
        i1, i2, v = _written(vals)
        kw["written"] = (i1 * 2, i2, v)
    elif case == "load index off":
        i1, i2, v = _written(vals)
        kw["written"] = (i1, i2 * 1.001, v)
    gs = _table_gate(cfg, vals, ref, **kw)
    assert gs and not all(gs), [g.line() for g in gs]


# ------------------------------------------------------------------ Liberty entries: pin capacitances

CAPS_PF = {"CLK": (0.0021, 0.0019), "D": (0.0016, 0.0018), "RESET_B": (0.0030, 0.0026)}   # pin -> (rise, fall)


def _attrs(caps=CAPS_PF, scale=1.0):
    return {pin: {"direction": "input", "capacitance": f"{(r + f) / 2 / scale:.9g}",
                  "rise_capacitance": f"{r / scale:.9g}", "fall_capacitance": f"{f / scale:.9g}"}
            for pin, (r, f) in caps.items()}


def test_pin_cap_gates_pass_the_references_own_values_in_the_files_unit(cfg):
    gs = entries.pin_cap_gates("c", _attrs(scale=1e-3), CAPS_PF, 1e-3, cfg.pin_cap_rel)     # written in fF
    assert len(gs) == 3 * len(CAPS_PF) and all(gs)
    assert all(g.limit == cfg.pin_cap_rel and g.measured < 1e-6 for g in gs)


@pytest.mark.parametrize("name", ["capacitance", "rise_capacitance", "fall_capacitance"])
@pytest.mark.parametrize("sign", SIDES)
@pytest.mark.parametrize("position", POSITIONS)
def test_pin_cap_gates_one_pin_just_past_the_limit_fails(cfg, name, sign, position):
    """One entry of one pin just inside (passes) or just past (fails) pin_cap_rel, written
    above and below the reference, the pin first or last of the cell: only its gate fails."""
    rel = cfg.pin_cap_rel
    pins = _placed(list(CAPS_PF), 1, position)
    caps = {p: CAPS_PF[p] for p in pins}
    bad = pins[0] if position == "first" else pins[-1]
    r, f = caps[bad]
    ref = {"capacitance": (r + f) / 2, "rise_capacitance": r, "fall_capacitance": f}[name]
    for margin, ok in ((-EPS, True), (+EPS, False)):
        attrs = _attrs(caps)
        attrs[bad][name] = repr(ref * (1 + sign * (rel + margin)))
        gs = entries.pin_cap_gates("c", attrs, caps, 1.0, rel)
        failed = [g.name for g in gs if not g]
        assert failed == ([] if ok else [f"c {bad} {name}"]), [g.line() for g in gs]
        (g,) = [g for g in gs if g.name == f"c {bad} {name}"]
        assert g.measured == pytest.approx(rel + margin, rel=1e-6)


def test_pin_cap_gates_rise_for_fall_fails(cfg):
    """RESET_B's rise and fall differ by more than twice pin_cap_rel: swapped, both fail."""
    r, f = CAPS_PF["RESET_B"]
    assert abs(r - f) / min(r, f) > 2 * cfg.pin_cap_rel
    attrs = _attrs()
    attrs["RESET_B"]["rise_capacitance"], attrs["RESET_B"]["fall_capacitance"] = \
        attrs["RESET_B"]["fall_capacitance"], attrs["RESET_B"]["rise_capacitance"]
    failed = {g.name for g in entries.pin_cap_gates("c", attrs, CAPS_PF, 1.0, cfg.pin_cap_rel) if not g}
    assert failed == {"c RESET_B rise_capacitance", "c RESET_B fall_capacitance"}


@pytest.mark.parametrize("case", ["attribute removed", "pin removed", "not a number", "nan", "nan simulated",
                                  "zero simulated"])
def test_pin_cap_gates_a_capacitance_not_written_or_garbled_fails(cfg, case):
    attrs, caps = _attrs(), dict(CAPS_PF)
    if case == "attribute removed":
        del attrs["D"]["fall_capacitance"]
    elif case == "pin removed":
        del attrs["D"]
    elif case == "not a number":
        attrs["D"]["fall_capacitance"] = "0.0018pf"
    elif case == "nan":
        attrs["D"]["fall_capacitance"] = "nan"
    elif case == "nan simulated":
        caps["D"] = (0.0016, float("nan"))
    elif case == "zero simulated":
        caps["D"] = (0.0016, 0.0)
    gs = entries.pin_cap_gates("c", attrs, caps, 1.0, cfg.pin_cap_rel)
    assert "c D fall_capacitance" in {g.name for g in gs if not g}
    assert all(g for g in gs if not g.name.startswith("c D "))


def test_pin_cap_gates_no_pin_checked_fails(cfg):
    assert not all(entries.pin_cap_gates("c", _attrs(), {}, 1.0, cfg.pin_cap_rel))
    assert entries.pin_cap_gates("c", _attrs(), {}, 1.0, cfg.pin_cap_rel)


# ------------------------------------------------------------------ the shipped corner

def _shipped_points(cfg, n_arcs: int = 2):
    rng = np.random.default_rng(19)
    shape = (2 * n_arcs, len(cfg.input_slew_ns), len(cfg.load_pf))
    ref = 0.1 + rng.random(shape)
    names = tuple(f"CLK->Q{k // 2} {('cell_rise', 'cell_fall')[k % 2]}" for k in range(shape[0]))
    return names, ref


def _sh(cfg, names, mine, ref):
    return shipped.shipped_gates(cfg, "c CLK->Q", names, mine, ref)


def test_shipped_gates_pass_ours_a_little_below_the_shipped(cfg):
    names, ref = _shipped_points(cfg)
    m, u = _sh(cfg, names, ref * 0.95, ref)
    assert m and u and m.measured == pytest.approx(0.05) and u.measured == pytest.approx(0.95)
    assert m.limit == cfg.limits.shipped_median_rel_plain and u.limit == cfg.limits.shipped_plain_upper_ratio


@pytest.mark.parametrize("position", POSITIONS)
def test_shipped_upper_gate_takes_the_greatest_ratio_wherever_it_is(cfg, position):
    """Ratios 0.9, 0.95 and 1.0 with the greatest at the first point or at the last: it is the
    measured figure, named at its arc, slew and load; the median is the middle value."""
    names, ref = _shipped_points(cfg)
    mine = ref * 0.95
    first, last = (0, 0, 0), tuple(n - 1 for n in ref.shape)
    top, low = (first, last) if position == "first" else (last, first)
    mine[top] = ref[top] * 1.0
    mine[low] = ref[low] * 0.9
    m, u = _sh(cfg, names, mine, ref)
    assert u.measured == pytest.approx(1.0, rel=1e-12) and u
    k, i, j = top
    assert f"max at {names[k]}, slew {cfg.input_slew_ns[i]:g} ns, load {cfg.load_pf[j]:g} pF" in u.detail
    assert m.measured == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("position", POSITIONS)
def test_shipped_median_is_the_middle_value_not_the_mean_or_an_end(cfg, position):
    """Unequal errors, sorted rising or falling along the points: the median is the middle
    one (a mean, a max, a min or the middle item unsorted would differ)."""
    names, ref = _shipped_points(cfg, n_arcs=1)
    n = ref.size
    errs = np.linspace(0.0, 4 * cfg.limits.shipped_median_rel_plain, n) ** 2 / (
        4 * cfg.limits.shipped_median_rel_plain)
    errs = errs if position == "first" else errs[::-1]
    errs = np.where(np.arange(n) % 3 == 0, errs, errs[::-1])      # not sorted along the points
    mine = ref * (1 - errs.reshape(ref.shape))
    m, _ = _sh(cfg, names, mine, ref)
    assert m.measured == pytest.approx(float(np.median(errs)), rel=1e-9)
    assert m.measured < float(np.mean(errs))


@pytest.mark.parametrize("sign", SIDES)
def test_shipped_median_just_past_its_limit_fails(cfg, sign):
    """Every point off by the same relative error, ours above and below the shipped: the
    median gate passes just inside shipped_median_rel_plain and fails just past it."""
    lim = cfg.limits.shipped_median_rel_plain
    names, ref = _shipped_points(cfg)
    for margin, ok in ((-EPS, True), (+EPS, False)):
        m, _ = _sh(cfg, names, ref * (1 + sign * (lim + margin)), ref)
        assert bool(m) is ok, m.line()


def test_shipped_median_a_majority_of_points_past_fails_and_a_minority_passes(cfg):
    lim = cfg.limits.shipped_median_rel_plain
    names, ref = _shipped_points(cfg)
    n = ref.size
    for count, ok in ((n // 2 + 1, False), (n // 2 - 1, True)):
        errs = np.zeros(n)
        errs[:count] = lim + 10 * EPS
        m, _ = _sh(cfg, names, ref * (1 - errs.reshape(ref.shape)), ref)
        assert bool(m) is ok, (count, m.line())


@pytest.mark.parametrize("point", ["first", "middle", "last"])
def test_shipped_upper_gate_one_point_just_past_fails(cfg, point):
    r = cfg.limits.shipped_plain_upper_ratio
    names, ref = _shipped_points(cfg)
    idx = {"first": (0, 0, 0), "middle": (1, 1, 1), "last": tuple(n - 1 for n in ref.shape)}[point]
    for margin, ok in ((-EPS, True), (+EPS, False)):
        mine = ref * 0.95
        mine[idx] = ref[idx] * (r + margin)
        m, u = _sh(cfg, names, mine, ref)
        assert bool(u) is ok and m, u.line()
        k, i, j = idx
        assert f"max at {names[k]}, slew {cfg.input_slew_ns[i]:g} ns" in u.detail


def test_shipped_one_point_far_below_is_seen_by_neither_gate(cfg):
    """What the specification's two gates cannot see: one point far below the shipped (the
    median of many, the one-sided upper bound). Documented, not a defect of the judging."""
    names, ref = _shipped_points(cfg)
    mine = ref * 0.95
    mine[0, 0, 0] = ref[0, 0, 0] * 0.2
    m, u = _sh(cfg, names, mine, ref)
    assert m and u


@pytest.mark.parametrize("case", ["nan ours", "nan shipped", "inf ours", "shape", "empty", "zero shipped",
                                  "a row short of names"])
def test_shipped_gates_garbled_points_fail_both(cfg, case):
    names, ref = _shipped_points(cfg)
    mine = ref * 0.95
    if case == "nan ours":
        mine[1, 0, 1] = np.nan
    elif case == "nan shipped":
        ref = ref.copy()
        ref[0, 1, 1] = np.nan
    elif case == "inf ours":
        mine[0, 0, 0] = np.inf
    elif case == "shape":
        mine = mine[:, :, :-1]
    elif case == "empty":
        names, mine, ref = (), np.zeros((0,)), np.zeros((0,))
    elif case == "zero shipped":
        ref = ref.copy()
        ref[2, 0, 0] = 0.0
    elif case == "a row short of names":
        names = names[:-1]
    m, u = _sh(cfg, names, mine, ref)
    assert not m and not u, (m.line(), u.line())
    assert math.isnan(m.measured) or "cannot be judged" in m.detail
