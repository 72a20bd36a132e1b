"""Saved models are read as the simulation cache reads its entries: a calculator file and
devices.json carry a checksum of their content and the provenance they were built from,
and a file edited, cut short or without its checksum is an error naming it (through the
command line: one line, exit code 2, no tables). The models are written by the project's
own save functions from stand-in device fits and coefficients; no simulator runs."""
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from zavsat.calculator import scaling as calculator
from zavsat import cli, devices, saved, library
from zavsat.devices import physics, tempco
from zavsat.devices.currents import CellCurrents, IeffTable
from zavsat.devices.model import DeviceModel
from zavsat.devices.spec import SpecRow
from zavsat.devices.surface import TransistorSize
from zavsat.tables import ArcTable, Point

pytestmark = pytest.mark.unit

COX_F_PER_CM2 = physics.cox_f_per_cm2(2.65)
SWEEP_TEMPS_C = (-40.0, 27.0, 125.0)
SUPPLIES_V = np.linspace(0.6, 1.8, 13)
SLEWS_NS, LOADS_PF = (0.0186, 0.0966), (0.001, 0.01)
ANCHORS = tuple(Point(v, t) for v in (0.8, 1.2, 1.6) for t in (-40.0, 55.0, 150.0))
SIZES = {"n": TransistorSize("sg13_lv_nmos", 1.0, 0.13, 1, 0.2, 0.2, 1.6, 1.6),
         "p": TransistorSize("sg13_lv_pmos", 2.0, 0.13, 1, 0.4, 0.4, 2.6, 2.6)}
NETLIST_SHA256 = "0" * 64


def _temperature_model(vt_v: float, mu_cm2: float) -> physics.DriveTemperatureModel:
    return physics.DriveTemperatureModel(
        {"vt_v": vt_v, "dvt_dt_v_per_k": -0.7e-3, "mu_cm2": mu_cm2, "mu_exp": 1.3, "vsat_cm_s": 1.1e7,
         "dvsat_dt_cm_s_per_k": -1.5e4, "theta_per_v": 0.25, "dtheta_dt_per_v_k": 0.0, "eta": 0.05,
         "deta_dt_per_k": 1e-4}, 1.35, 1e-3)


def _device_model(device: str, pol: str, vt_v: float, mu_cm2: float) -> DeviceModel:
    fits = {(w, 0.13): physics.JointFit(_temperature_model(vt_v + 0.01 * (w < 1), mu_cm2), {"vt_v": 1e-4},
                                        0.004, 0.011) for w in (0.5, 10.0)}
    return DeviceModel(device, pol, COX_F_PER_CM2, (0.5, 10.0), (0.13,), fits, SWEEP_TEMPS_C, 10.0, 0.13)


def _models() -> dict[str, DeviceModel]:
    return {"n": _device_model("sg13_lv_nmos", "n", 0.48, 280.0), "p": _device_model("sg13_lv_pmos", "p", 0.42, 90.0)}


def _currents() -> CellCurrents:
    """The output stage's Ieff tables: the stand-in model's own Ieff, 2 % off it at the
    middle sweep temperature (so that the residual spline is not zero)."""
    models = _models()
    tables = {}
    for pol, size in SIZES.items():
        m = models[pol]
        tables[size] = IeffTable(size, SUPPLIES_V.copy(), {
            t: m.ieff(SUPPLIES_V, t, size.w_um, size.l_um) * size.w_um * (1.02 if t == 27.0 else 1.0)
            for t in SWEEP_TEMPS_C})
    return CellCurrents(tables, models)


def stand_in_calculator(cell: str = "sg13g2_dfrbp_1", related: str = "CLK", netlist_sha256: str = NETLIST_SHA256
                        ) -> calculator.ArcCalculator:
    """A calculator of a 2 x 2 table from stand-in constants (no fit, no simulator)."""
    n, m = len(SLEWS_NS), len(LOADS_PF)
    template = ArcTable(cell, related, "Q", "rising_edge", "non_unate", SLEWS_NS, LOADS_PF,
                        *(np.zeros((n, m)) for _ in range(4)))
    base = np.array([-4.0, 0.4, 0.6, 0.3, 0.5, 0.02, 0.0])
    coef = {}
    for k, kind in enumerate(ArcTable.KINDS):
        c = np.tile(base, (n, m, 1))
        c[..., 0] += 0.1 * k + 0.3 * np.arange(n)[:, None] + 0.2 * np.arange(m)[None, :]
        if kind in calculator.RAMP_KINDS:
            c[..., calculator.BASE_TERMS] = 0.15
        coef[kind] = c
    return calculator.ArcCalculator(template, _currents(), calculator.Drive(SIZES["n"], SIZES["p"]), coef, ANCHORS,
                                    0.0123, 55.0, netlist_sha256,
                                    {(i, j): ANCHORS for i in range(n) for j in range(m)})


def _edit(path: Path, change) -> None:
    """Read the file's JSON, change it in place (keeping the checksum as it was), write it back."""
    d = json.loads(path.read_text())
    change(d)
    path.write_text(json.dumps(d))


# ================================================================== the calculator file

def test_a_saved_calculator_reads_back_equal(tmp_path):
    calc = stand_in_calculator()
    back = calculator.load(calculator.save(tmp_path / "calculator_x.json", calc))
    t, u = calc.template, back.template
    assert (u.cell, u.related_pin, u.pin, u.timing_type, u.timing_sense, u.slews_ns, u.loads_pf, u.when,
            u.sdf_cond) == (t.cell, t.related_pin, t.pin, t.timing_type, t.timing_sense, t.slews_ns, t.loads_pf,
                            t.when, t.sdf_cond)
    assert set(back.coef) == set(calc.coef)
    for kind in calc.coef:
        assert np.array_equal(back.coef[kind], calc.coef[kind])
    assert back.drive == calc.drive
    assert back.currents.models == calc.currents.models
    for size, tab in calc.currents.tables.items():
        got = back.currents.tables[size]
        assert np.array_equal(got.vdd_v, tab.vdd_v) and set(got.ieff_a) == set(tab.ieff_a)
        assert all(np.array_equal(got.ieff_a[k], v) for k, v in tab.ieff_a.items())
    assert (back.anchors, back.anchor_residual_rel, back.t_mid_c, back.netlist_sha256, back.entry_anchors) == \
        (calc.anchors, calc.anchor_residual_rel, calc.t_mid_c, calc.netlist_sha256, calc.entry_anchors)
    for vdd_v, temperature_c in ((1.2, 25.0), (0.9, 150.0)):
        want, got = calc.predict(vdd_v, temperature_c), back.predict(vdd_v, temperature_c)
        for kind in ArcTable.KINDS:
            assert np.all(np.isfinite(want.table(kind)))
            assert np.array_equal(got.table(kind), want.table(kind))


def test_a_saved_calculator_carries_its_checksum_and_provenance(tmp_path, cfg, kit):
    cell = cfg.lead_flop
    path = calculator.save(tmp_path / "c.json", stand_in_calculator(cell, netlist_sha256=kit.netlist_digest(cell)),
                           kit=kit, cfg=cfg)
    d = json.loads(path.read_text())
    assert d[saved.CHECKSUM] == saved.content_sha256(d) and len(d[saved.CHECKSUM]) == 64
    prov = d[saved.PROVENANCE]
    assert prov["kit"] == kit.name and prov["config_sha256"] == saved.config_sha256(cfg)
    assert prov["netlists"][cell] == {"file": str(kit.netlist_of(cell)), "sha256": kit.netlist_digest(cell)}
    assert prov["netlist_sha256"] == kit.netlist_digest(cell) and prov["cell"] == cell and prov["arc"] == "CLK->Q"
    assert prov["commit"] and prov["zavsat_version"]
    # another configuration is another hash
    assert saved.config_sha256(SimpleNamespace(raw={**cfg.raw, "extra": 1})) != saved.config_sha256(cfg)


def test_the_checksum_is_of_the_content_not_of_its_layout(tmp_path):
    """Re-indented, its keys in another order: the same content, read as before."""
    calc = stand_in_calculator()
    path = calculator.save(tmp_path / "c.json", calc)
    d = json.loads(path.read_text())
    path.write_text(json.dumps(dict(reversed(list(d.items()))), indent=3, sort_keys=False))
    assert np.array_equal(calculator.load(path).coef["cell_rise"], calc.coef["cell_rise"])


def _first_index_x1p5(d):
    d["template"]["slews_ns"][0] *= 1.5


def _one_coefficient_next_float(d):
    # the smallest change a float can take: one unit in the last place
    d["coef"]["cell_fall"][1][0][2] = float(np.nextafter(d["coef"]["cell_fall"][1][0][2], np.inf))


def _device_model_vt(d):
    d["models"]["n"]["fits"][0]["coef"]["vt_v"] += 0.01


def _ieff_table(d):
    row = d["drive"]["p"]["ieff_a"]["27"]
    row[3] *= 0.98


def _anchor(d):
    d["anchors"][0][1] = -39.0


def _provenance(d):
    d[saved.PROVENANCE]["commit"] = "0123456789ab"


def _netlist(d):
    d["netlist_sha256"] = "f" * 64


def _checksum_itself(d):
    d[saved.CHECKSUM] = d[saved.CHECKSUM][:-1] + ("0" if d[saved.CHECKSUM][-1] != "0" else "1")


def _a_key_added(d):
    d["when"] = "!RESET_B"


@pytest.mark.parametrize("change", [_first_index_x1p5, _one_coefficient_next_float, _device_model_vt, _ieff_table,
                                    _anchor, _provenance, _netlist, _checksum_itself, _a_key_added])
def test_an_edited_calculator_is_refused_naming_the_file(tmp_path, change):
    path = calculator.save(tmp_path / "calculator_x.json", stand_in_calculator())
    _edit(path, change)
    with pytest.raises(calculator.CalculatorError, match="does not match its checksum") as err:
        calculator.load(path)
    assert str(path) in str(err.value) and len(str(err.value).splitlines()) == 1


def test_a_calculator_without_its_checksum_is_refused(tmp_path):
    path = calculator.save(tmp_path / "calculator_x.json", stand_in_calculator())
    _edit(path, lambda d: d.pop(saved.CHECKSUM))
    with pytest.raises(calculator.CalculatorError, match="has no checksum") as err:
        calculator.load(path)
    assert str(path) in str(err.value)


def test_a_calculator_file_of_the_old_form_is_refused(tmp_path):
    """What save wrote before (the content alone, no checksum, no provenance)."""
    path = calculator.save(tmp_path / "calculator_x.json", stand_in_calculator())
    _edit(path, lambda d: [d.pop(k) for k in (saved.CHECKSUM, saved.PROVENANCE, saved.FORMAT)])
    with pytest.raises(calculator.CalculatorError, match="has no checksum"):
        calculator.load(path)


@pytest.mark.parametrize("cut", ["half", "last byte", "empty", "not text", "a list"])
def test_a_cut_or_garbled_calculator_is_refused(tmp_path, cut):
    path = calculator.save(tmp_path / "calculator_x.json", stand_in_calculator())
    data = path.read_bytes()
    path.write_bytes({"half": data[:len(data) // 2], "last byte": data[:-1], "empty": b"",
                      "not text": b"\xff\xfe\x00garbage", "a list": b"[1, 2]"}[cut])
    with pytest.raises(calculator.CalculatorError, match="damaged") as err:
        calculator.load(path)
    assert str(path) in str(err.value)


def test_a_missing_calculator_file_names_it(tmp_path):
    with pytest.raises(calculator.CalculatorError, match="cannot be read") as err:
        calculator.load(tmp_path / "nowhere.json")
    assert str(tmp_path / "nowhere.json") in str(err.value)


def test_a_devices_file_is_not_read_as_a_calculator(tmp_path):
    path = devices.save(tmp_path / "devices.json", _device_set())
    with pytest.raises(calculator.CalculatorError, match="not 'zavsat calculator"):
        calculator.load(path)


def test_a_resealed_file_without_a_whole_calculator_is_refused(tmp_path):
    """A checksum that matches does not stand for a complete calculator: its constants
    of the wrong shape are still an error naming the file."""
    path = calculator.save(tmp_path / "calculator_x.json", stand_in_calculator())
    d = json.loads(path.read_text())
    d["coef"]["cell_rise"] = d["coef"]["cell_rise"][:1]
    d[saved.CHECKSUM] = saved.content_sha256(d)
    path.write_text(json.dumps(d))
    with pytest.raises(calculator.CalculatorError, match="constants are not 2 x 2") as err:
        calculator.load(path)
    assert str(path) in str(err.value)


# ================================================================== through the command line

def _model_dir(tmp_path: Path, cfg, kit) -> tuple[Path, Path, Path]:
    """A model folder holding the lead flop's first calculator and one other of its arcs,
    built from the kit's netlist as predict asks for it: a complete set, so that predict
    rebuilds nothing."""
    cell = cfg.lead_flop
    folder = tmp_path / "models"
    first = calculator.save(folder / library.calculator_file(cell),
                            stand_in_calculator(cell, "CLK", kit.netlist_digest(cell)), kit=kit, cfg=cfg)
    other = calculator.save(folder / library.calculator_file(cell, "Q", "RESET_B"),
                            stand_in_calculator(cell, "RESET_B", kit.netlist_digest(cell)), kit=kit, cfg=cfg)
    return folder, first, other


def _predict(cfg, folder: Path) -> int:
    return cli.main(["--quiet", "predict", "--cell", cfg.lead_flop, "--vdd", "1.2", "--temp", "25",
                     "--model-dir", str(folder)])


def test_predict_reads_an_intact_saved_calculator(tmp_path, cfg, kit, capsys):
    folder, _, _ = _model_dir(tmp_path, cfg, kit)
    assert _predict(cfg, folder) == 0
    out = capsys.readouterr()
    assert "CLK -> Q" in out.out and "RESET_B -> Q" in out.out and out.err == ""


@pytest.mark.parametrize("which", ["first", "other"])
def test_predict_on_an_edited_calculator_is_one_line_naming_it(tmp_path, cfg, kit, capsys, which):
    """One of the two files edited (its first index value times 1.5), the other intact:
    exit code 2, one line on stderr naming the edited file alone, no table printed."""
    folder, first, other = _model_dir(tmp_path, cfg, kit)
    edited, intact = (first, other) if which == "first" else (other, first)
    _edit(edited, _first_index_x1p5)
    assert _predict(cfg, folder) == 2
    out = capsys.readouterr()
    err = out.err.strip()
    assert len(err.splitlines()) == 1 and "Traceback" not in err, err
    assert str(edited) in err and str(intact) not in err and "does not match its checksum" in err
    assert out.out == ""
    calculator.load(intact)                 # the other file alone still reads


@pytest.mark.parametrize("damage", ["no checksum", "truncated"])
def test_predict_on_a_damaged_calculator_is_one_line_naming_it(tmp_path, cfg, kit, capsys, damage):
    folder, first, _ = _model_dir(tmp_path, cfg, kit)
    if damage == "no checksum":
        _edit(first, lambda d: d.pop(saved.CHECKSUM))
    else:
        first.write_bytes(first.read_bytes()[:-40])
    assert _predict(cfg, folder) == 2
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and str(first) in err, err


@pytest.mark.parametrize("command", ["liberty", "inversion"])
def test_liberty_and_inversion_refuse_an_edited_calculator(tmp_path, cfg, kit, capsys, command):
    """The same saved calculators, through the other commands that read them: refused
    before anything is run or written."""
    folder, first, _ = _model_dir(tmp_path, cfg, kit)
    _edit(first, _first_index_x1p5)
    out = tmp_path / "out"
    args = {"liberty": ["liberty", "--vdd", "1.2", "--temp", "25", "--cell", cfg.lead_flop,
                        "--out", str(out / "x.lib")],
            "inversion": ["inversion", "--cell", cfg.lead_flop, "--out", str(out)]}[command]
    assert cli.main(["--quiet", *args, "--model-dir", str(folder)]) == 2
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and str(first) in err and "does not match its checksum" in err, err
    assert not (out / "x.lib").exists() and not list(out.glob("inversion_*"))


def test_a_saved_model_error_is_a_user_error_of_the_command_line():
    assert saved.SavedModelError in cli._user_errors()
    assert calculator.CalculatorError in cli._user_errors()


# ================================================================== devices.json

def _device_set() -> devices.DeviceSet:
    coef = tempco.TempCoefficient("sg13_lv_nmos", "n", 10.0, 0.13, "vt_v", "V", "linear", 27.0, 0.48, -7e-4,
                                  -1.4e-3, SWEEP_TEMPS_C, 1e-4, 2e-4, 4e-4,
                                  {150.0: {"predicted": 0.39, "measured": 0.391, "error_rel": -0.0026}})
    row = SpecRow("vth_n", "V", 0.48, 0.4, 0.47, 0.55, "27 C", (10.0, 0.13))
    models = _models()
    return devices.DeviceSet([], [coef], models, {k: _device_model(m.device, k, 0.5, 250.0) for k, m in models.items()},
                             [row], [])


def test_saved_device_models_read_back_equal(tmp_path, cfg, kit):
    ds = _device_set()
    path = devices.save(tmp_path / "devices.json", ds, kit=kit, cfg=cfg)
    assert devices.load_models(path) == ds.models
    d = json.loads(path.read_text())
    assert d[saved.PROVENANCE]["kit"] == kit.name and d[saved.PROVENANCE]["config_sha256"] == saved.config_sha256(cfg)
    assert d["validation_models"]["n"]["fits"][0]["coef"]["vt_v"] == pytest.approx(0.51)


def _models_vt(d):
    d["models"]["n"]["fits"][0]["coef"]["vt_v"] *= 1.5


def _models_next_float(d):
    d["models"]["p"]["fits"][1]["coef"]["mu_exp"] = float(np.nextafter(d["models"]["p"]["fits"][1]["coef"]["mu_exp"],
                                                                       -np.inf))


def _spec_row(d):
    # a number load_models does not read: the checksum holds the whole file
    d["kit_spec"][0]["measured"] = 0.49


@pytest.mark.parametrize("change", [_models_vt, _models_next_float, _spec_row, _provenance, _checksum_itself])
def test_an_edited_devices_file_is_refused_naming_it(tmp_path, change):
    path = devices.save(tmp_path / "devices.json", _device_set())
    _edit(path, change)
    with pytest.raises(saved.SavedModelError, match="does not match its checksum") as err:
        devices.load_models(path)
    assert str(path) in str(err.value) and len(str(err.value).splitlines()) == 1


def test_a_devices_file_without_its_checksum_is_refused(tmp_path):
    path = devices.save(tmp_path / "devices.json", _device_set())
    _edit(path, lambda d: d.pop(saved.CHECKSUM))
    with pytest.raises(saved.SavedModelError, match="has no checksum") as err:
        devices.load_models(path)
    assert str(path) in str(err.value)


@pytest.mark.parametrize("cut", ["half", "empty"])
def test_a_cut_devices_file_is_refused(tmp_path, cut):
    path = devices.save(tmp_path / "devices.json", _device_set())
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2] if cut == "half" else b"")
    with pytest.raises(saved.SavedModelError, match="damaged") as err:
        devices.load_models(path)
    assert str(path) in str(err.value)


def test_a_calculator_is_not_read_as_devices(tmp_path):
    path = calculator.save(tmp_path / "calculator_x.json", stand_in_calculator())
    with pytest.raises(saved.SavedModelError, match="not 'zavsat devices"):
        devices.load_models(path)

