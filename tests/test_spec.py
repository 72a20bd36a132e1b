"""Our SDC, derates, limits and corner-RC pairs against shared/spec/zavsat.toml."""
import os
import re
import tomllib
from pathlib import Path

import pytest

pytestmark = pytest.mark.unit

ROOT = Path(__file__).resolve().parents[1]


def spec_path() -> Path:
    p = Path(os.environ.get("ZAVSAT_SHARED", ROOT.parent / "shared")) / "spec" / "zavsat.toml"
    if not p.is_file():
        raise FileNotFoundError(f"the spec {p} is missing: set ZAVSAT_SHARED to the shared folder")
    return p


@pytest.fixture(scope="module")
def spec():
    return tomllib.loads(spec_path().read_text())


SPEC_SECTIONS = ["kit", "devices", "cells", "use_corners", "shipped_corners", "process_use_corners", "devices_hv",
                 "heldout", "inversion", "rc", "sdc", "derates", "limits"]


@pytest.mark.parametrize("section", SPEC_SECTIONS)
def test_config_sections_equal_spec(cfg, spec, section):
    assert cfg.raw[section] == spec[section]


def test_every_spec_section_is_compared(spec):
    assert sorted(spec) == sorted(SPEC_SECTIONS)


def test_shipped_and_process_corners_typed(cfg, spec):
    got = {n: (c.process, c.vdd_v, c.temperature_c, c.liberty) for n, c in cfg.shipped_corners.items()}
    assert got == {n: (c["process"], c["vdd"], c["temperature"], c["liberty"])
                   for n, c in spec["shipped_corners"].items()}
    assert cfg.shipped_corner.name in cfg.shipped_corners
    got = {n: (c.rc, c.vdd_v, c.temperature_c, c.process, c.extrapolated) for n, c in cfg.process_use_corners.items()}
    assert got == {n: (c["rc"], c["vdd"], c["temperature"], c["process"], c["extrapolated"])
                   for n, c in spec["process_use_corners"].items()}
    hv, want = cfg.devices_hv, spec["devices_hv"]
    assert (hv.nmos, hv.pmos, hv.model_lib, hv.vt_vds_v) == (want["nmos"], want["pmos"], want["model_lib"],
                                                             want["vt_vds_v"])
    assert {d: [list(g) for g in gs] for d, gs in hv.spec_geometries_um.items()} == want["spec_geometries_um"]
    assert {d: list(ls) for d, ls in hv.lengths_um.items()} == want["lengths_um"]
    assert list(hv.supplies_v) == want["supplies_v"] and list(hv.temperatures_c) == want["temperatures_c"]


def test_limits_typed(cfg, spec):
    for k, v in spec["limits"].items():
        assert getattr(cfg.limits, k) == pytest.approx(float(v), rel=0, abs=0)


def test_corner_rc_pairs(cfg, spec):
    pairs = {n: (c.rc, c.vdd_v, c.temperature_c, c.process, c.extrapolated) for n, c in cfg.use_corners.items()}
    want = {n: (c["rc"], c["vdd"], c["temperature"], c["process"], c["extrapolated"])
            for n, c in spec["use_corners"].items()}
    assert pairs == want
    for n, c in cfg.use_corners.items():
        assert c.rc in spec["rc"], f"{n}: rc {c.rc} has no rules in the spec"
        assert c.extrapolated == cfg.check_operating_point(c.vdd_v, c.temperature_c)


def test_rc_rules_exist_in_the_flow_platform(spec):
    flow = Path(os.environ["FLOW_HOME"]) / "platforms" / spec["kit"]["name"]
    for name, rc in spec["rc"].items():
        assert (flow / rc["rules"]).is_file(), f"rc {name}: {rc['rules']} not in {flow}"


def _sdc_values(text: str) -> dict:
    v = {}
    m = re.search(r"create_clock\s+.*-period\s+([0-9.]+)\s+\[get_ports\s+\{?(\w+)\}?\]", text)
    v["clock_period_ns"], v["clock_port"] = float(m.group(1)), m.group(2)
    v["clock_input_transition_ns"] = float(re.search(r"set_clock_transition\s+([0-9.]+)", text).group(1))
    v["input_transition_ns"] = float(re.search(r"set_input_transition\s+([0-9.]+)", text).group(1))
    v["output_load_pf"] = float(re.search(r"set_load\s+([0-9.]+)", text).group(1))
    v["reset_case_analysis"] = int(re.search(r"set_case_analysis\s+([01])\s", text).group(1))
    return v


@pytest.mark.parametrize("sdc", ["tests/cases/path/zavsat_path.sdc", "flow/zavsat_path.sdc"])
def test_sdc_equals_spec(spec, sdc):
    assert _sdc_values((ROOT / sdc).read_text()) == spec["sdc"]


def test_generated_sdc_equals_spec(cfg, spec, tmp_path):
    from zavsat.signoff.sdc import write_sdc
    assert _sdc_values(write_sdc(cfg, tmp_path / "x.sdc", reset_port="rst_n").read_text()) == spec["sdc"]


def test_derates_used_by_sta(cfg, spec, tmp_path):
    from zavsat.signoff import sta
    lib = tmp_path / "x.lib"
    lib.write_text('library (x) {\n  time_unit : "1ns";\n}\n')
    v = sta.design_vars([lib])
    assert v["timing_derate_early"] == spec["derates"]["timing_derate_early"]
    assert v["timing_derate_late"] == spec["derates"]["timing_derate_late"]
    tcl = (ROOT / "src" / "zavsat" / "signoff" / "tcl" / "common.tcl").read_text()
    assert "set_timing_derate -early $early" in tcl and "set_timing_derate -late $late" in tcl
    # slew_derate_from_library "shipped": our Liberty files copy it from the shipped header
    assert spec["derates"]["slew_derate_from_library"] == "shipped"
