"""The clock gate's setup and hold constraints (characterise/constraints.py) and their independent
check (reference/constraints.py): the criteria on synthetic waveforms, the bisection on a
fake simulator, and one ngspice point where the reference must agree on every value and
catch a doubled value and a setup written as the hold."""
import inspect
import re
from types import SimpleNamespace

import numpy as np
import pytest
from standins import zavsat_imports

from zavsat.characterise import constraints
from zavsat.sim import measure, runner
from zavsat.reference import constraints as ref
from zavsat.cells import cell_info
from zavsat.libheader import read_header
from zavsat.tables import Point

CELL = "sg13g2_slgcp_1"
KINDS = [(tt, e) for tt in ("setup_rising", "hold_rising") for e in ("rise", "fall")]


@pytest.fixture(scope="module")
def header(cfg, kit):
    return read_header(kit.liberty(cfg.shipped_liberty))


@pytest.fixture(scope="module")
def info():
    return cell_info(CELL)


# ------------------------------------------------------------------ independence

@pytest.mark.unit
def test_the_reference_shares_no_code_with_the_characterisation():
    found = zavsat_imports(ref)
    # the independent reference's own modules: reference/stimulus.py's port order, ramps and thresholds
    assert set(found) <= {"sim.measure", "cells", "config", "kit", "libheader", "sim.runner", "tables",
                          "reference.stimulus"}, found
    assert found.get("reference.stimulus", set()) <= {"OFF_GRID_NS", "STOP_AFTER_NS", "dut", "full_ramp_ns",
                                                    "thresholds"}
    assert found.get("sim.runner", set()) <= {"render_deck", "run_many"}
    assert found.get("cells", set()) <= {"CellInfo"}
    src = inspect.getsource(ref)
    assert "icg_constraint_check.sp" in src and '"icg_constraint.sp"' not in src
    assert "icg_constraint_check.sp" not in inspect.getsource(constraints)


# ------------------------------------------------------------------ criteria, no simulator

@pytest.mark.unit
def test_both_sides_map_each_constraint_to_the_same_criterion():
    want = {("setup_rising", "rise"): True, ("setup_rising", "fall"): False,
            ("hold_rising", "rise"): False, ("hold_rising", "fall"): True}
    for (tt, e), whole in want.items():
        assert constraints.wants_whole_pulse(tt, e) is whole
        assert bool(ref.captured_value(tt, e)) is whole


def _ramp(t, t50, r, up=True):
    """A linear 0..1 ramp whose middle is at t50 and whose full time is r."""
    x = np.clip((t - t50) / r + 0.5, 0.0, 1.0)
    return x if up else 1.0 - x


VDD = 1.2
T = np.linspace(0.0, 6e-9, 6001)
CLK = VDD * (_ramp(T, 1e-9, 30e-12) - _ramp(T, 3e-9, 30e-12))        # edge at 1 ns, falls at 3 ns
NOM = 70e-12


def _gclk(rise_at, fall_at, height=1.0, r=40e-12):
    """A GCLK pulse from rise_at to fall_at (their 50 % crossings) of the given height."""
    return VDD * height * (_ramp(T, rise_at, r) - _ramp(T, fall_at, r))


SYNTHETIC = {
    # name: (waveform, whole, quiet)
    "whole": (_gclk(1e-9 + NOM, 3e-9 + 60e-12), True, False),
    "just within 1.10x": (_gclk(1e-9 + 1.09 * NOM, 3e-9 + 60e-12), True, False),
    "pushed out": (_gclk(1e-9 + 1.2 * NOM, 3e-9 + 60e-12), False, False),
    "a runt that falls before CLK": (_gclk(1e-9 + NOM, 2e-9), False, False),
    "flat low": (np.zeros_like(T), False, True),
    "a glitch below 10 %": (_gclk(1.2e-9, 1.3e-9, height=0.08), False, True),
    "a glitch above 10 %": (_gclk(1.2e-9, 1.3e-9, height=0.15), False, False),
    "late in the pulse": (_gclk(2.5e-9, 3e-9 + 60e-12), False, False),
}


@pytest.mark.unit
@pytest.mark.parametrize("name", list(SYNTHETIC))
def test_reference_criteria_on_synthetic_waveforms(name):
    g, whole, quiet = SYNTHETIC[name]
    lv = 0.5 * VDD
    assert ref.pulse_is_whole(T, CLK, g, lv, NOM) is whole
    assert ref.stays_quiet(T, CLK, g, lv, VDD) is quiet


def _ngspice_like_measures(g):
    """What the characterisation deck's meas lines would report on this waveform (the
    deck's later short pulse makes every crossing exist; here a missing one is far away)."""
    lv = 0.5 * VDD
    t_c = measure.nth_crossing(T, CLK, lv, "rise")
    rises, falls = measure.crossings(T, g, lv, "rise"), measure.crossings(T, g, lv, "fall")
    t_cf = measure.nth_crossing(T, CLK, lv, "fall")
    sel = (T >= t_c) & (T <= t_cf)
    return {"d_test": (rises[0] if rises.size else 1.0) - t_c, "t_out_fall": falls[0] if falls.size else 1.0,
            "t_clk_fall": t_cf, "peak": float(g[sel].max())}


@pytest.mark.unit
@pytest.mark.parametrize("name", list(SYNTHETIC))
def test_characterisation_criteria_agree_with_the_reference(name):
    g, whole, quiet = SYNTHETIC[name]
    m = _ngspice_like_measures(g)
    for tt, e in KINDS:
        want = whole if constraints.wants_whole_pulse(tt, e) else quiet
        assert constraints.passes(tt, e, m, NOM, VDD) is want
        assert ref.verdict(tt, e, T, CLK, g, 0.5 * VDD, VDD, NOM) is want


@pytest.mark.unit
def test_criteria_edges():
    assert constraints.pulse_whole(1.10 * NOM, NOM, 3.1e-9, 3e-9)
    assert not constraints.pulse_whole(1.1001 * NOM, NOM, 3.1e-9, 3e-9)
    assert not constraints.pulse_whole(NOM, NOM, 2.9e-9, 3e-9)
    assert constraints.stays_low(0.119, 1.2) and not constraints.stays_low(0.12, 1.2)
    assert ref.gclk_delay(T, CLK, np.zeros_like(T), 0.6) == np.inf
    assert ref.margin_ns(0.1) == pytest.approx(0.005) and ref.margin_ns(-0.01) == pytest.approx(0.002)
    with pytest.raises(ValueError):
        constraints.wants_whole_pulse("setup_falling", "rise")


# ------------------------------------------------------------------ bisection on a fake simulator

def _fake_simulator(boundaries, calls):
    """run_many's stand-in: a test passes when its offset reaches the boundary of its
    (pin, timing_type, edge); the nominal run reports a 70 ps delay."""
    def run_many(jobs, stage=None):
        calls.append(len(jobs))
        out = []
        for deck, _, _ in jobs:
            first = deck.splitlines()[0]
            m = re.search(r"constraint: \S+ (\S+) (\S+) (\S+), \S+ crossing (\S+) ns", first)
            pin, tt, edge, off = m.group(1), m.group(2), m.group(3), float(m.group(4))
            if edge == "nominal":
                out.append(SimpleNamespace(measures={"d_test": NOM, "t_out_fall": 3.1e-9, "t_clk_fall": 3e-9,
                                                     "peak": VDD}))
                continue
            ok = off >= boundaries[(pin, tt, edge)]
            whole = constraints.wants_whole_pulse(tt, edge)
            out.append(SimpleNamespace(measures={
                "d_test": NOM if (ok and whole) or (not ok and not whole) else 3 * NOM,
                "t_out_fall": 3.1e-9, "t_clk_fall": 3e-9,
                "peak": 0.0 if (ok and not whole) else VDD}))
        return out
    return run_many


@pytest.mark.unit
def test_bisection_finds_each_boundary_within_a_picosecond(cfg, kit, header, info, monkeypatch):
    rng = np.random.default_rng(7)
    bounds = {(pin, tt, e): float(rng.uniform(-0.3, 0.3)) for pin in ("GATE", "SCE") for tt, e in KINDS}
    calls = []
    monkeypatch.setattr(constraints, "run_many", _fake_simulator(bounds, calls))
    got = constraints.clock_gate_constraints(cfg, kit, header, info, Point(1.2, 25.0))
    assert [(c.pin, c.timing_type) for c in got] == [("GATE", "setup_rising"), ("GATE", "hold_rising"),
                                                    ("SCE", "setup_rising"), ("SCE", "hold_rising")]
    for c in got:
        assert c.cell == CELL and c.related_pin == "CLK" and c.slew_ns == cfg.input_slew_ns[0]
        for e in ("rise", "fall"):
            v, b = getattr(c, f"{e}_ns"), bounds[(c.pin, c.timing_type, e)]
            assert b <= v < b + constraints.RESOLUTION_NS + 1e-12, (c, e, b)
    # one round for the nominal runs and the bracket ends, then one per halving
    n = constraints.halvings(cfg.period_ns / 2)
    assert cfg.period_ns / 2 / 2 ** n <= constraints.RESOLUTION_NS
    assert calls == [2 + 16] + [8] * n


@pytest.mark.unit
def test_a_bracket_that_does_not_hold_names_the_cell_pin_and_point(cfg, kit, header, info, monkeypatch):
    bounds = {(pin, tt, e): 0.0 for pin in ("GATE", "SCE") for tt, e in KINDS}
    bounds[("SCE", "hold_rising", "fall")] = 5.0          # fails at the passing end too
    monkeypatch.setattr(constraints, "run_many", _fake_simulator(bounds, []))
    with pytest.raises(constraints.ConstraintError, match=rf"{CELL} pin SCE hold_rising fall at 0.9 V, -40 C"):
        constraints.clock_gate_constraints(cfg, kit, header, info, Point(0.9, -40.0))


@pytest.mark.unit
def test_decks_render_and_keep_off_the_step_grid(cfg, kit, header, info):
    deck = constraints.constraint_deck(cfg, kit, header, info, Point(1.2, 25.0), "SCE", "setup_rising", "fall",
                                       0.1, cfg.input_slew_ns[0], cfg.load_pf[0])
    assert "X1 GCLK ck off en VDD VSS sg13g2_slgcp_1" in deck and "set num_threads=1" in deck
    check = ref.check_deck(cfg, kit, header, info, Point(1.2, 25.0), "GATE", "hold_rising", "rise", -0.05)
    assert "X1 GCLK clk pinnode side_sce VDD VSS sg13g2_slgcp_1" in check and "wrdata waves.dat" in check
    step_ns = cfg.max_step_ps / 1000
    for text in (deck, check):
        for x in re.findall(r"([0-9.]+)n\b", text.split(".control")[0].split("PWL", 1)[1]):
            k = float(x) / step_ns
            assert abs(k - round(k)) * step_ns > 1e-4, (x, text)


# ------------------------------------------------------------------ ngspice, one point

POINT = Point(0.9, -40.0)      # the default use corner: the main job's runs are replayed from the cache


@pytest.fixture(scope="module")
def measured(cfg, kit, header, info):
    """The four constraints at POINT, and the reference's verdicts on the written values,
    on the values doubled, and on each setup value written as the hold and each hold as
    the setup, all checked in one batch."""
    before = runner.STATS["runs"]
    found = constraints.clock_gate_constraints(cfg, kit, header, info, POINT)
    runs = runner.STATS["runs"] - before
    for c in found:
        print(f"{c.cell} {c.pin} {c.timing_type} vs {c.related_pin} at {POINT.vdd_v} V, {POINT.temperature_c} C: "
              f"rise {c.rise_ns * 1e3:+.1f} ps, fall {c.fall_ns * 1e3:+.1f} ps (slew {c.slew_ns} ns)")
    written = {(c.pin, c.timing_type, e): getattr(c, f"{e}_ns") for c in found for e in ("rise", "fall")}
    swap = {"setup_rising": "hold_rising", "hold_rising": "setup_rising"}
    groups = {
        "written": [(*k, v) for k, v in written.items()],
        "doubled": [(*k, 2 * v) for k, v in written.items()],
        "swapped": [(k[0], k[1], k[2], written[(k[0], swap[k[1]], k[2])]) for k in written],
    }
    flat = [q for g in groups.values() for q in g]
    verdicts = ref.check_constraints(cfg, kit, header, info, POINT, flat)
    out, n = {}, 0
    for name, reqs in groups.items():
        out[name] = list(zip(reqs, verdicts[n:n + len(reqs)]))
        n += len(reqs)
    return SimpleNamespace(constraints=found, values=written, runs=runs, **out)


def test_four_constraints_are_found(cfg, measured):
    got = measured.constraints
    assert [(c.pin, c.timing_type) for c in got] == [("GATE", "setup_rising"), ("GATE", "hold_rising"),
                                                    ("SCE", "setup_rising"), ("SCE", "hold_rising")]
    assert measured.runs == 2 + 16 + 8 * constraints.halvings(cfg.period_ns / 2)
    lim = cfg.period_ns / 4
    for c in got:
        assert all(-lim < v < lim for v in (c.rise_ns, c.fall_ns)), c
    # no pin change can pass both the setup and the hold check of one edge: s + h > 0
    for pin in ("GATE", "SCE"):
        for e in ("rise", "fall"):
            assert measured.values[(pin, "setup_rising", e)] + measured.values[(pin, "hold_rising", e)] > 0


def test_the_reference_agrees_on_every_value(measured):
    bad = [(req, v) for req, v in measured.written if v != (True, False)]
    assert not bad, bad


def _caught(pairs, values):
    """Each wrong value that lies further from the written one than its margin plus the
    bisection's resolution must not get (True, False)."""
    checked, missed = 0, []
    for (pin, tt, e, wrong), verdict in pairs:
        right = values[(pin, tt, e)]
        if abs(wrong - right) > ref.margin_ns(wrong) + constraints.RESOLUTION_NS:
            checked += 1
            if verdict == (True, False):
                missed.append((pin, tt, e, wrong, right))
    return checked, missed


def test_a_doubled_value_is_caught(measured):
    checked, missed = _caught(measured.doubled, measured.values)
    assert checked >= 4 and not missed, missed


def test_a_setup_written_as_the_hold_is_caught(measured):
    checked, missed = _caught(measured.swapped, measured.values)
    assert checked >= 4 and not missed, missed
