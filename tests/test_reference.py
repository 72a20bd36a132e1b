"""The independent reference: it shares no code with the characterisation, it reads
logic by simulation, and the faults planted on the characterisation side fail by value
against it."""
import importlib
import pkgutil

import pytest
from standins import zavsat_imports

import zavsat.reference
from zavsat.reference import combinational, flops, logic, stimulus
from zavsat.cells import cell_info
from zavsat.tables import Point

ALLOWED = {"sim.measure", "cells", "config", "kit", "libheader", "sim.runner", "tables"}


@pytest.mark.unit
def test_reference_imports_nothing_from_the_characterisation():
    """Every module of the reference: the allowed modules, and the reference's own."""
    names = [m.name for m in pkgutil.iter_modules(zavsat.reference.__path__)]
    assert {"flops", "latches", "clock_gate", "combinational", "pin_caps", "constraints"} <= set(names), names
    own = {f"reference.{n}" for n in names}
    for name in names:
        found = zavsat_imports(importlib.import_module(f"zavsat.reference.{name}"))
        assert set(found) <= ALLOWED | own, (name, set(found) - ALLOWED - own)
        assert found.get("cells", set()) <= {"CellInfo"}, name          # pin roles only, no function logic
        assert found.get("sim.runner", set()) <= {"render_deck", "run_many"}, name


@pytest.mark.parametrize("fn, vals, want", [
    ("!(A&B)", {"A": 1, "B": 1}, 0), ("!(A&B)", {"A": 0, "B": 1}, 1), ("A B", {"A": 1, "B": 0}, 0),
    ("A+B*C", {"A": 0, "B": 1, "C": 0}, 0), ("A^B", {"A": 1, "B": 1}, 0), ("A'", {"A": 0}, 1),
    ("(SCE*SCD)+(!SCE*D)", {"SCE": 1, "SCD": 0, "D": 1}, 0), ("!RESET_B", {"RESET_B": 0}, 1),
])
@pytest.mark.unit
def test_function_strings(fn, vals, want):
    assert logic.evaluate(fn, vals) == want


@pytest.mark.unit
def test_function_naming_an_unknown_pin_is_an_error():
    with pytest.raises(ValueError, match="not a pin"):
        logic.evaluate("A&C", {"A": 1})


@pytest.mark.unit
def test_sensitizing_side_from_a_truth_table():
    nand = {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    assert combinational.sensitizing_side(("A", "B"), nand, "A") == {"B": 1}
    with pytest.raises(ValueError):
        combinational.sensitizing_side(("A", "B"), {(0, 0): 1, (0, 1): 1, (1, 0): 0, (1, 1): 0}, "B")


@pytest.mark.unit
def test_ports_are_read_off_the_netlist(kit):
    assert stimulus.ports(kit, "sg13g2_dfrbp_1") == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]


# ------------------------------------------------------------------ on the fixed sample

@pytest.fixture(scope="module")
def states(cfg, kit, run):
    return flops.flop_states(cfg, kit, cell_info(cfg.lead_flop), Point(run.corner.vdd_v, run.corner.temperature_c))


GOOD_FF = {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}
GOOD_FN = {"Q": "IQ", "Q_N": "IQN"}


def test_the_flop_clears_captures_and_holds(states):
    assert [s["Q"] for s in states] == [0, 0, 1, 1, 0, 0, 1, 0]
    assert all(s["Q_N"] == 1 - s["Q"] for s in states)
    assert flops.ff_group_matches(("IQ", "IQN"), GOOD_FF, GOOD_FN, states) == []


@pytest.mark.parametrize("ff, fn", [
    ({**GOOD_FF, "next_state": "!D"}, GOOD_FN),
    ({**GOOD_FF, "clear": "RESET_B"}, GOOD_FN),
    ({"next_state": "D", "clocked_on": "CLK"}, GOOD_FN),          # the clear left out
    (GOOD_FF, {"Q": "IQN", "Q_N": "IQ"}),                          # Q and Q_N swapped
    (GOOD_FF, {"Q": "IQ", "Q_N": "IQ"}),                           # Q_N's function wrong
])
def test_a_wrong_ff_group_or_function_fails_by_simulation(states, ff, fn):
    assert flops.ff_group_matches(("IQ", "IQN"), ff, fn, states)


def test_flop_sense_is_simulated(cfg, run):
    ck = next(iter(run.heldout.values()))[1]
    assert ck.timing_sense == "non_unate"          # Q rose after one edge and fell after the other


