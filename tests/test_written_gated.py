"""What is written is gated: every arc a run writes into a Liberty file carries its held-out
gates (in CI, on the fixed sample heldout_sweep.ci_entries of every arc of
heldout_sweep.ci_arcs); an arc written without them fails the run."""
from __future__ import annotations

from types import SimpleNamespace

import pytest

from zavsat import mainjob
from zavsat.gates import Gate


def _g(ok, name="g"):
    return Gate(name, 0.5 if ok else 1.5, 1.0, ok)



@pytest.mark.unit
@pytest.mark.parametrize("which", [0, 2])
@pytest.mark.parametrize("count", [0, 3, 5])
def test_an_arc_written_without_its_four_held_out_gates_fails(which, count):
    """Three arcs written, one with no held-out gate (outside the job's sample), three or five:
    that one alone fails; every arc with its four passes."""
    arcs = [SimpleNamespace(label=f"c{k} CLK->Q", gates=[_g(True)] * 4) for k in range(3)]
    assert mainjob.ungated_arcs(arcs) == []
    arcs[which].gates = [_g(True)] * count
    bad = mainjob.ungated_arcs(arcs)
    assert len(bad) == 1 and not bad[0] and bad[0].name == f"held-out gates of c{which} CLK->Q"


def test_ci_writes_no_arc_without_its_held_out_gates(cfg, run, full):
    """CI's run: every arc the calculator built is in heldout_sweep.ci_arcs and carries its four
    held-out gates, on every (VDD, T) of the specification's grid at heldout_sweep.ci_entries;
    every arc of a sequential cell in the written Liberty file is one of them; no
    'held-out gates of' gate fails the verdict."""
    from zavsat.liberty.reader import read_liberty
    built = {fa.label: fa for fa in run.arcs}
    assert set(built) <= set(cfg.heldout_ci_arcs)
    n_grid = len(cfg.heldout.vdd_v) * len(cfg.heldout.temperature_c)
    for fa in built.values():
        assert len(fa.gates) == 4, fa.label
        assert len(fa.heldout) >= n_grid, (fa.label, len(fa.heldout))
    lib = read_liberty(run.liberty)
    seq = set(cfg.flops) | set(cfg.latches) | set(cfg.clock_gates)
    written = []
    for cg in [c for c in lib.find("cell") if c.name in seq]:
        for pin in cg.find("pin"):
            for t in pin.find("timing"):
                if t.attrs.get("timing_type") in ("rising_edge", "falling_edge", "combinational", None):
                    when = t.attrs.get("when", "")
                    written.append(f"{cg.name} {t.attrs['related_pin']}->{pin.name}" + (f" when {when}" if when else ""))
    assert written and set(written) <= set(built), sorted(set(written) - set(built))
    for label in written:
        assert all(built[label].gates), [g.line() for g in built[label].gates]
    assert not [g for g in full.gates if g.name.startswith("held-out gates of")]
