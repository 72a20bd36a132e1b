"""The library end to end at sensor_0p90V_m40C, from ngspice on the fixed sample (the
device sweeps, the anchors, the direct cells and the independent checks)."""
from pathlib import Path

import pytest

from zavsat import mainjob, library
from zavsat.signoff import sta, yosys
from zavsat.libheader import read_header
from zavsat.liberty.reader import compare_files, read_liberty

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def entry_gates(full):
    return full.facts["entries"]


def _gate(full, prefix):
    g = [x for x in full.gates if x.name.startswith(prefix)]
    assert len(g) == 1, (prefix, [x.name for x in full.gates])
    print(g[0].line())
    return g[0]


def test_report_dcalc_agrees_with_calculator(full):
    assert len(full.facts["dcalc"]) >= 6     # clock buffers, ff1 CK->Q, u_nand, both edges
    assert _gate(full, "OpenSTA report_dcalc vs the calculator, ")


def test_path_spice_agrees_with_opensta(full):
    assert {p.edge for p in full.facts["path"]} == {"rise", "fall"}
    assert _gate(full, "path ff1/CLK -> ff2/D")


def test_opensta_reads_sdf_spef_and_liberty(cfg, kit, full, tmp_path):
    case = mainjob.PATH_CASE
    sdf = full.library.out_dir / "zavsat_path.sdf"
    assert sdf.is_file()
    sta.read_sdf_check([full.library.liberty], case / "zavsat_path.v", "zavsat_path", case / "zavsat_path.spef",
                       case / "zavsat_path.sdc", sdf, tmp_path)


def test_opensta_rejects_a_warning(kit, tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text('library (bad) {\n  time_unit : "1ns";\n  capacitive_load_unit (1,pf);\n  cell (x) {\n'
                   '    pin (A) { direction : input; capacitance : 0.001; }\n'
                   '    pin (Y) { direction : output; function : "!A"; timing () { related_pin : "C"; } }\n'
                   '  }\n}\n')
    with pytest.raises(sta.StaError, match="Warning"):    # "timing group from output port"
        sta.read_liberty_check(bad, tmp_path / "w")


def test_all_gates_of_the_main_job(full):
    for g in full.gates:
        print(g.line())
    assert full.ok


def test_heldout_within_limit(run):
    print(run.heldout_gate.line())
    assert run.heldout_gate


def test_heldout_includes_use_corner_and_is_unseen(cfg, run):
    pts = list(run.heldout)
    assert (pts[0].vdd_v, pts[0].temperature_c) == (run.corner.vdd_v, run.corner.temperature_c)
    assert not {(p.vdd_v, p.temperature_c) for p in pts} & set(cfg.anchor_corners)


def test_liberty_header_matches_shipped(cfg, kit, run):
    ours = read_header(run.liberty).attrs
    shipped_h = read_header(kit.liberty(cfg.shipped_liberty)).attrs
    for a in ("time_unit", "voltage_unit", "current_unit", "capacitive_load_unit", "pulling_resistance_unit",
              "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        assert ours[a] == shipped_h[a], a


def test_liberty_groups(cfg, run):
    lib = read_liberty(run.liberty)
    oc = lib.one("operating_conditions", run.corner.name)
    assert float(oc.attrs["voltage"]) == run.corner.vdd_v
    assert float(oc.attrs["temperature"]) == run.corner.temperature_c
    assert lib.complex["voltage_map"] == ["VDD", str(run.corner.vdd_v), "VSS", "0"]
    ff = lib.one("cell", cfg.lead_flop)
    assert ff.one("ff").attrs == {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}
    assert {g.name for g in ff.find("pg_pin")} == {"VDD", "VSS"}
    t = ff.one("pin", "Q").one("timing")
    assert t.attrs["related_pin"] == "CLK" and t.attrs["timing_type"] == "rising_edge"
    assert t.attrs["timing_sense"] == "non_unate"
    written = {g.name for g in lib.find("cell")}
    assert written == {cd.info.name for cd in run.cells}
    # every cell characterised is written, but a cell whose every delay arc the run left out
    gone = {lo.arc for lo in run.left_out}
    for cd in run.all_cells:
        assert (cd.info.name in written) == (cd.info.name not in gone and any(a.label not in gone for a in cd.arcs))
    assert written <= {*cfg.calculated_cells, *cfg.direct_cells}


# ------------------------------------------------------------------ what is left out, without a simulator

def _table(cell, related, pin):
    import numpy as np
    from zavsat.tables import ArcTable
    z = np.ones((1, 1))
    return ArcTable(cell, related, pin, "rising_edge", "non_unate", (0.1,), (0.01,), z, z, z, z)


def _g(ok, name="g"):
    from zavsat.gates import Gate
    return Gate(name, 0.5 if ok else 1.5, 1.0, ok)


@pytest.mark.unit
def test_left_out_arcs_one_failing_among_passing():
    from types import SimpleNamespace
    arcs = [SimpleNamespace(label=f"c{k} CLK->Q", gates=[_g(True), _g(k != 2)], path_gates=[]) for k in range(4)]
    studies = {a.label: SimpleNamespace(gates=[_g(True), _g(a.label != "c3 CLK->Q")]) for a in arcs}
    shipped = [SimpleNamespace(label="c0 CLK->Q", cell="c0", median_gate=_g(True), upper_gate=_g(True)),
               SimpleNamespace(label="c1 CLK->Q", cell="c1", median_gate=_g(True), upper_gate=_g(False, "upper"))]
    res = SimpleNamespace(arcs=arcs, refused=[library.LeftOut("c9 CLK->Q", [_g(False, "fit")])])
    left = mainjob.left_out_arcs(res, studies, shipped)
    assert [lo.arc for lo in left] == ["c9 CLK->Q", "c1 CLK->Q", "c2 CLK->Q", "c3 CLK->Q"]
    assert [g.name for g in left[1].gates] == ["upper"]
    assert mainjob.left_out_arcs(SimpleNamespace(arcs=arcs[:2], refused=[]), studies, shipped[:1]) == []
    # a merged scan arc whose other path's own runs miss the written table: that arc alone
    arcs[0].path_gates = [_g(True, "SCD rise"), _g(False, "SCD fall")]
    left = mainjob.left_out_arcs(SimpleNamespace(arcs=arcs[:2], refused=[]), studies, shipped[:1])
    assert [lo.arc for lo in left] == ["c0 CLK->Q"] and [g.name for g in left[0].gates] == ["SCD fall"]


@pytest.mark.unit
def test_write_library_leaves_out_an_arc_a_cell_and_a_cell_without_arcs(kit, tmp_path):
    from types import SimpleNamespace
    from zavsat.characterise.arcs import CellData
    from zavsat.cells import cell_info
    from zavsat.config import Corner
    from zavsat.libheader import read_header

    def cell(name, *arcs):
        info = cell_info(name)
        caps = {p: 0.001 for p in info.inputs}
        return CellData(info, [_table(name, r, p) for r, p in arcs], caps, dict(caps), dict(caps))
    cells = [cell("sg13g2_dfrbp_1", ("CLK", "Q"), ("CLK", "Q_N")), cell("sg13g2_dfrbp_2", ("CLK", "Q")),
             cell("sg13g2_dlhq_1", ("GATE", "Q"), ("D", "Q")), cell("sg13g2_nand2_1", ("A", "Y"))]
    res = SimpleNamespace(all_cells=cells, corner=Corner("c", "mos_tt", 0.9, -40.0), extrapolated=False,
                          out_dir=tmp_path, header=read_header(kit.liberty("sg13g2_stdcell_typ_1p20V_25C.lib")),
                          liberty=None, cells=None, left_out=None, heldout_gate=_g(True), calc=None, heldout={})
    res.calc = SimpleNamespace(anchor_residual_rel=0.0)
    left = [library.LeftOut("sg13g2_dfrbp_1 CLK->Q_N", [_g(False)]), library.LeftOut("sg13g2_dfrbp_2 CLK->Q", [_g(False)]),
            library.LeftOut("sg13g2_dlhq_1", [_g(False)])]
    from zavsat.config import load_config
    path = library.write_library(load_config(), kit, res, left)
    lib = read_liberty(path)
    assert [c.name for c in lib.find("cell")] == ["sg13g2_dfrbp_1", "sg13g2_nand2_1"]
    assert [p.name for p in lib.one("cell", "sg13g2_dfrbp_1").find("pin") if p.find("timing")] == ["Q"]
    assert [cd.info.name for cd in res.cells] == ["sg13g2_dfrbp_1", "sg13g2_nand2_1"]
    assert "sg13g2_dfrbp_2 CLK->Q" in path.read_text() and res.left_out == left


def test_every_entry_against_independent_simulation(entry_gates):
    for g in entry_gates:
        print(g.line())
    assert all(entry_gates), [g.line() for g in entry_gates if not g]
    kinds = {g.name.split()[-1] for g in entry_gates}
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "capacitance",
            "timing_sense", "function"} <= kinds


def test_yosys_maps_onto_the_written_library(cfg, run, tmp_path):
    r = yosys.map_design(run.liberty, tmp_path)
    print(r.cells)
    assert r.cells.get(cfg.lead_flop, 0) >= 1
    assert sum(r.cells.values()) > 1


def test_shipped_corner_bound(cfg, full):
    """The lead flop's arc at the shipped typical corner: its four kinds against the shipped tables."""
    sc = next(x for x in full.facts["shipped"] if x.label == f"{cfg.lead_flop} CLK->Q")
    print(sc.median_gate.line())
    print(sc.upper_gate.line())
    assert sc.median_gate and sc.upper_gate and len(sc.kinds) == 4


def test_sample_is_reproduced(run):
    sample = ROOT / "samples" / run.liberty.name
    assert sample.is_file(), "no committed Liberty sample: run `zavsat run` and `zavsat bless`"
    assert compare_files(sample, run.liberty) == []


def test_sample_comparison_sees_a_changed_value(run, tmp_path):
    text = run.liberty.read_text()
    changed = tmp_path / "changed.lib"
    changed.write_text(text.replace("timing_sense : non_unate", "timing_sense : positive_unate", 1))
    assert compare_files(run.liberty, changed)


def test_summary_carries_the_verdict(full):
    import json
    d = json.loads((full.library.out_dir / "summary.json").read_text())
    assert d["verdict"] == ("PASS" if full.ok else "FAIL")
    assert [g["name"] for g in d["failed_gates"]] == [g.name for g in full.gates if not g]
    assert [x["arc"] for x in d["left_out"]] == [lo.arc for lo in full.facts["left_out"]]
    assert all(x["failed_gates"] for x in d["left_out"])


def test_the_report_names_its_run_and_what_it_left_out(full):
    import re
    lines = full.report_text.splitlines()
    assert lines[0].startswith("# Zavsat at ")
    assert re.match(r"Run: `pytest .*`, commit [0-9a-f]{12}( with uncommitted changes)?, "
                    r"\d{4}-\d\d-\d\d \d\d:\d\d UTC\.$", lines[2]), lines[2]
    assert "## Left out of the Liberty file" in full.report_text
    for lo in full.facts["left_out"]:
        assert f"- {lo.arc}: " in full.report_text


def test_the_report_is_short_and_points_to_its_details(full):
    """The committed report: verdicts, worst figures, what is left out, pointers; at most
    REPORT_MAX_LINES lines. The per-entry tables are in the details file of the run folder, and
    `zavsat run` prints a summary of about 20 lines naming the report."""
    from zavsat.report import REPORT_MAX_LINES
    text = full.report_text
    n = text.count("\n")
    print(f"report: {n} lines; details: {full.facts['details'].read_text().count(chr(10))} lines")
    assert n <= REPORT_MAX_LINES
    for section in ("## Verdict", "## Left out of the Liberty file", "## Worst figures per arc",
                    "## Held-out per arc class", "## Devices", "## Where the rest is"):
        assert section in text, section
    for fa in full.library.arcs:
        assert f"| {fa.label} |" in text, fa.label
    assert full.facts["details"].name in text and full.facts["details"].is_file()
    assert full.report.read_text() == text
    lines = mainjob.summary_lines(full)
    assert len(lines) <= 24 and lines[-1] == f"report: {full.report}"
    assert lines[0].startswith("PASS" if full.ok else "FAIL")
