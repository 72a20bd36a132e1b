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


@pytest.mark.xfail(strict=True, reason="UNMET.md: the clock gate's inversion at the slow slew into the small load")
def test_unmet_gates_of_the_main_job(full):
    gs = full.facts["unmet"]
    for g in gs:
        print(g.line())
    assert gs and all(gs)


def test_every_unmet_gate_has_its_row(cfg):
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "UNMET.md").read_text()
    for prefix in cfg.unmet_gates:
        arc = prefix.split(" sg13g2_", 1)[1]
        assert f"sg13g2_{arc}" in text, prefix
