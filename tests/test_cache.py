"""The simulation cache: every file of an entry, its measures and manifest included,
is covered by a checksum; verify and clean; failed/ keeps the newest runs only."""
import json

import pytest

from zavsat import cli
from zavsat.sim import runner
from zavsat.sim.runner import CacheError, SimulationError, run_deck

DECK = "* ok\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\nprint v(a)\nquit\n.endc\n.end\n"


@pytest.fixture
def entry(kit, tmp_path):
    return run_deck(DECK, kit, cache=tmp_path, measures=["v(a)"])


def _edit_measure(folder, filename):
    p = folder / filename
    d = json.loads(p.read_text())
    if "measures" in d:
        d["measures"]["v(a)"] = 2.0
    else:
        d["v(a)"] = 2.0
    p.write_text(json.dumps(d, indent=1))


@pytest.mark.parametrize("damage", [
    lambda f: _edit_measure(f, "manifest.json"),          # an edited number in the manifest
    lambda f: _edit_measure(f, "measures.json"),          # or in the measures
    lambda f: (f / "deck.sp").write_text("* edited\n"),    # any file of the entry
    lambda f: (f / "manifest.sha256").unlink(),
])
def test_an_edited_entry_is_damage(kit, tmp_path, entry, damage):
    assert entry.measures["v(a)"] == pytest.approx(1.0)
    damage(entry.folder)
    with pytest.raises(CacheError, match="damaged"):
        run_deck(DECK, kit, cache=tmp_path, measures=["v(a)"])
    good, bad = runner.verify_cache(tmp_path)
    assert good == 0 and [p for p, _ in bad] == [entry.folder]


def test_verify_and_clean(kit, tmp_path, entry, capsys):
    assert cli.main(["cache", "verify", "--cache", str(tmp_path)]) == 0
    _edit_measure(entry.folder, "manifest.json")
    (tmp_path / "ab" / "incomplete-run").mkdir(parents=True)
    assert cli.main(["cache", "verify", "--cache", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert str(entry.folder) in out and "incomplete" in out
    assert cli.main(["cache", "clean", "--cache", str(tmp_path)]) == 0
    assert not entry.folder.exists() and runner.verify_cache(tmp_path) == (0, [])
    again = run_deck(DECK, kit, cache=tmp_path, measures=["v(a)"])       # recomputed
    assert not again.cached and again.measures["v(a)"] == pytest.approx(1.0)


def test_failed_keeps_the_newest_runs(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "FAILED_KEPT", 3)
    for k in range(5):
        deck = DECK.replace("* ok", f"* failing {k}")
        with pytest.raises(SimulationError):
            run_deck(deck, kit, cache=tmp_path, measures=["never_measured"], name=f"bad{k}")
    kept = sorted(p.name.split("-")[0] for p in (tmp_path / "failed").iterdir())
    assert kept == ["bad2", "bad3", "bad4"]


class _Terminal:
    def __init__(self):
        self.text = ""

    def isatty(self):
        return True

    def write(self, s):
        self.text += s

    def flush(self):
        pass


@pytest.mark.parametrize("quiet", [False, True])
def test_progress_on_a_terminal_unless_quiet(kit, tmp_path, monkeypatch, quiet):
    import sys
    term = _Terminal()
    monkeypatch.setattr(sys, "stderr", term)
    monkeypatch.setitem(runner.PROGRESS, "quiet", quiet)
    monkeypatch.setenv("ZAVSAT_CACHE", str(tmp_path))
    decks = [(DECK.replace("* ok", f"* ok {k}"), kit, {"measures": ["v(a)"], "name": f"stagename-{k}"})
             for k in range(3)]
    runner.run_many(decks)
    runner.run_many(decks)
    if quiet:
        assert term.text == ""
    else:
        assert "stagename" in term.text and "3/3" in term.text and "3 from the cache" in term.text
