"""The figures listed in UNMET.md, each a strict xfail: when one is met its test passes,
strict xfail turns that into a failure, and the row and the mark go together."""
import pytest

from zavsat import check, spine
from zavsat.arcs import Point
from zavsat.cells import cell_info
from zavsat.kit import KitError


@pytest.mark.xfail(strict=True, reason="UNMET.md: held-out CK->Q at the automotive corners")
@pytest.mark.parametrize("corner", ["automotive_1p08V_125C", "automotive_1p08V_150C"])
def test_heldout_at_the_automotive_corners(cfg, kit, run, corner):
    c = cfg.corner(corner)
    p = Point(c.vdd_v, c.temperature_c)
    checked = check.check_flop(cfg, kit, run.header, cell_info(cfg.spine_flop), [p])[p]
    gate = spine.heldout_gate(cfg, {p: (run.calc.predict(p.vdd_v, p.temperature_c), checked)})
    print(gate.line())
    assert gate


@pytest.mark.xfail(strict=True, raises=ImportError, reason="UNMET.md: not built")
@pytest.mark.parametrize("module", [
    "zavsat.heldout",       # the held-out gate over the spec's whole grid, with its histograms
    "zavsat.inversion",     # the temperature-inversion supply per arc
    "zavsat.faults",        # the device-model planted faults (VT tempco sign, Ec L unit, slave length)
    "zavsat.corners",       # every written use corner with its path, and the other shipped corners
    "zavsat.layout",        # layout-extracted netlists
])
def test_not_built(module):
    __import__(module)


@pytest.mark.xfail(strict=True, raises=KitError, reason="UNMET.md: the five other cells are not built")
@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1",
                                  "sg13g2_slgcp_1"])
def test_other_cells(cell):
    cell_info(cell)
