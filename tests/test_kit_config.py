"""Bad input gets a clear error naming what was wrong."""
import pytest

from zavsat.cells import cell_info, parse_function, sensitizing, timing_sense
from zavsat.config import ConfigError
from zavsat.kit import KitError, resolve_kit

pytestmark = pytest.mark.unit


def test_nokit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        resolve_kit("nokit")


def test_kit_root_missing(tmp_path):
    with pytest.raises(KitError, match="incomplete"):
        resolve_kit("ihp-sg13g2", pdk_root=tmp_path)


def test_unknown_cell():
    kit = resolve_kit()
    with pytest.raises(KitError, match="unknown cell 'sg13g2_nocell'"):
        kit.cell_subckt("sg13g2_nocell")
    with pytest.raises(KitError, match="unknown cell"):
        cell_info("sg13g2_nocell")


def test_unknown_corner(cfg):
    with pytest.raises(ConfigError, match="unknown use corner 'nocorner'"):
        cfg.corner("nocorner")


@pytest.mark.parametrize("name", ["sensor_ss_0p90V_m40C", "automotive_ff_1p32V_125C"])
def test_a_process_use_corner_is_refused_by_name(cfg, name):
    with pytest.raises(ConfigError, match=f"{name} needs the calculator at process mos_"):
        cfg.corner(name)


@pytest.mark.parametrize("vdd", [0.59, 1.66])
def test_supply_out_of_range(cfg, vdd):
    with pytest.raises(ConfigError, match="supply"):
        cfg.check_operating_point(vdd, 25.0)


@pytest.mark.parametrize("t", [-56.0, 176.0])
def test_temperature_out_of_range(cfg, t):
    with pytest.raises(ConfigError, match="temperature"):
        cfg.check_operating_point(1.2, t)


def test_extrapolation_flag(cfg):
    assert cfg.check_operating_point(1.08, 150.0) is True
    assert cfg.check_operating_point(1.08, 125.0) is False
    assert cfg.check_operating_point(0.9, -40.0) is False
    assert cfg.check_operating_point(0.9, -40.5) is True


def test_functions_and_senses():
    f = parse_function("!(A&B)")
    assert [f({"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [1, 1, 1, 0]
    assert parse_function("A B + C'")({"A": 1, "B": 1, "C": 1}) == 1
    assert timing_sense("!(A&B)", ("A", "B"), "A") == "negative_unate"
    assert timing_sense("A", ("A",), "A") == "positive_unate"
    assert timing_sense("A^B", ("A", "B"), "A") == "non_unate"
    assert sensitizing("!(A&B)", ("A", "B"), "B") == {"A": 1}
    with pytest.raises(ValueError):
        parse_function("A & (B")


def test_grid_from_shipped_index(cfg):
    from zavsat.liberty.reader import arc_group, read_liberty, table_values
    lib = read_liberty(resolve_kit().liberty(cfg.shipped_liberty))
    i1, i2, _ = table_values(arc_group(lib, cfg.lead_flop, "Q", "CLK").one("cell_rise"))
    assert set(cfg.input_slew_ns) <= set(i1.tolist())
    assert set(cfg.load_pf) <= set(i2.tolist())


def _with_wider(tmp_path, rel, reason="measured: the clock's ramp", kinds='["fall_transition"]'):
    from importlib import resources
    text = resources.files("zavsat").joinpath("data/zavsat.toml").read_text()
    text = text[:text.index("[wider_bounds]")] + (
        f'[wider_bounds]\n[[wider_bounds.class]]\ncell = "sg13g2_slgcp_1"\nrelated_pin = "CLK"\npin = "GCLK"\n'
        f'kinds = {kinds}\nheldout_worst_rel = {rel}\nreason = "{reason}"\n')
    path = tmp_path / "wider.toml"
    path.write_text(text)
    return path


def test_a_wider_bound_is_one_figure_for_its_class(cfg, tmp_path):
    from zavsat.config import load_config
    w = load_config(_with_wider(tmp_path, 0.10))
    assert w.heldout_rel("sg13g2_slgcp_1", "CLK", "GCLK", "fall_transition") == 0.10
    assert w.heldout_rel("sg13g2_slgcp_1", "CLK", "GCLK", "rise_transition") == cfg.limits.heldout_worst_rel
    assert w.heldout_rel("sg13g2_dlhq_1", "D", "Q", "fall_transition") == cfg.limits.heldout_worst_rel


@pytest.mark.parametrize("rel, reason, kinds, says", [
    (0.1001, "measured", '["fall_transition"]', "more than twice"),      # just past twice the specification's 0.05
    (0.0499, "measured", '["fall_transition"]', "tighter"),
    (0.08, " ", '["fall_transition"]', "measured reason"),
    (0.08, "measured", '["fall_slew"]', "table kinds"),
])
def test_a_wider_bound_past_its_limits_is_refused(tmp_path, rel, reason, kinds, says):
    from zavsat.config import load_config
    with pytest.raises(ConfigError, match=says):
        load_config(_with_wider(tmp_path, rel, reason, kinds))


@pytest.mark.parametrize("key, value, says", [
    ("ci_arcs", '["sg13g2_dlhq_1 GATE->Q"]', "must start with the lead flop"),
    ("ci_arcs", '["sg13g2_dfrbp_1 CLK->Q", "sg13g2_nand2_1 A->Y"]', "cell with a calculator"),
])
def test_a_ci_sample_past_its_rules_is_refused(tmp_path, key, value, says):
    with pytest.raises(ConfigError, match=says):
        _load_with(tmp_path, "[heldout_sweep]", key, value)


def _load_with(tmp_path, section, key, value):
    from importlib import resources

    from zavsat.config import load_config
    text = resources.files("zavsat").joinpath("data/zavsat.toml").read_text()
    head, tail = text.split(section, 1)
    tail = "\n".join(f"{key} = {value}" if line.startswith(f"{key} =") else line for line in tail.split("\n"))
    path = tmp_path / "sample.toml"
    path.write_text(head + section + tail)
    return load_config(path)


@pytest.mark.parametrize("value, says", [
    ('["sg13g2_dfrbp_1 CLK->Q", "sg13g2_dlhq_1 GATE->Q"]', "no arc of a clock gate"),
    ('["sg13g2_dlhq_1 GATE->Q", "sg13g2_slgcp_1 CLK->GCLK"]', "no arc of a flop"),
    ('["sg13g2_dfrbp_1 CLK->Q", "sg13g2_slgcp_1 CLK->GCLK"]', "no arc of a latch"),
    ('["sg13g2_dfrbp_1 CLK->Q", "sg13g2_dlhq_1 GATE->Q", "sg13g2_slgcp_1 CLK->GCLK", "sg13g2_nand2_1 A->Y"]',
     "a cell with a calculator"),
])
def test_a_ci_locus_sample_without_each_kind_of_cell_is_refused(tmp_path, value, says):
    with pytest.raises(ConfigError, match=says):
        _load_with(tmp_path, "[inversion_sweep]", "ci_locus_arcs", value)


@pytest.mark.parametrize("value", ['[["sg13g2_dfrbp_2 CLK->Q_N", 5.0]]', '[["sg13g2_nand2_1 A->Y", 0.0]]',
                                   '[["sg13g2_dfrbp_2", 0.0]]'])
def test_a_ci_locus_miss_off_the_grid_or_of_no_calculator_is_refused(tmp_path, value):
    with pytest.raises(ConfigError, match="ci_locus_misses"):
        _load_with(tmp_path, "[inversion_sweep]", "ci_locus_misses", value)


def test_the_ci_locus_sample_joins_the_misses(cfg):
    locus = cfg.inversion_ci_locus
    for arc in cfg.inversion_ci_locus_arcs:
        assert set(cfg.inversion_ci_local_c) <= set(locus[arc])
    for arc, t in cfg.inversion_ci_locus_misses:
        assert t in locus[arc]


def test_the_ci_locus_sample_as_configured_loads(tmp_path, cfg):
    assert _load_with(tmp_path, "[inversion_sweep]", "ci_local_c", "[25.0]").inversion_ci_locus_arcs == \
        cfg.inversion_ci_locus_arcs


@pytest.mark.parametrize("key, value, says", [
    ("middle_range_v", "[0.75, 1.50]", "strictly between"),          # the lower end on the outer supply
    ("middle_range_v", "[0.85, 1.58]", "strictly between"),          # the upper end on the outer supply
    ("middle_range_v", "[0.85, 1.10]", "hold the default middle"),
    ("middle_step_v", "0.0", "middle_step_v must be positive"),
    ("middle_clearance_v", "-0.001", "middle_clearance_v not negative"),
    ("middle_clearance_v", "0.0601", "within anchors.middle_clearance_v"),   # 1.14 V lies 60 mV from 1.08 and 1.20
])
def test_an_anchor_placement_past_its_rules_is_refused(tmp_path, key, value, says):
    with pytest.raises(ConfigError, match=says):
        _load_with(tmp_path, "[anchors]", key, value)


def test_an_anchor_placement_at_its_limits_is_accepted(tmp_path):
    assert _load_with(tmp_path, "[anchors]", "middle_clearance_v", "0.06").anchor_placement.middle_clearance_v == 0.06
    assert _load_with(tmp_path, "[anchors]", "middle_range_v", "[0.76, 1.57]").anchor_placement.middle_range_v == \
        (0.76, 1.57)


def test_anchor_corners_that_are_not_a_full_grid_are_refused(tmp_path):
    from importlib import resources

    from zavsat.config import load_config
    text = resources.files("zavsat").joinpath("data/zavsat.toml").read_text()
    head, tail = text.split("\ncorners = [[0.75, -40.0]", 1)
    tail = tail.split("\n", 2)[2]                   # the two lines of the list
    path = tmp_path / "grid.toml"
    path.write_text(head + "\ncorners = [[0.75, -40.0], [1.14, -40.0], [1.58, -40.0], [0.75, 55.0], [1.14, 55.0], "
                    "[1.58, 55.0], [0.75, 150.0], [1.58, 150.0]]\n" + tail)
    with pytest.raises(ConfigError, match="three supplies by three temperatures"):
        load_config(path)


INVERSION_TERM_LIMITS = ["inversion_threshold_term_log_ratio", "inversion_mobility_term_log_ratio",
                         "inversion_remainder_abs_pct_per_k"]


def _limits_with(tmp_path, key, value):
    """The embedded configuration with [limits] key set to value, or without the key (value None)."""
    from importlib import resources
    text = resources.files("zavsat").joinpath("data/zavsat.toml").read_text()
    head, tail = text.split("\n[limits]\n", 1)
    lines = tail.split("\n")
    at = [n for n, line in enumerate(lines) if line.startswith(f"{key} =")]
    assert len(at) == 1, key
    if value is None:
        del lines[at[0]]
    else:
        lines[at[0]] = f"{key} = {value}"
    path = tmp_path / "limits.toml"
    path.write_text(head + "\n[limits]\n" + "\n".join(lines))
    return path


@pytest.mark.parametrize("key", INVERSION_TERM_LIMITS)
@pytest.mark.parametrize("value, says", [
    (None, "[limits] lacks the key {key}"),
    ('"0.35"', "[limits] {key} = '0.35' is not a number"),
    ('"five"', "[limits] {key} = 'five' is not a number"),
    ("true", "[limits] {key} = True is not a number"),
    ("[0.35]", "[limits] {key} = [0.35] is not a number"),
    ("0.0", "[limits] {key} = 0.0 must be positive"),
    ("-1e-12", "[limits] {key} = -1e-12 must be positive"),       # just below zero
    ("-0.35", "[limits] {key} = -0.35 must be positive"),
    ("nan", "[limits] {key} = nan must be positive and finite"),
    ("inf", "[limits] {key} = inf must be positive and finite"),
])
def test_an_inversion_term_limit_missing_or_not_a_positive_number_is_one_line(tmp_path, capsys, key, value, says):
    from zavsat import cli
    from zavsat.config import load_config
    path = _limits_with(tmp_path, key, value)
    with pytest.raises(ConfigError) as exc:
        load_config(path)
    msg = str(exc.value)
    assert len(msg.splitlines()) == 1 and str(path) in msg and says.format(key=key) in msg, msg
    assert cli.main(["predict", "--cell", "sg13g2_dfrbp_1", "--vdd", "1.0", "--temp", "25",
                     "--config", str(path), "--model-dir", str(tmp_path)]) == 2
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and "Traceback" not in err and says.format(key=key) in err, err


@pytest.mark.parametrize("key", INVERSION_TERM_LIMITS)
@pytest.mark.parametrize("value, want", [("1e-12", 1e-12), ("1", 1.0), ("0.69", 0.69)])
def test_an_inversion_term_limit_just_above_zero_or_an_integer_is_accepted(tmp_path, key, value, want):
    from zavsat.config import load_config
    got = getattr(load_config(_limits_with(tmp_path, key, value)).limits, key)
    assert type(got) is float and got == want


def test_the_inversion_term_limits_are_typed(cfg):
    assert (cfg.limits.inversion_threshold_term_log_ratio, cfg.limits.inversion_mobility_term_log_ratio,
            cfg.limits.inversion_remainder_abs_pct_per_k) == (0.35, 0.50, 0.05)
