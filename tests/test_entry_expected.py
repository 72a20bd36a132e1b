"""The entry checks' structure: which timing groups, timing types, senses, related pins and
functions a written cell must carry comes from the project's own arcs (entries.expected_arcs),
never from the file. A file written by the project's writer from stand-in tables (no
simulator), then each item removed or garbled: its gate fails and no other; an arc the run
left out is expected absent, and only that one."""
import copy
from types import SimpleNamespace

import numpy as np
import pytest

from standins import HEADER
from zavsat.liberty import entries, reader
from zavsat.liberty import writer as liberty_writer
from zavsat.characterise.arcs import CellData, level_arcs
from zavsat.cells import cell_info, data_paths, timing_sense
from zavsat.config import Corner
from zavsat.characterise.constraints import TIMING_TYPES, Constraint
from zavsat.tables import ArcTable

pytestmark = pytest.mark.unit

NAND, FLOP, SCAN, LATCH, LATCH_N, GATE = ("sg13g2_nand2_1", "sg13g2_dfrbp_1", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1",
                                          "sg13g2_dllrq_1", "sg13g2_slgcp_1")
CELLS = (FLOP, SCAN, LATCH, LATCH_N, GATE, NAND)
SPLIT = {SCAN}                    # the scan flop's two data paths kept apart

SLEWS_NS, LOADS_PF = (0.02, 0.1), (0.001, 0.01)


def _arc(cell, related, pin, ttype, sense, when="", sdf_cond=""):
    v = np.array([[0.1, 0.2], [0.15, 0.3]])          # stand-in numbers: only the structure is checked here
    return ArcTable(cell, related, pin, ttype, sense, SLEWS_NS, LOADS_PF, v, 0.9 * v, 0.5 * v, 0.4 * v,
                    when, sdf_cond)


def stand_in(cell: str, split: bool = False) -> CellData:
    """A cell as the pipeline hands it to the writer, its arcs built the way characterise/arcs.py
    and library.py build them: every input to every output of a combinational cell with the sense
    of its function, CLK->each output of a flop (through each data path when split), the
    latch's and clock gate's level arcs, the clock gate's setup and hold."""
    info = cell_info(cell)
    if info.kind == "combinational":
        arcs = [_arc(cell, pin, out, "combinational", timing_sense(fn, info.inputs, pin))
                for out, fn in info.outputs.items() for pin in info.inputs]
    elif info.kind == "flop":
        paths = data_paths(info) if split else [SimpleNamespace(when="", sdf_cond="")]
        arcs = [_arc(cell, info.clock, out, "rising_edge", "non_unate", p.when, p.sdf_cond)
                for out in info.timed_outputs for p in paths]
    else:
        arcs = [_arc(cell, s.related, s.out, s.timing_type, s.sense) for s in level_arcs(info)]
    caps = {pin: 0.002 for pin in info.inputs}
    cd = CellData(info, arcs, caps, dict(caps), dict(caps))
    if info.kind == "clock_gate":
        cd.constraints = [Constraint(cell, pin, info.clock, tt, 0.05, 0.04, SLEWS_NS[0])
                          for pin in (info.enable, info.test) for tt in TIMING_TYPES]
    return cd


@pytest.fixture(scope="module")
def writer(tmp_path_factory):
    """write(cells, drop=labels of arcs not written) -> the written text."""
    d = tmp_path_factory.mktemp("lef")
    (d / "lef").mkdir()
    (d / "lef" / "sg13g2_stdcell.lef").write_text("".join(f"MACRO {c}\n  SIZE 5.76 BY 3.78 ;\nEND {c}\n"
                                                          for c in CELLS))
    kit = SimpleNamespace(stdcell_dir=d)
    made = {}

    def write(cells=CELLS, drop=(), split=True):
        key = (tuple(cells), tuple(drop), split)
        if key not in made:
            cds = []
            for c in cells:
                cd = stand_in(c, split and c in SPLIT)
                cds.append(CellData(cd.info, [a for a in cd.arcs if a.label not in drop], cd.pin_cap_pf,
                                    cd.pin_cap_rise_pf, cd.pin_cap_fall_pf, cd.constraints))
            content = liberty_writer.LibraryContent("stand_in", Corner("stand_in", "typ", 0.9, -40.0), cds)
            path = liberty_writer.write_liberty(d / f"lib{len(made)}.lib", content, HEADER, kit)
            made[key] = path.read_text()
        return made[key]
    return write


@pytest.fixture(scope="module")
def text(writer):
    return writer()


def structure(text, cells=CELLS, left_out=(), split_paths=SPLIT):
    gs, todo = entries.structure_gates(reader.parse_liberty(text), cells, left_out, split_paths)
    return gs, todo


def failed(gs):
    return sorted(g.name for g in gs if not g)


# ------------------------------------------------------------------ the expected arcs

def test_expected_arcs_of_each_kind_of_cell():
    def got(cell, split=False):
        return [(a.label, a.timing_type) for a in entries.expected_arcs(cell_info(cell), split)]
    assert got(NAND) == [(f"{NAND} A->Y", "combinational"), (f"{NAND} B->Y", "combinational")]
    assert got(FLOP) == [(f"{FLOP} CLK->Q", "rising_edge"), (f"{FLOP} CLK->Q_N", "rising_edge")]
    assert got(SCAN) == [(f"{SCAN} CLK->Q", "rising_edge"), (f"{SCAN} CLK->Q_N", "rising_edge")]
    assert got(SCAN, True) == [(f"{SCAN} CLK->{o} when {w}", "rising_edge") for o in ("Q", "Q_N")
                               for w in ("!SCE", "SCE")]
    assert got(FLOP, True) == got(FLOP)                   # no scan enable: one path
    assert got(LATCH) == [(f"{LATCH} GATE->Q", "rising_edge"), (f"{LATCH} D->Q", "combinational")]
    assert got(LATCH_N) == [(f"{LATCH_N} GATE_N->Q", "falling_edge"), (f"{LATCH_N} D->Q", "combinational")]
    assert got(GATE) == [(f"{GATE} CLK->GCLK", "combinational")] + [
        (f"{GATE} CLK->{p} {t}", t) for p in ("GATE", "SCE") for t in ("setup_rising", "hold_rising")]
    scan = entries.expected_arcs(cell_info(SCAN), True)
    assert [(a.data, a.sdf_cond) for a in scan[:2]] == [("D", "SCE == 1'b0"), ("SCD", "SCE == 1'b1")]


@pytest.mark.parametrize("cell", CELLS)
def test_expected_delay_arcs_are_the_labels_the_pipeline_writes(cell):
    # the labels are the ones of ArcTable.label and of the run's left-out list
    split = cell in SPLIT
    want = {(a.label, a.timing_type) for a in stand_in(cell, split).arcs}
    assert {(a.label, a.timing_type) for a in entries.expected_arcs(cell_info(cell), split) if a.delay} == want


def test_expected_cell_leaves_out_the_left_out_arcs_and_a_cell_with_none_left():
    info = cell_info(LATCH)
    e = entries.expected_cell(info, [f"{LATCH} D->Q"])
    assert e.written and [a.label for a in e.arcs] == [f"{LATCH} GATE->Q"]
    assert [a.label for a in e.left_out] == [f"{LATCH} D->Q"]
    assert not entries.expected_cell(info, [f"{LATCH} D->Q", f"{LATCH} GATE->Q"]).written
    assert not entries.expected_cell(info, [LATCH]).written
    assert entries.expected_cell(info, [f"{FLOP} CLK->Q"]).written        # another cell's arc
    # the clock gate's constraints are not delay arcs: its one delay arc left out takes the cell
    assert not entries.expected_cell(cell_info(GATE), [f"{GATE} CLK->GCLK"]).written


def test_split_cells_are_those_with_a_conditioned_arc():
    labels = [f"{FLOP} CLK->Q", f"{SCAN} CLK->Q when !SCE", f"{LATCH} D->Q", f"{SCAN} CLK->Q_N when SCE"]
    assert entries.split_cells(labels) == {SCAN}
    assert entries.split_cells([f"{SCAN} CLK->Q", f"{SCAN} CLK->Q_N"]) == set()


# ------------------------------------------------------------------ the intact file

@pytest.mark.parametrize("split_paths", [SPLIT, None], ids=["run's split", "read from the file"])
def test_the_intact_file_passes(text, split_paths):
    gs, todo = structure(text, split_paths=split_paths)
    assert failed(gs) == []
    names = {g.name for g in gs}
    for cell in CELLS:
        for a in entries.expected_arcs(cell_info(cell), cell in SPLIT):
            assert f"{a.label} timing group" in names
            if a.delay:
                assert {f"{a.label} timing_type", f"{a.label} timing_sense written"} <= names
    for cell in CELLS:
        for pin in cell_info(cell).outputs:
            assert f"{cell} {pin} {'state_function' if cell == GATE else 'function'} written" in names
    assert [e.info.name for e, _, _ in todo] == list(CELLS)
    for e, cg, matched in todo:
        assert set(matched) == set(e.arcs)          # every expected group found, handed to the simulation


# ------------------------------------------------------------------ each item removed or garbled

def _cell(lib, cell):
    return lib.one("cell", cell)


def _timing(lib, cell, pin, related, when="", ttype=None):
    (t,) = [t for t in _cell(lib, cell).one("pin", pin).find("timing")
            if t.attrs.get("related_pin") == related and t.attrs.get("when", "") == when
            and (ttype is None or t.attrs.get("timing_type") == ttype)]
    return t


def _drop_group(lib, cell, pin, related, when="", ttype=None):
    p = _cell(lib, cell).one("pin", pin)
    p.groups.remove(_timing(lib, cell, pin, related, when, ttype))


def _drop_attr(attr, *where):
    def edit(lib):
        del _timing(lib, *where).attrs[attr]
    return edit


def _set_attr(attr, value, *where):
    def edit(lib):
        _timing(lib, *where).attrs[attr] = value
    return edit


def _drop_function(cell, pin, attr="function"):
    def edit(lib):
        del _cell(lib, cell).one("pin", pin).attrs[attr]
    return edit


def _duplicate(cell, pin, related, related_to=None):
    def edit(lib):
        t = copy.deepcopy(_timing(lib, cell, pin, related))
        if related_to:
            t.attrs["related_pin"] = related_to
        _cell(lib, cell).one("pin", pin).groups.append(t)
    return edit


def _drop_pin(cell, pin):
    def edit(lib):
        c = _cell(lib, cell)
        c.groups.remove(c.one("pin", pin))
    return edit


def _drop_table(kind, *where):
    def edit(lib):
        t = _timing(lib, *where)
        t.groups.remove(t.one(kind))
    return edit


def _drop_cell(cell):
    def edit(lib):
        lib.groups.remove(_cell(lib, cell))
    return edit


CASES = [
    # what is removed or garbled, the edit, every gate that must fail (and no other)
    ("nand2 A->Y timing group", lambda lib: _drop_group(lib, NAND, "Y", "A"), [f"{NAND} A->Y timing group"]),
    ("flop CLK->Q_N timing group", lambda lib: _drop_group(lib, FLOP, "Q_N", "CLK"), [f"{FLOP} CLK->Q_N timing group"]),
    ("scan CLK->Q when SCE timing group", lambda lib: _drop_group(lib, SCAN, "Q", "CLK", "SCE"),
     [f"{SCAN} CLK->Q when SCE timing group"]),
    ("latch D->Q timing group", lambda lib: _drop_group(lib, LATCH, "Q", "D"), [f"{LATCH} D->Q timing group"]),
    ("clock gate CLK->GCLK timing group", lambda lib: _drop_group(lib, GATE, "GCLK", "CLK"),
     [f"{GATE} CLK->GCLK timing group"]),
    ("clock gate SCE hold timing group", lambda lib: _drop_group(lib, GATE, "SCE", "CLK", ttype="hold_rising"),
     [f"{GATE} CLK->SCE hold_rising timing group"]),
    ("nand2 B->Y timing_sense", _drop_attr("timing_sense", NAND, "Y", "B"), [f"{NAND} B->Y timing_sense written"]),
    ("flop CLK->Q timing_sense", _drop_attr("timing_sense", FLOP, "Q", "CLK"),
     [f"{FLOP} CLK->Q timing_sense written"]),
    ("latch D->Q timing_sense", _drop_attr("timing_sense", LATCH, "Q", "D"), [f"{LATCH} D->Q timing_sense written"]),
    ("flop CLK->Q timing_type", _drop_attr("timing_type", FLOP, "Q", "CLK"), [f"{FLOP} CLK->Q timing_type"]),
    ("latch GATE_N->Q timing_type", _drop_attr("timing_type", LATCH_N, "Q", "GATE_N"),
     [f"{LATCH_N} GATE_N->Q timing_type"]),
    ("clock gate GATE setup timing_type", _drop_attr("timing_type", GATE, "GATE", "CLK", "", "setup_rising"),
     [f"{GATE} CLK->GATE setup_rising timing group", f"{GATE} CLK->GATE combinational timing group"]),
    ("nand2 A->Y related_pin", _drop_attr("related_pin", NAND, "Y", "A"),
     [f"{NAND} A->Y timing group", f"{NAND} Y timing group without related_pin"]),
    ("latch GATE->Q related_pin", _drop_attr("related_pin", LATCH, "Q", "GATE"),
     [f"{LATCH} GATE->Q timing group", f"{LATCH} Q timing group without related_pin"]),
    ("nand2 Y function", _drop_function(NAND, "Y"), [f"{NAND} Y function written"]),
    ("flop Q_N function", _drop_function(FLOP, "Q_N"), [f"{FLOP} Q_N function written"]),
    ("latch Q function", _drop_function(LATCH, "Q"), [f"{LATCH} Q function written"]),
    ("clock gate GCLK state_function", _drop_function(GATE, "GCLK", "state_function"),
     [f"{GATE} GCLK state_function written"]),
    ("scan CLK->Q_N when", _drop_attr("when", SCAN, "Q_N", "CLK", "!SCE"),
     [f"{SCAN} CLK->Q_N when !SCE timing group", f"{SCAN} CLK->Q_N rising_edge timing group"]),
    ("scan CLK->Q sdf_cond", _drop_attr("sdf_cond", SCAN, "Q", "CLK", "SCE"), [f"{SCAN} CLK->Q when SCE sdf_cond"]),
    ("clock gate GATE setup rise_constraint", _drop_table("rise_constraint", GATE, "GATE", "CLK", "", "setup_rising"),
     [f"{GATE} CLK->GATE setup_rising rise_constraint written"]),
    ("latch output pin", _drop_pin(LATCH, "Q"),
     [f"{LATCH} D->Q timing group", f"{LATCH} GATE->Q timing group", f"{LATCH} Q function written"]),
    ("nand2 cell", _drop_cell(NAND), [f"{NAND} written"]),
    # garbled
    ("nand2 Y function empty", lambda lib: _cell(lib, NAND).one("pin", "Y").attrs.update(function=""),
     [f"{NAND} Y function written"]),
    ("latch GATE->Q timing_type falling_edge", _set_attr("timing_type", "falling_edge", LATCH, "Q", "GATE"),
     [f"{LATCH} GATE->Q timing_type"]),
    ("flop CLK->Q timing_type falling_edge", _set_attr("timing_type", "falling_edge", FLOP, "Q", "CLK"),
     [f"{FLOP} CLK->Q timing_type"]),
    ("nand2 B->Y typed rising_edge", _set_attr("timing_type", "rising_edge", NAND, "Y", "B"),
     [f"{NAND} B->Y timing_type"]),
    ("nand2 A->Y related to B", _set_attr("related_pin", "B", NAND, "Y", "A"),
     [f"{NAND} A->Y timing group", f"{NAND} B->Y timing group"]),
    ("scan when garbled", _set_attr("when", "SCD", SCAN, "Q", "CLK", "SCE"),
     [f"{SCAN} CLK->Q when SCE timing group", f"{SCAN} CLK->Q when SCD rising_edge timing group"]),
    ("flop CLK->Q written twice", _duplicate(FLOP, "Q", "CLK"), [f"{FLOP} CLK->Q timing group"]),
    ("flop RESET_B->Q not characterised", _duplicate(FLOP, "Q", "CLK", "RESET_B"),
     [f"{FLOP} RESET_B->Q rising_edge timing group"]),
]


@pytest.mark.parametrize("what, edit, must_fail", CASES, ids=[c[0] for c in CASES])
def test_each_item_removed_or_garbled_fails_its_gate_and_no_other(text, what, edit, must_fail):
    lib = reader.parse_liberty(text)
    edit(lib)
    gs, _ = entries.structure_gates(lib, CELLS, (), SPLIT)
    for g in gs:
        if not g:
            print(g.line())
    assert failed(gs) == sorted(must_fail)
    for name in must_fail:
        (g,) = [g for g in gs if g.name == name]
        assert g.measured == 0.0 and g.limit == 1.0 and g.detail


def test_a_removed_group_is_not_handed_to_the_simulation(text):
    lib = reader.parse_liberty(text)
    _drop_group(lib, NAND, "Y", "A")
    _, todo = entries.structure_gates(lib, CELLS, (), SPLIT)
    (matched,) = [m for e, _, m in todo if e.info.name == NAND]
    assert [a.label for a in matched] == [f"{NAND} B->Y"]


# ------------------------------------------------------------------ what the run left out

def test_a_left_out_arc_absent_passes(writer):
    t = writer(drop=[f"{FLOP} CLK->Q_N"])
    gs, todo = structure(t, left_out=[f"{FLOP} CLK->Q_N"])
    assert failed(gs) == []
    assert any(g.name == f"{FLOP} CLK->Q_N left out" and g for g in gs)
    (e,) = [e for e, _, _ in todo if e.info.name == FLOP]
    assert [a.label for a in e.arcs] == [f"{FLOP} CLK->Q"]


def test_an_arc_absent_that_was_not_left_out_fails(writer):
    t = writer(drop=[f"{FLOP} CLK->Q_N"])
    assert failed(structure(t)[0]) == [f"{FLOP} CLK->Q_N timing group"]
    # another arc left out does not excuse it; that one, written, fails too
    assert failed(structure(t, left_out=[f"{FLOP} CLK->Q"])[0]) == [f"{FLOP} CLK->Q left out",
                                                                    f"{FLOP} CLK->Q_N timing group"]


def test_a_left_out_arc_written_fails(text):
    assert failed(structure(text, left_out=[f"{LATCH} D->Q"])[0]) == [f"{LATCH} D->Q left out"]


def test_a_left_out_path_of_the_scan_flop(writer):
    label = f"{SCAN} CLK->Q_N when SCE"
    t = writer(drop=[label])
    for split_paths in (SPLIT, None):          # the run's, or read from the left-out label
        assert failed(structure(t, left_out=[label], split_paths=split_paths)[0]) == []
    assert failed(structure(t, split_paths=SPLIT)[0]) == [f"{label} timing group"]


def test_a_cell_whose_only_delay_arc_is_left_out_is_absent(writer, text):
    label = f"{GATE} CLK->GCLK"
    t = writer(cells=[c for c in CELLS if c != GATE])
    gs, todo = structure(t, left_out=[label])
    assert failed(gs) == [] and GATE not in {e.info.name for e, _, _ in todo}
    assert any(g.name == f"{GATE} left out" and g for g in gs)
    # not left out: its absence fails; left out but written: fails
    assert failed(structure(t)[0]) == [f"{GATE} written"]
    assert failed(structure(text, left_out=[label])[0]) == [f"{GATE} left out"]


def test_a_cell_is_absent_only_when_every_delay_arc_of_it_is_left_out(writer):
    t = writer(cells=[c for c in CELLS if c != LATCH])
    both = [f"{LATCH} GATE->Q", f"{LATCH} D->Q"]
    assert failed(structure(t, left_out=both)[0]) == []
    assert failed(structure(t, left_out=both[:1])[0]) == [f"{LATCH} written"]
    assert failed(structure(t, left_out=[LATCH])[0]) == []             # the cell left out whole


def test_a_left_out_label_that_names_nothing_fails(text):
    for label in (f"{FLOP} CLK->D", f"{SCAN} CLK->Q when SCD", "sg13g2_nor2_1 A->Y"):
        assert failed(structure(text, left_out=[label])[0]) == [f"{label} left out"], label


# ------------------------------------------------------------------ which cells, which data paths

def test_the_scan_flops_paths_as_the_run_kept_them(writer, text):
    merged = writer(split=False)
    assert failed(structure(merged, split_paths=None)[0]) == []
    assert failed(structure(merged, split_paths=set())[0]) == []
    # the run kept the paths apart, the file holds one group per output: every path fails
    assert failed(structure(merged, split_paths=SPLIT)[0]) == sorted(
        [f"{SCAN} CLK->{o} when {w} timing group" for o in ("Q", "Q_N") for w in ("!SCE", "SCE")]
        + [f"{SCAN} CLK->{o} rising_edge timing group" for o in ("Q", "Q_N")])
    # the run merged them, the file holds both paths
    assert failed(structure(text, split_paths=set())[0]) == sorted(
        [f"{SCAN} CLK->{o} timing group" for o in ("Q", "Q_N")]
        + [f"{SCAN} CLK->{o} when {w} rising_edge timing group" for o in ("Q", "Q_N") for w in ("!SCE", "SCE")])


def test_a_cell_the_run_did_not_characterise_fails(text):
    assert failed(structure(text, cells=[c for c in CELLS if c != NAND])[0]) == [f"{NAND} written"]


def test_without_a_cell_list_the_files_own_cells_are_checked(writer):
    t = writer(cells=[FLOP, NAND])
    gs, todo = structure(t, cells=None)
    assert failed(gs) == [] and [e.info.name for e, _, _ in todo] == [FLOP, NAND]
    # and a cell a left-out label names: absent only when left out whole
    assert failed(structure(t, cells=None, left_out=[LATCH])[0]) == []
    assert failed(structure(t, cells=None, left_out=[f"{LATCH} D->Q"])[0]) == [f"{LATCH} written"]


def test_a_file_without_cells_fails_every_cell(writer):
    t = writer(cells=[])
    assert failed(structure(t)[0]) == sorted(f"{c} written" for c in CELLS)
    assert structure(t, cells=None) == ([], [])      # check_entries fails "nothing checked"


def test_a_cell_written_twice_fails(text):
    lib = reader.parse_liberty(text)
    lib.groups.append(copy.deepcopy(_cell(lib, NAND)))
    gs, todo = entries.structure_gates(lib, CELLS, (), SPLIT)
    assert failed(gs) == [f"{NAND} written"] and NAND not in {e.info.name for e, _, _ in todo}


# ------------------------------------------------------------------ check_entries uses them

def test_check_entries_fails_what_is_missing_before_any_simulation(writer, tmp_path):
    # a file whose every cell is absent or left out: nothing is handed to the simulator
    path = tmp_path / "none.lib"
    path.write_text(writer(cells=[]))
    cfg = SimpleNamespace(shipped_liberty="x", limits=None)
    kit = SimpleNamespace(liberty=lambda name: path)          # the header: the file's own
    corner = Corner("stand_in", "typ", 0.9, -40.0)
    gs = entries.check_entries(cfg, kit, path, corner, left_out=[f"{GATE} CLK->GCLK"], cells=CELLS,
                               split_paths=SPLIT)
    assert failed(gs) == sorted(f"{c} written" for c in CELLS if c != GATE)
    assert [g.name for g in gs if g] == [f"{GATE} left out"]
    gs = entries.check_entries(cfg, kit, path, corner, left_out=[f"{c}" for c in CELLS], cells=CELLS)
    assert failed(gs) == [] and len(gs) == len(CELLS)
