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


@pytest.mark.xfail(strict=True, raises=KitError, reason="UNMET.md: the five other cells are not built")
@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1",
                                  "sg13g2_slgcp_1"])
def test_other_cells(cell):
    cell_info(cell)
