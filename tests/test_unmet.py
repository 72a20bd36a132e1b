"""The figures listed in UNMET.md, each a strict xfail: when one is met its test passes,
strict xfail turns that into a failure, and the row and the mark go together."""
import pytest

from zavsat.cells import cell_info
from zavsat.kit import KitError


@pytest.mark.xfail(strict=True, raises=ImportError, reason="UNMET.md: not built")
@pytest.mark.parametrize("module", [
    "zavsat.corners",       # every written use corner with its path, and the other shipped corners
    "zavsat.layout",        # layout-extracted netlists
])
def test_not_built(module):
    __import__(module)


@pytest.mark.xfail(strict=True, raises=KitError, reason="UNMET.md: the latches and the clock gate are not built")
@pytest.mark.parametrize("cell", ["sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1"])
def test_other_cells(cell):
    cell_info(cell)


@pytest.mark.xfail(strict=True, reason="UNMET.md: the inversion is swept on sg13g2_dfrbp_1 CK->Q only")
def test_inversion_of_every_flop_arc(full):
    inv = full.facts["inversion"]
    assert {(fa.info.name, fa.out) for fa in full.spine.arcs} <= {(inv.cell, inv.pin)}
