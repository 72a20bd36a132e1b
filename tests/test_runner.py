"""The runner: strict rendering, failures carry the log's tail, the cache is keyed by
the deck and its includes, and a damaged entry is a clear error."""
import json

import pytest

from zavsat.kit import resolve_kit
from zavsat.sim.runner import CacheError, SimulationError, deck_key, parse_measures, render, run_deck

DECK = """* tiny
.lib cornerMOSlv.lib mos_tt
.temp {T}
V1 a 0 dc 1
R1 a 0 1k
.control
set num_threads=1
op
print i(V1)
quit
.endc
.end
"""


@pytest.mark.unit
def test_render_is_strict():
    assert render("x $$a y $${b}z", {"a": 1, "b": 2.5}) == "x 1 y 2.5z"
    with pytest.raises(KeyError, match="without a value"):
        render("x $$a $$b", {"a": 1})
    with pytest.raises(KeyError, match="no placeholder"):
        render("x $$a", {"a": 1, "c": 2})


@pytest.mark.unit
def test_key_differs_by_corner_and_includes():
    kit = resolve_kit()
    k1, k2 = deck_key(DECK.format(T=27), kit), deck_key(DECK.format(T=-40), kit)
    assert k1 != k2
    assert deck_key(DECK.format(T=27), kit, {"extra.inc": "x"}) != k1


def test_run_and_cache(tmp_path):
    kit = resolve_kit()
    r1 = run_deck(DECK.format(T=27), kit, measures=["i(v1)"], cache=tmp_path)
    assert r1.measures["i(v1)"] == pytest.approx(-1e-3, rel=1e-6)
    assert (r1.folder / "deck.sp").is_file() and (r1.folder / "ngspice.log").is_file()
    r2 = run_deck(DECK.format(T=27), kit, measures=["i(v1)"], cache=tmp_path)
    assert r2.cached and r2.measures == r1.measures


def test_damaged_cache_is_an_error(tmp_path):
    kit = resolve_kit()
    r = run_deck(DECK.format(T=30), kit, measures=["i(v1)"], cache=tmp_path)
    man = r.folder / "manifest.json"
    d = json.loads(man.read_text())
    d["key"] = "0" * 64
    man.write_text(json.dumps(d))
    with pytest.raises(CacheError, match="damaged"):
        run_deck(DECK.format(T=30), kit, measures=["i(v1)"], cache=tmp_path)


def test_failed_run_raises_with_log(tmp_path):
    kit = resolve_kit()
    bad = DECK.format(T=27).replace("R1 a 0 1k", "X1 a 0 no_such_subckt")
    with pytest.raises(SimulationError) as e:
        run_deck(bad, kit, cache=tmp_path)
    assert "ngspice" in str(e.value)


def test_missing_measure_raises(tmp_path):
    kit = resolve_kit()
    with pytest.raises(SimulationError, match="missing"):
        run_deck(DECK.format(T=27), kit, measures=["nonexistent"], cache=tmp_path)
    with pytest.raises(SimulationError, match="missing"):
        parse_measures("a = failed\n", ["a"])


@pytest.mark.unit
def test_deck_without_one_thread_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="num_threads"):
        run_deck(DECK.format(T=27).replace("set num_threads=1\n", ""), resolve_kit(), cache=tmp_path)
