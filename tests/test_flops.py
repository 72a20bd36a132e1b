"""Every flop of the release: dfrbp_1, dfrbp_2 and the scan flop sdfbbp_1, with CLK->Q and
CLK->Q_N through each data path, their Liberty groups checked by simulation, pin
capacitances rise and fall, report_dcalc on every arc, and the readers."""
import json
import re

import pytest

from zavsat import cli, library
from zavsat.cells import cell_info, data_paths
from zavsat.liberty.writer import cell_area_um2
from zavsat.liberty.reader import read_liberty


@pytest.fixture(scope="module")
def lib(run):
    return read_liberty(run.liberty)


def test_every_flop_and_both_outputs_are_written(cfg, kit, run, lib):
    """Every flop, both outputs with their functions; each CK->output arc is timed unless the
    run left it out (its model missed an accuracy gate)."""
    gone = {lo.arc for lo in run.left_out}
    assert {c.name for c in lib.find("cell")} >= set(cfg.flops)
    for cell in cfg.flops:
        cg = lib.one("cell", cell)
        lef = kit.stdcell_dir / "lef" / "sg13g2_stdcell.lef"
        assert float(cg.attrs["area"]) == pytest.approx(cell_area_um2(kit, cell)) and lef.is_file()
        assert cg.attrs["cell_footprint"] == cell_info(cell).footprint
        assert {g.name for g in cg.find("pg_pin")} == {"VDD", "VSS"}
        for pin in ("Q", "Q_N"):
            p = cg.one("pin", pin)
            assert p.attrs["function"] == {"Q": "IQ", "Q_N": "IQN"}[pin]
            assert (p.attrs["related_power_pin"], p.attrs["related_ground_pin"]) == ("VDD", "VSS")
            t = p.find("timing")
            assert bool(t) == (f"{cell} CLK->{pin}" not in gone), (cell, pin)
            assert all(x.attrs["timing_type"] == "rising_edge" and x.attrs["related_pin"] == "CLK" for x in t)
        for pin in cell_info(cell).inputs:
            a = cg.one("pin", pin).attrs
            assert {"capacitance", "rise_capacitance", "fall_capacitance"} <= set(a)


def test_the_scan_flop_groups(lib):
    ff = lib.one("cell", "sg13g2_sdfbbp_1").one("ff")
    assert ff.attrs == {"next_state": "(SCE*SCD)+(!SCE*D)", "clocked_on": "CLK", "clear": "!RESET_B",
                        "preset": "!SET_B", "clear_preset_var1": "H", "clear_preset_var2": "L"}


def test_every_flop_arc_passes_the_heldout_gate(cfg, run):
    labels = {fa.label for fa in run.arcs}
    for cell in cfg.flops:
        for out in ("Q", "Q_N"):
            assert any(l.startswith(f"{cell} CLK->{out}") and not l[len(f'{cell} CLK->{out}'):].startswith("_")
                       for l in labels), (cell, out)
    # CI runs the held-out grid on heldout_sweep.ci_arcs, every arc; the main job on every arc too
    sampled = [fa for fa in run.arcs if fa.info.kind == "flop"]
    assert {fa.label for fa in sampled} <= set(cfg.heldout_ci_arcs)
    for fa in sampled:
        assert len(fa.gates) == 4
        for g in fa.gates:
            print(g.line())
        assert all(fa.gates), [g.line() for g in fa.gates if not g]


def test_scan_paths_are_merged_only_within_the_tolerance(cfg, kit, run):
    from zavsat.characterise import arcs as direct
    from zavsat.tables import Point
    info = cell_info("sg13g2_sdfbbp_1")
    d, scd = data_paths(info)
    pts = [Point(v, t) for v, t in cfg.anchor_corners]
    tabs = {(o, p.name): direct.run_flop_tables(cfg, kit, run.header, info, pts, o, p)
            for o in info.timed_outputs for p in (d, scd)}          # replayed from the cache
    diff = library.worst_path_difference(tabs, info.timed_outputs, [d, scd])
    print(f"sdfbbp_1 D path vs SCD path: worst difference {100 * diff:.2f} %")
    arcs = [fa for fa in run.arcs if fa.info.name == info.name]
    whens = {fa.predicted.when for fa in arcs}
    if library.paths_merge(tabs, info.timed_outputs, [d, scd], cfg.limits.heldout_worst_rel):
        assert whens == {""} and len(arcs) == 2
    else:
        assert whens == {d.when, scd.when} and len(arcs) == 4


def test_the_scd_paths_own_runs_agree_with_the_written_table(cfg, kit, run):
    """Where the scan flop's paths merged, the D path's written CLK->Q table stands for the SCD
    path too: the SCD path's own reference runs at one held-out point (the use corner) on one
    of CI's held-out entries lie within the held-out allowance, every kind. Where they were
    kept apart, each path wrote its own table and no table stands for another path."""
    from zavsat.tables import Point
    info = cell_info("sg13g2_sdfbbp_1")
    arcs = [fa for fa in run.arcs if fa.info.name == info.name and fa.out == "Q"]
    assert arcs, "sg13g2_sdfbbp_1 CLK->Q has no calculator in the run"
    merged = [fa for fa in arcs if library.merged_paths(fa)]
    if not merged:
        assert {fa.predicted.when for fa in arcs} == {p.when for p in data_paths(info)}
        print("sg13g2_sdfbbp_1 CLK->Q: the paths were kept apart; each writes its own table")
        return
    # the run's own: every (VDD, T) of the grid on CI's entries, each merged arc (Q and Q_N)
    for fa in [fa for fa in run.arcs if fa.info.name == info.name]:
        assert len(fa.path_gates) == 4, fa.label
        for g in fa.path_gates:
            print(g.line())
        assert all(fa.path_gates), [g.line() for g in fa.path_gates if not g]
    assert all(not fa.path_gates for fa in run.arcs if fa.info.name != info.name)
    corner = cfg.corner(cfg.default_corner)
    gs = library.check_merged_paths(cfg, kit, run.header, merged[0], [Point(corner.vdd_v, corner.temperature_c)],
                                  list(cfg.heldout_ci_entries[:1]))
    for g in gs:
        print(g.line())
    assert len(gs) == 4 and all(gs), [g.line() for g in gs if not g]


def test_report_dcalc_on_every_arc(cfg, full):
    g = next(g for g in full.gates if g.name.startswith("OpenSTA report_dcalc vs the calculator on every arc"))
    print(g.line())
    assert g, g.line()
    n = int(re.search(r"(\d+) arc edges", g.name).group(1))
    arcs = sum(len(cd.arcs) for cd in full.library.cells)
    assert n >= 2 * arcs          # both edges of every arc


def test_yosys_maps_a_flop_and_reads_the_scan_flop(cfg, full):
    ym = full.facts["yosys"]
    assert sum(ym.cells.get(c, 0) for c in cfg.flops) == 3      # q and the enabled register r[1:0]
    assert ym.cells.get("sg13g2_sdfbbp_1", 0) == 0


def test_a_saved_calculator_of_another_netlist_is_refused(cfg, kit, run, tmp_path, capsys):
    mine = tmp_path / "mine.spice"
    mine.write_text("* a copy\n" + kit.cell_subckt(cfg.lead_flop).replace("l=130.00n", "l=131n", 1) + "\n")
    assert cli.main(["predict", "--cell", cfg.lead_flop, "--vdd", "1.0", "--temp", "60", "--netlist", str(mine),
                     "--model-dir", str(run.out_dir)]) == 2
    assert "built from another netlist" in capsys.readouterr().err


def test_predict_prints_every_arc_of_a_flop(cfg, run, capsys):
    assert cli.main(["predict", "--cell", "sg13g2_sdfbbp_1", "--vdd", "1.0", "--temp", "60", "--json",
                     "--model-dir", str(run.out_dir)]) == 0
    d = json.loads(capsys.readouterr().out)
    assert {a["pin"] for a in d["arcs"]} == {"Q", "Q_N"}
