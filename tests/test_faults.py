"""The planted faults: deliberate test bugs kept outside the product (tests/faults/), each a
patch applied to a copy of the source tree, or a script applied to a copy of one cell's
netlist. Each test runs the stage on the copy and asserts that the named gate fails by
value on the named arc: an exception, a refused fit or a simulator error fails the test,
it is never counted as caught. A fault that no gate of its arc catches is a strict xfail
here and a row of UNMET.md, with its measured value. CI runs the whole fixed list."""
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

import faultlib
from zavsat import gates
from zavsat.calculator import heldout, inversion
from zavsat.liberty.writer import LibraryContent
from zavsat.tables import ArcTable

FLOP = "sg13g2_dfrbp_1"
LEAD_ARC = f"{FLOP} CLK->Q"
KINDS = ArcTable.KINDS

# every file of tests/faults/ that plants a bug, and the tests below that run it
FIXED_LIST = {
    "swap_rise_fall", "time_unit_x1000", "wrong_sense_nand2_1", "wrong_sense_dfrbp_1", "swap_rise_fall_capacitance",
    "swap_rise_fall_latch", "wrong_timing_type", "latch_enable_inverted", "statetable_inverted", "constraint_x2",
    "setup_for_hold", "vt_tempco_sign_fit", "vt_tempco_sign_read", "ec_l_um_as_nm", "ramp_slew_over_1",
    "slave_inverter_length",
}


@pytest.mark.unit
def test_the_fixed_list_is_every_fault_file():
    found = {p.stem for p in faultlib.FAULTS.iterdir() if p.suffix in (".patch", ".py")}
    assert found == FIXED_LIST
    for p in faultlib.FAULTS.iterdir():
        assert faultlib.FIRST_WORDS in p.read_text().splitlines()[0], p.name


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    made = {}

    def copy(name):
        if name not in made:
            made[name] = faultlib.patched_tree(name, tmp_path_factory.mktemp(name))
        return made[name]
    return copy


def _line(fault, g) -> str:
    line = f"FAULT {fault}: {g.name}: measured {g.measured:.6g}, limit {g.limit:.6g} {g.detail}".rstrip()
    print(line)
    return line


# ------------------------------------------------------------------ the Liberty writer's faults

def _entries_of_written(cfg, kit, run, copy, cells, out):
    """The copy's writer on the main job's content (cells None: the library it wrote; else
    a library of these cells alone, written or left out), then the product's entry checks."""
    from zavsat.liberty import entries
    chosen = run.cells if cells is None else [c for c in run.all_cells if c.info.name in cells]
    content = LibraryContent(f"zavsat_{run.corner.name}", run.corner, chosen)
    lib = faultlib.write_with(copy, content, run.header, kit, out)
    # replayed from the cache: no new runs; a library of chosen cells holds them whether left out or not
    return entries.check_entries(cfg, kit, lib, run.corner,
                                 left_out=[lo.arc for lo in run.left_out] if cells is None else ())


WRITER = [
    # patch, the cells written (None: the main job's library), gates that must fail by value,
    # the prefix every failing gate must have (None: the fault reaches every table)
    ("swap_rise_fall", None, [f"{LEAD_ARC} {k}" for k in KINDS], f"{LEAD_ARC} "),
    ("time_unit_x1000", None, [f"{LEAD_ARC} {k}" for k in KINDS], None),
    ("wrong_sense_nand2_1", None, ["sg13g2_nand2_1 A->Y timing_sense"], "sg13g2_nand2_1 "),
    ("wrong_sense_dfrbp_1", None, [f"{LEAD_ARC} timing_sense"], f"{LEAD_ARC} "),
    ("swap_rise_fall_latch", ["sg13g2_dlhq_1"], ["sg13g2_dlhq_1 GATE->Q cell_rise"], "sg13g2_dlhq_1 GATE->Q "),
    ("wrong_timing_type", ["sg13g2_dlhq_1"], ["sg13g2_dlhq_1 GATE->Q timing_type"], "sg13g2_dlhq_1 "),
    ("wrong_timing_type", ["sg13g2_dllrq_1"], ["sg13g2_dllrq_1 GATE_N->Q timing_type"], "sg13g2_dllrq_1 "),
    ("latch_enable_inverted", ["sg13g2_dlhq_1"], ["sg13g2_dlhq_1 latch group and functions"], "sg13g2_dlhq_1 "),
    ("latch_enable_inverted", ["sg13g2_dllrq_1"], ["sg13g2_dllrq_1 latch group and functions"], "sg13g2_dllrq_1 "),
    ("statetable_inverted", ["sg13g2_slgcp_1"], ["sg13g2_slgcp_1 statetable and state_function"], "sg13g2_slgcp_1 "),
    ("constraint_x2", ["sg13g2_slgcp_1"], ["sg13g2_slgcp_1 GATE setup_rising"], "sg13g2_slgcp_1 "),
    ("setup_for_hold", ["sg13g2_slgcp_1"], ["sg13g2_slgcp_1 GATE hold_rising"], "sg13g2_slgcp_1 "),
]


@pytest.mark.parametrize("fault, cells, must_fail, only", WRITER,
                         ids=[f"{f}-{'library' if c is None else c[0]}" for f, c, _, _ in WRITER])
def test_a_writer_fault_fails_by_value_on_its_arc(cfg, kit, run, copies, tmp_path, fault, cells, must_fail, only):
    gs = _entries_of_written(cfg, kit, run, copies(fault), cells, tmp_path / f"{fault}.lib")
    for name in must_fail:
        found = faultlib.failed_by_value(gs, name)
        assert found, (name, [g.line() for g in gs if not g])
        for g in found:
            _line(fault, g)
    failed = [g.name for g in gs if not g]
    if only is not None:
        assert all(n.startswith(only) for n in failed), failed


def test_rise_for_fall_capacitance_fails_by_value(cfg, kit, run, copies, tmp_path):
    gs = _entries_of_written(cfg, kit, run, copies("swap_rise_fall_capacitance"), [FLOP], tmp_path / "cap.lib")
    failed = {g.name for g in gs if not g}
    cd = next(c for c in run.all_cells if c.info.name == FLOP)
    checked = 0
    for pin in cd.info.inputs:
        rise, fall = cd.pin_cap_rise_pf[pin], cd.pin_cap_fall_pf[pin]
        if abs(rise - fall) / min(rise, fall) > 2 * cfg.pin_cap_rel:
            checked += 1
            (g,) = faultlib.failed_by_value(gs, f"{FLOP} {pin} rise_capacitance")
            _line("swap_rise_fall_capacitance", g)
    assert checked >= 1
    assert failed and all(n.startswith(FLOP) and "capacitance" in n for n in failed), failed


def test_swap_differs_by_more_than_tolerance(cfg, run):
    # the planted swap is caught only where rise and fall differ by more than the tolerance
    import numpy as np
    t = run.predicted
    rel = np.abs(t.cell_rise - t.cell_fall) / t.cell_fall
    assert rel.min() > cfg.limits.heldout_worst_rel


def test_wrong_sense_on_nand2_moves_the_arrival(cfg, kit, run, copies, tmp_path):
    from zavsat.signoff import sta
    from zavsat.mainjob import PATH_CASE
    bad = faultlib.write_with(copies("wrong_sense_nand2_1"), LibraryContent(
        f"zavsat_{run.corner.name}", run.corner, run.cells), run.header, kit, tmp_path / "sense.lib")
    v, spef, sdc = PATH_CASE / "zavsat_path.v", PATH_CASE / "zavsat_path.spef", PATH_CASE / "zavsat_path.sdc"
    arr = {lib: sta.arrival_of(sta.path_arrival([lib], v, "zavsat_path", spef, sdc, tmp_path / lib.stem),
                               "max", "rise") for lib in (run.liberty, bad)}
    print({k.name: (a.from_edge, a.data_arrival_ns) for k, a in arr.items()})
    assert arr[run.liberty].from_edge != arr[bad].from_edge or \
        abs(arr[run.liberty].data_arrival_ns - arr[bad].data_arrival_ns) > 1e-3


# ------------------------------------------------------------------ faults of the models and the stimulus

FIGURES = """import json
from zavsat.calculator import inversion, scaling as calculator
calc = calculator.load(sys.argv[1])
req = json.load(open(sys.argv[2]))
out = {"predicted": [], "supplies": []}
for v, t in req["points"]:
    tab = calc.predict(v, t)
    out["predicted"].append({k: tab.table(k).tolist() for k in tab.KINDS})
for edge, i, j, name, ta, tb, tc in req["targets"]:
    out["supplies"].append(inversion.calc_supply(calc, inversion.Entry(edge, i, j),
                                                 inversion.Target(name, ta, tb, tc), req["lo"], req["hi"]))
json.dump(out, open(sys.argv[3], "w"))
"""


def ck_q_gates(cfg, full, copy, model_dir: Path, tmp_path: Path) -> list[gates.Gate]:
    """The CK->Q arc's held-out gates (one per class, over the main job's held-out runs) and
    its V_cross gate (against the main job's direct sweep), of the calculator saved in
    model_dir, evaluated in a process of its own by the code of copy (the project's own
    source when None)."""
    import numpy as np
    fa = full.library.arcs[0]
    assert fa.label == LEAD_ARC
    study = full.facts["studies"][LEAD_ARC]
    rows = [r for r in study.rows if r.target.name == "cross"]
    pts = list(fa.heldout)
    lo, hi = cfg.supply_range_v
    req = {"points": [[p.vdd_v, p.temperature_c] for p in pts], "lo": lo, "hi": hi,
           "targets": [[r.entry.edge, r.entry.i, r.entry.j, r.target.name, r.target.t_a, r.target.t_b,
                        r.target.temperature_c] for r in rows]}
    (tmp_path / "req.json").write_text(json.dumps(req))
    path = model_dir / "calculator_sg13g2_dfrbp_1.json"
    r = faultlib.run_python(copy or faultlib.ROOT, FIGURES, str(path), str(tmp_path / "req.json"),
                            str(tmp_path / "got.json"))
    assert r.returncode == 0, r.stderr[-3000:]
    got = json.loads((tmp_path / "got.json").read_text())
    pairs = {}
    for p, pred in zip(pts, got["predicted"]):
        t = fa.heldout[p][0]
        pairs[p] = (replace(t, **{k: np.array(pred[k]) for k in KINDS}), fa.heldout[p][1])
    out = heldout.class_gates(cfg, pairs, LEAD_ARC, (FLOP, "CLK", "Q"), heldout.entries_run(fa.heldout))
    out.append(inversion.inversion_gate(cfg, [replace(r, calc_v=v) for r, v in zip(rows, got["supplies"])],
                                        f"V_cross {LEAD_ARC}"))
    return out


def _build(copy, tmp_path, *extra) -> Path:
    """The copy's `zavsat predict` builds the CK->Q calculator of the flop from its own
    anchors and device fits (a refused fit or any error fails the test)."""
    model_dir = tmp_path / "model"
    args = ["predict", "--cell", FLOP, "--arc", "CLK->Q", "--vdd", "0.9", "--temp", "-40", "--model-dir",
            str(model_dir), "--json", *extra]
    r = faultlib.run_zavsat(copy or faultlib.ROOT, *args)
    assert r.returncode == 0, r.stderr[-3000:]
    return model_dir


def _caught(fault, gs) -> list[gates.Gate]:
    bad = [g for g in gs if not g and math.isfinite(g.measured)]
    for g in gs:
        _line(fault, g)
    return bad


def test_the_stimulus_bug_fails_the_heldout_gate(cfg, full, copies, tmp_path):
    copy = copies("ramp_slew_over_1")
    gs = ck_q_gates(cfg, full, copy, _build(copy, tmp_path), tmp_path)
    assert any(g.name.startswith(f"heldout {LEAD_ARC}") for g in _caught("ramp_slew_over_1", gs))


def test_the_slave_inverter_length_doubled_fails_the_heldout_gate(cfg, kit, full, tmp_path):
    import subprocess
    netlist = tmp_path / "run" / f"{FLOP}.spice"
    netlist.parent.mkdir()
    r = subprocess.run([sys.executable, str(faultlib.FAULTS / "slave_inverter_length.py"), str(kit.cell_netlist),
                        FLOP, "Q", str(netlist)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == ["XN16", "XP16"]            # the slave output inverter
    assert sum("l=260n" in line for line in netlist.read_text().splitlines()) == 2
    gs = ck_q_gates(cfg, full, None, _build(None, tmp_path, "--netlist", str(netlist)), tmp_path)
    assert any(g.name.startswith(f"heldout {LEAD_ARC}") for g in _caught("slave_inverter_length", gs))


def test_the_vt_tempco_read_back_flipped_fails_v_cross(cfg, full, copies, tmp_path):
    copy = copies("vt_tempco_sign_read")
    r = faultlib.run_zavsat(copy, "inversion", "--cell", FLOP, "--arc", "CLK->Q", "--entries", "ci", "--json",
                            "--model-dir", str(full.library.out_dir), "--out", str(tmp_path))
    assert r.returncode in (0, 1), r.stderr[-3000:]                  # 1: a gate failed; 2 would be an error
    (d,) = json.loads(r.stdout.split("\n", 1)[1])
    gs = [gates.Gate(g["name"], g["measured_v"], g["limit_v"], g["ok"]) for g in d["gates"]]
    assert any(g.name.startswith(f"inversion V_cross {LEAD_ARC}") for g in _caught("vt_tempco_sign_read", gs))


@pytest.fixture(scope="module")
def model_faults(cfg, full, copies, tmp_path_factory):
    """For each fault of the device models: the playback gate of `zavsat devices` on the copy,
    and the CK->Q gates of the calculator the copy builds."""
    from zavsat.devices.playback import Playback, in_sample_gate
    found = {}
    for fault in ("vt_tempco_sign_fit", "ec_l_um_as_nm"):
        copy, tmp = copies(fault), tmp_path_factory.mktemp(f"{fault}_run")
        r = faultlib.run_zavsat(copy, "devices", "--out", str(tmp / "devices"))
        assert r.returncode in (0, 1), r.stderr[-3000:]          # 1: a playback gate failed; 2 an error
        d = json.loads((tmp / "devices" / "devices.json").read_text())
        playback = in_sample_gate(cfg, [Playback(**p) for p in d["playback"]])
        found[fault] = (playback, ck_q_gates(cfg, full, copy, _build(copy, tmp), tmp))
    return found


@pytest.mark.parametrize("fault", ["vt_tempco_sign_fit", "ec_l_um_as_nm"])
def test_a_device_model_fault_fails_the_playback_gate(model_faults, fault):
    playback, _ = model_faults[fault]
    assert _caught(fault, [playback]) == [playback]


@pytest.mark.unit
def test_ec_l_in_nm_misses_the_worked_value(cfg, copies):
    # the documents' worked value: 0.69 mA at 50 nm, Vov = 0.5 V, mu = 300, vsat = 1e7 cm/s
    code = ("from zavsat.devices import physics\n"
            "p = physics.DriveParams(0.3, 300.0, 1e7, 0.0, 0.0, 1.0, 27.0)\n"
            "print('IDSAT', physics.drive_current(0.8, 1.0, 1.0, 0.05, 2.3e-6, p) / 1.0)\n")
    r = faultlib.run_python(copies("ec_l_um_as_nm"), code)
    assert r.returncode == 0, r.stderr[-2000:]
    i = float(r.stdout.split("IDSAT")[1])
    lim = cfg.limits
    g = gates.Gate("worked value: drive model IDSAT at L = 50 nm (A)", i, lim.idsat_50nm_a,
                   gates.within_abs(i, lim.idsat_50nm_a, lim.idsat_50nm_tol_a), f"(tolerance {lim.idsat_50nm_tol_a} A)")
    assert _caught("ec_l_um_as_nm", [g]) == [g]


@pytest.mark.parametrize("fault", ["vt_tempco_sign_fit", "ec_l_um_as_nm"])
def test_a_device_model_fault_is_measured_on_ck_q(model_faults, fault):
    """What the CK->Q arc's gates see of the fault, by value (UNMET.md's row prints these)."""
    _, ck_q = model_faults[fault]
    for g in ck_q:
        _line(fault, g)
    assert len(ck_q) == len(KINDS) + 1 and all(math.isfinite(g.measured) for g in ck_q)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="UNMET.md: device-model faults planted before the calculator's fit are "
                                       "absorbed by its refit; no gate of the CK->Q arc sees them")
@pytest.mark.parametrize("fault", ["vt_tempco_sign_fit", "ec_l_um_as_nm"])
def test_a_device_model_fault_fails_a_ck_q_gate(model_faults, fault):
    _, ck_q = model_faults[fault]
    assert _caught(fault, ck_q)
