"""The figures listed in UNMET.md, each a strict xfail: when one is met its test passes,
strict xfail turns that into a failure, and the row and the mark go together."""
import pytest


@pytest.mark.xfail(strict=True, raises=ImportError, reason="UNMET.md: not built")
@pytest.mark.parametrize("module", [
    "zavsat.corners",       # every written use corner with its path, and the other shipped corners
    "zavsat.layout",        # layout-extracted netlists
])
def test_not_built(module):
    __import__(module)


@pytest.mark.xfail(strict=True, reason="UNMET.md: of the flops, the inversion is swept on sg13g2_dfrbp_1 CLK->Q only")
def test_inversion_of_every_flop_arc(full):
    swept = {(s.cell, s.related_pin, s.pin) for s in full.facts["inversions"]}
    assert {(fa.info.name, fa.related, fa.out) for fa in full.spine.arcs} <= swept
