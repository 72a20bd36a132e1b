"""The mission's planted faults, run by the main job's campaign (faults.campaign): each
fails by value on its arc, never by a simulator error, and the report lists them."""
import pytest

from zavsat import faults


@pytest.fixture(scope="module")
def caught(full):
    rows = full.facts["faults"]
    for r in rows:
        print(r.line())
    return rows


def _rows(caught, prefix):
    rows = [r for r in caught if r.fault.startswith(prefix)]
    assert rows, prefix
    return rows


@pytest.mark.parametrize("fault, gate", [
    ("swap_rise_fall on sg13g2_dfrbp_1", "sg13g2_dfrbp_1 CLK->Q"),
    ("time_unit_x1000 on sg13g2_dfrbp_1", "sg13g2_dfrbp_1 CLK->Q"),
    ("wrong_sense on sg13g2_dfrbp_1", "sg13g2_dfrbp_1 CLK->Q timing_sense"),
    ("wrong_sense on sg13g2_nand2_1", "sg13g2_nand2_1 A->Y timing_sense"),
    ("shared-stimulus bug", "heldout sg13g2_dfrbp_1 CLK->Q"),
    ("the slave output inverter's length doubled", "heldout sg13g2_dfrbp_1 CLK->Q"),
])
def test_fault_fails_by_value_on_its_arc(caught, fault, gate):
    (r,) = _rows(caught, fault)
    assert r.caught and r.gate.startswith(gate), r.line()       # a gate's value, not a refusal or an error


@pytest.mark.parametrize("pols", ["nMOS", "pMOS", "n+pMOS"])
def test_vt_tempco_flip_in_the_saved_calculator_moves_v_cross(cfg, caught, pols):
    (r,) = _rows(caught, f"VT tempco sign flipped ({pols}), in the saved calculator")
    assert r.caught and r.gate.startswith("inversion V_cross") and r.measured > cfg.limits.inversion_supply_v


@pytest.mark.parametrize("prefix", ["VT tempco sign flipped (nMOS), in the device fit",
                                    "VT tempco sign flipped (pMOS), in the device fit",
                                    "VT tempco sign flipped (n+pMOS), in the device fit",
                                    "Ec L with L in um treated as nm", "Ec L off by x1000"])
def test_device_model_faults_fail_the_playback_gate(cfg, caught, prefix):
    rows = _rows(caught, prefix)
    pb = [r for r in rows if r.gate.startswith("device playback")]
    assert pb and pb[0].caught and pb[0].measured > cfg.playback_ieff_in_sample_rel, pb


@pytest.mark.xfail(strict=True, reason="UNMET.md: device-model faults planted before the calculator's fit are "
                                       "absorbed by it; the CK->Q held-out gate does not see them")
@pytest.mark.parametrize("prefix", ["VT tempco sign flipped (n+pMOS), in the device fit",
                                    "Ec L with L in um treated as nm", "Ec L off by x1000"])
def test_device_model_faults_fail_the_heldout_gate(caught, prefix):
    rows = [r for r in _rows(caught, prefix) if r.gate.startswith("heldout")]
    assert rows and all(r.caught for r in rows), rows


def test_report_lists_every_fault(full, caught):
    text = full.report_text
    assert "## Planted faults" in text
    for r in caught:
        assert r.line() in text


def test_the_slave_inverter_is_the_output_stage(kit, cfg, tmp_path):
    assert faults.output_stage(kit, cfg.spine_flop, "Q") == ["XN16", "XP16"]
    text = faults.slave_inverter_length(kit, cfg.spine_flop, tmp_path, 2.0).read_text()
    assert f".subckt {cfg.spine_flop}_fault " in text
    assert sum("l=260n" in line for line in text.splitlines()) == 2


def test_the_faulty_copy_is_included_by_an_absolute_path(kit, cfg, tmp_path, monkeypatch):
    # `zavsat run --out build/zavsat` is relative; the decks that include the copy run elsewhere
    monkeypatch.chdir(tmp_path)
    (tmp_path / "rel").mkdir()
    path = faults.slave_inverter_length(kit, cfg.spine_flop, "rel", 2.0)
    assert path.is_absolute() and path.is_file()
