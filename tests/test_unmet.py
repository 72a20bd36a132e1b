"""UNMET.md, the one list of what is not met or not built. Each row that is not built has a
strict xfail here that checks the product for it: built, the test passes, strict xfail
turns that into a failure, and the row and the mark go together. The arcs the main job
leaves out of its Liberty file (their model missed an accuracy gate) are exactly those the
list names; an accuracy gate itself never stands on it."""
import re
from pathlib import Path

import pytest

UNMET = Path(__file__).resolve().parents[1] / "UNMET.md"


def _section(title: str) -> str:
    text = UNMET.read_text()
    m = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    assert m, f"UNMET.md has no section '## {title}'"
    return m.group(1)


def _first_cells(section: str) -> list[str]:
    rows = [line for line in section.splitlines() if line.startswith("| ") and not line.startswith("| ---")]
    return [r.split("|")[1].strip() for r in rows[1:]]          # below the header row


def test_left_out_arcs_are_the_ones_the_list_names(full):
    named = {c.strip("`") for c in _first_cells(_section("Left out of the written Liberty files"))}
    left = {lo.arc for lo in full.facts["left_out"]}
    for lo in full.facts["left_out"]:
        print(lo.line())
    assert left == named


@pytest.mark.unit
def test_no_accuracy_gate_stands_on_the_list():
    text = UNMET.read_text().lower()
    for word in ("[unmet]", "unmet.gates", "outside the verdict", "outside its verdict"):
        assert word not in text, word


@pytest.mark.unit
def test_every_strict_xfail_names_what_it_raises():
    """A strict xfail passes only on its figure's assertion: each names raises=, so a crash, a
    configuration error or a missing file fails the suite instead of satisfying the mark."""
    found = 0
    for f in sorted(UNMET.parent.joinpath("tests").glob("test_*.py")):
        text = f.read_text()
        for m in re.finditer(r"pytest\.mark\.xfail\(", text):
            call = text[m.end():text.index(")\n", m.end())]
            found += 1
            assert "strict=True" in call and "raises=" in call, (f.name, call)
    assert found >= 10


@pytest.mark.unit
def test_every_row_names_the_command_that_prints_it():
    for title in ("Not built", "Faults no gate of their arc catches", "Figures not met",
                  "Left out of the written Liberty files"):
        rows = [line for line in _section(title).splitlines() if line.startswith("| ") and "---" not in line][1:]
        assert rows, title
        for r in rows:
            assert "`zavsat " in r or "`pytest " in r or "`bash " in r, r


# ------------------------------------------------------------------ not built: each row's check

@pytest.mark.xfail(strict=True, raises=AssertionError, reason="UNMET.md: one Liberty file per use corner in one run")
def test_every_use_corner_is_written_in_one_run(cfg, full):
    written = {p.name for p in full.library.out_dir.glob("zavsat_*.lib")}
    assert written == {f"zavsat_{name}.lib" for name in cfg.use_corners}


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="UNMET.md: the shipped corners other than typical 1.2 V / 25 C")
def test_every_shipped_corner_is_compared(cfg, full):
    assert cfg.shipped_compared == tuple(cfg.shipped_corners)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="UNMET.md: netlists extracted from the cells' layout")
def test_extracted_netlists_are_compared_with_the_shipped_tables(full):
    assert "shipped_extracted" in full.facts


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="UNMET.md: setup and hold of the flops and latches, scaled")
def test_flops_and_latches_carry_setup_and_hold(cfg, full):
    from zavsat.liberty.reader import read_liberty
    lib = read_liberty(full.library.liberty)
    for cell in cfg.flops + cfg.latches:
        d = lib.one("cell", cell).one("pin", "D")
        assert {t.attrs.get("timing_type") for t in d.find("timing")} >= {"setup_rising", "hold_rising"} or \
            {t.attrs.get("timing_type") for t in d.find("timing")} >= {"setup_falling", "hold_falling"}, cell


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="UNMET.md: the 3.3 V devices")
def test_the_hv_devices_are_extracted(cfg, full):
    devs = {p.device for p in full.library.devices.points}
    assert {cfg.devices_hv.nmos, cfg.devices_hv.pmos} <= devs


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="UNMET.md: the inversion's threshold and mobility terms against an independent simulation")
def test_the_inversion_terms_are_checked_by_an_independent_decomposition(full):
    assert any(g.name.startswith("inversion terms") for g in full.gates)


@pytest.mark.unit
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="UNMET.md: tables on the shipped 7x7 index")
def test_the_tables_are_seven_by_seven(cfg):
    assert (len(cfg.input_slew_ns), len(cfg.load_pf)) == (7, 7)


@pytest.mark.unit
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="UNMET.md: the calculator at a second process corner")
@pytest.mark.parametrize("name", ["sensor_ss_0p90V_m40C", "automotive_ff_1p32V_125C"])
def test_a_process_use_corner_is_built(cfg, name):
    """The corner is refused today with the configuration's own words ("does not build"): that
    refusal is the figure; any other error fails the suite."""
    from zavsat.config import ConfigError
    try:
        c = cfg.corner(name)
    except ConfigError as exc:
        if "which this release does not build" not in str(exc):
            raise
        c = None
    assert c is not None and c.process == cfg.process_use_corners[name].process


# ------------------------------------------------------------------ the device model: not offered

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="UNMET.md: the device model between its fitted lengths (not offered)")
def test_the_device_model_between_its_fitted_lengths_meets_the_unseen_limit(cfg, run):
    """The held-out length 0.26 um (alone, and with the held-out width and temperature): the
    interpolation in 1/L the model would need, played back against the transistor."""
    from zavsat.devices.playback import unoffered_points
    _playback_within(cfg, "not offered", unoffered_points(run.devices.playback), "worst_ieff_rel")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="UNMET.md: IDSAT from the device model (not offered)")
def test_the_device_model_states_idsat_on_points_the_fit_never_saw(cfg, run):
    from zavsat.devices.playback import unseen_points
    _playback_within(cfg, "unseen", unseen_points(run.devices.playback), "worst_idsat_rel")


def _playback_within(cfg, what: str, pts: list, figure: str) -> None:
    """Print each playback point's Ieff and IDSAT, then assert the figure within the limit."""
    for p in pts:
        print(f"{what}: {p.device} {p.w_um:g} x {p.l_um:g} um {p.temperature_c:g} C [{p.held_out}]: "
              f"Ieff {100 * p.worst_ieff_rel:.1f} %, IDSAT {100 * p.worst_idsat_rel:.1f} %")
    assert pts
    assert max(getattr(p, figure) for p in pts) <= cfg.limits.heldout_worst_rel


# ------------------------------------------------------------------ figures not met

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="UNMET.md: the directly characterised cells' plain-netlist bound at the shipped corner")
def test_the_directly_characterised_cells_meet_the_plain_netlist_bound(cfg, full):
    found = [x for x in full.facts["shipped"] if x.cell in cfg.direct_cells]
    for x in found:
        print(x.upper_gate.line())
    assert {x.cell for x in found} == set(cfg.direct_cells)
    assert all(x.upper_gate for x in found)
