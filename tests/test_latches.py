"""The latches sg13g2_dlhq_1 and sg13g2_dllrq_1 and the clock gate sg13g2_slgcp_1: their
arcs through the calculator with the held-out gate, their Liberty groups checked by
simulation, the clock gate's setup and hold, the readers, the shipped corner and the
temperature inversion of every new arc."""
import pytest

from zavsat.reference import clock_gate, latches
from zavsat.signoff import sta
from zavsat.cells import cell_info
from zavsat.liberty.writer import LibraryContent, write_liberty
from zavsat.liberty.reader import read_liberty

LATCHES = ("sg13g2_dlhq_1", "sg13g2_dllrq_1")
GATE = "sg13g2_slgcp_1"


@pytest.fixture(scope="module")
def lib(run):
    return read_liberty(run.liberty)


@pytest.fixture(scope="module")
def every_cell_lib(kit, run, tmp_path_factory):
    """Every cell the main job characterised, the ones it left out of its Liberty file among
    them (the clock gate, while its calculator misses the inversion gate), by the product's
    writer: what the writer makes of the clock gate is checked here."""
    return write_liberty(tmp_path_factory.mktemp("every") / "every.lib",
                         LibraryContent("zavsat_every_cell", run.corner, run.all_cells), run.header, kit)


# ------------------------------------------------------------------ without a simulator

def _states(seq, out="Q"):
    """Samples of a latch transparent while E is high: (E, D, Q) triples."""
    return [{"E": e, "D": d, out: q} for e, d, q in seq]


HIGH = _states([(1, 0, 0), (1, 1, 1), (1, 0, 0), (0, 0, 0), (0, 1, 0), (1, 1, 1), (0, 1, 1), (0, 0, 1)])


@pytest.mark.unit
def test_the_transparent_level_is_read_off_the_samples():
    info = cell_info("sg13g2_dlhq_1")
    st = [{"GATE": s["E"], "D": s["D"], "Q": s["Q"]} for s in HIGH]
    assert latches.transparent_level(info, st) == 1
    low = [{"GATE": 1 - s["GATE"], "D": s["D"], "Q": s["Q"]} for s in st]
    assert latches.transparent_level(info, low) == 0
    with pytest.raises(ValueError, match="not a latch"):           # a Q that never follows D
        latches.transparent_level(info, [{**s, "Q": 0} for s in st])


@pytest.mark.parametrize("group, fn, ok", [
    ({"enable": "E", "data_in": "D"}, {"Q": "IQ"}, True),
    ({"enable": "!E", "data_in": "D"}, {"Q": "IQ"}, False),        # the enable's polarity
    ({"enable": "E", "data_in": "!D"}, {"Q": "IQ"}, False),
    ({"enable": "E", "data_in": "D"}, {"Q": "IQN"}, False),
    ({"enable": "E"}, {"Q": "IQ"}, False),                          # data_in left out
])
@pytest.mark.unit
def test_latch_group_against_samples(group, fn, ok):
    assert (latches.latch_group_matches(("IQ", "IQN"), group, fn, HIGH) == []) == ok


# samples of latch_posedge_precontrol: (CLK, GATE, SCE, GCLK) in time order
ICG = [(0, 1, 0, 0), (1, 1, 0, 1), (1, 0, 0, 1), (0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (0, 1, 0, 0),
       (1, 1, 0, 1), (0, 0, 1, 0), (1, 0, 1, 1), (0, 0, 0, 0), (1, 0, 0, 0)]
ROWS = "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N"


@pytest.mark.parametrize("rows, fn, ok", [
    (ROWS, "CLK * int_GATE", True),
    (ROWS.replace("L L H : - : H", "L L H : - : L"), "CLK * int_GATE", False),   # the test enable ignored
    (ROWS.replace("H - - : - : N", "H - - : - : H"), "CLK * int_GATE", False),   # no hold while CLK is high
    (ROWS, "int_GATE", False),
    (ROWS.replace(", H - - : - : N", ""), "CLK * int_GATE", False),              # a row missing
])
@pytest.mark.unit
def test_statetable_against_samples(rows, fn, ok):
    st = [{"CLK": c, "GATE": g, "SCE": s, "GCLK": y} for c, g, s, y in ICG]
    bad = clock_gate.statetable_matches({"inputs": "CLK GATE SCE", "table": rows}, "int_GATE", {"GCLK": fn}, st)
    assert (bad == []) == ok, bad


# ------------------------------------------------------------------ the main job's run

def test_every_level_cell_is_written_with_its_groups(cfg, lib, every_cell_lib):
    for cell in LATCHES:
        cg = lib.one("cell", cell)
        info = cell_info(cell)
        lt = cg.one("latch")
        assert lt.name.replace(" ", "") == "IQ,IQN"
        assert lt.attrs == {k: v for k, v in info.latch.items() if k != "state"}
        assert cg.one("pin", info.enable).attrs["clock"] == "true"
        q = cg.one("pin", "Q")
        assert q.attrs["function"] == "IQ"
        types = {t.attrs["related_pin"]: (t.attrs.get("timing_type", "combinational"), t.attrs["timing_sense"])
                 for t in q.find("timing")}
        edge = "falling_edge" if cell == "sg13g2_dllrq_1" else "rising_edge"
        assert types == {info.enable: (edge, "non_unate"), "D": ("combinational", "positive_unate")}
    assert lib.one("cell", "sg13g2_dllrq_1").one("latch").attrs["clear"] == "!RESET_B"
    cg = read_liberty(every_cell_lib).one("cell", GATE)
    assert cg.attrs["clock_gating_integrated_cell"] == "latch_posedge_precontrol"
    st = cg.one("statetable")
    assert [x.strip() for x in st.name.split(",")] == ["CLK GATE SCE", "int_GATE"]
    internal = cg.one("pin", "int_GATE").attrs
    assert internal == {"direction": "internal", "internal_node": "int_GATE"}
    roles = {p.name: a for p in cg.find("pin") for a in p.attrs if a.startswith("clock_gate_")}
    assert roles == {"CLK": "clock_gate_clock_pin", "GATE": "clock_gate_enable_pin", "SCE": "clock_gate_test_pin",
                     "GCLK": "clock_gate_out_pin"}
    g = cg.one("pin", "GCLK")
    assert g.attrs["state_function"] == "CLK * int_GATE" and "function" not in g.attrs
    (t,) = g.find("timing")
    assert (t.attrs["related_pin"], t.attrs["timing_sense"]) == ("CLK", "positive_unate")
    for pin in ("GATE", "SCE"):
        got = {x.attrs["timing_type"] for x in cg.one("pin", pin).find("timing") if x.attrs["related_pin"] == "CLK"}
        assert got == {"setup_rising", "hold_rising"}, pin


def test_every_new_arc_has_a_calculator_and_ci_samples_the_heldout_gate(cfg, run):
    labels = {fa.label: fa for fa in run.arcs}
    want = ["sg13g2_dlhq_1 GATE->Q", "sg13g2_dlhq_1 D->Q", "sg13g2_dllrq_1 GATE_N->Q", "sg13g2_dllrq_1 D->Q",
            "sg13g2_slgcp_1 CLK->GCLK"]
    assert set(want) <= set(labels)
    # the main job runs the held-out grid on every arc; CI on heldout_sweep.ci_arcs, every arc too
    assert set(want) <= set(cfg.heldout_ci_arcs)
    for label in want:
        fa = labels[label]
        assert len(fa.gates) == 4 and len(fa.heldout) >= len(cfg.heldout.vdd_v) * len(cfg.heldout.temperature_c)
        for g in fa.gates:
            print(g.line())
        assert all(fa.gates), [g.line() for g in fa.gates if not g]


def test_every_new_entry_type_passes_against_simulation(cfg, kit, run, full, every_cell_lib):
    from zavsat.liberty import entries
    gs = [g for g in full.facts["entries"] if g.name.startswith(LATCHES)]
    # the clock gate, left out of the main job's file, in a file of the writer's all the same
    gs += [g for g in entries.check_entries(cfg, kit, every_cell_lib, run.corner) if g.name.startswith(GATE)]
    names = {g.name for g in gs}
    for cell in LATCHES:
        assert f"{cell} latch group and functions" in names
        assert any(n.startswith(f"{cell} ") and n.endswith("timing_type") for n in names)
    assert f"{GATE} statetable and state_function" in names
    for p in ("GATE", "SCE"):
        for t in ("setup_rising", "hold_rising"):
            for e in ("rise_constraint", "fall_constraint"):
                assert any(n.startswith(f"{GATE} {p} {t} {e}") for n in names), (p, t, e)
    for g in gs:
        print(g.line())
    assert all(gs), [g.line() for g in gs if not g]


def test_yosys_maps_a_latch_and_the_clock_gate(cfg, full, every_cell_lib, tmp_path):
    from zavsat.signoff import yosys
    ym = full.facts["yosys"]
    print(ym.cells)
    assert sum(ym.cells.get(c, 0) for c in cfg.latches) == 1
    assert sum(ym.cells.get(c, 0) for c in cfg.flops) == 3
    written = {cd.info.name for cd in full.library.cells}
    assert sum(ym.cells.get(c, 0) for c in cfg.clock_gates) == len(set(cfg.clock_gates) & written)
    every = yosys.map_design(every_cell_lib, tmp_path / "yosys")          # the clock gate, when it is written
    print(every.cells)
    assert sum(every.cells.get(c, 0) for c in cfg.clock_gates) == 1


def test_opensta_shows_the_clock_gating_checks_of_each_written_clock_gate(cfg, full):
    written = {cd.info.name for cd in full.library.cells}
    found = [g for g in full.gates if g.name.startswith("OpenSTA report_checks shows the clock-gating")]
    for g in found:
        print(g.line())
    assert {g.name.rsplit(" ", 1)[1] for g in found} == set(cfg.clock_gates) & written
    assert all(found)


def test_without_setup_and_hold_opensta_finds_no_gating_check(cfg, kit, run, tmp_path):
    cells = [c for c in run.all_cells if c.info.name in (cfg.lead_flop, GATE)]
    from dataclasses import replace
    bare = [replace(c, constraints=[]) for c in cells]
    lib = write_liberty(tmp_path / "bare.lib", LibraryContent("bare", run.corner, bare), run.header, kit)
    assert sta.clock_gating_checks([lib], cfg.lead_flop, GATE, tmp_path / "sta") == []
    lib = write_liberty(tmp_path / "full.lib", LibraryContent("full", run.corner, cells), run.header, kit)
    assert {c.path_delay for c in sta.clock_gating_checks([lib], cfg.lead_flop, GATE, tmp_path / "sta2")} \
        == {"max", "min"}


def test_report_dcalc_covers_every_new_arc_written(full):
    seen = {(a.cell, a.from_pin, a.to_pin) for a in full.facts.get("dcalc_cells", [])}
    written = {(t.cell, t.related_pin, t.pin) for cd in full.library.cells for t in cd.arcs}
    for arc in [("sg13g2_dlhq_1", "GATE", "Q"), ("sg13g2_dlhq_1", "D", "Q"), ("sg13g2_dllrq_1", "GATE_N", "Q"),
                ("sg13g2_dllrq_1", "D", "Q"), ("sg13g2_slgcp_1", "CLK", "GCLK")]:
        assert (arc in seen) == (arc in written), arc
    g = next(g for g in full.gates if g.name.startswith("OpenSTA report_dcalc vs the calculator on every arc"))
    assert g, g.line()


def test_shipped_typical_corner_of_every_level_cell(cfg, full):
    found = {x.label: x for x in full.facts["shipped"] if x.cell in cfg.latches + cfg.clock_gates}
    assert {x.cell for x in found.values()} == set(cfg.latches + cfg.clock_gates)
    gone = {lo.arc for lo in full.facts["left_out"]}
    for x in [x for x in found.values() if x.label not in gone]:
        print(x.median_gate.line())
        print(x.upper_gate.line())
        assert x.median_gate and x.upper_gate
