"""How many runs go side by side (sim/runner.py): ZAVSAT_JOBS when set (at least one), else the
machine's cores; run_many and map_local size their pool to that, never past the number of
items, and run in this process when that is one."""
import pytest

from zavsat.sim import runner

pytestmark = pytest.mark.unit


@pytest.mark.parametrize("jobs, cores, want", [
    ("3", 8, 3), ("1", 8, 1), ("0", 8, 1), ("-2", 8, 1), ("12", 2, 12),
    (None, 6, 6), (None, 1, 1), (None, None, 1),
])
def test_workers_is_zavsat_jobs_else_the_cores(monkeypatch, jobs, cores, want):
    if jobs is None:
        monkeypatch.delenv("ZAVSAT_JOBS", raising=False)
    else:
        monkeypatch.setenv("ZAVSAT_JOBS", jobs)
    monkeypatch.setattr(runner.os, "cpu_count", lambda: cores)
    assert runner.workers() == want


def _recording_pool(monkeypatch):
    """_in_pool's stand-in: records the pool size it is asked for and runs the items here."""
    sizes = []

    def in_pool(fn, items, done, n):
        sizes.append(n)
        for x in items:
            done(fn(x))
    monkeypatch.setattr(runner, "_in_pool", in_pool)
    return sizes


# (ZAVSAT_JOBS, items, the pool's size; None: no pool, the items run in this process)
SIZES = [("1", 4, None), ("2", 5, 2), ("8", 3, 3), ("3", 1, None), ("4", 4, 4)]


@pytest.mark.parametrize("jobs, n_items, pool", SIZES)
def test_map_local_pool_is_the_workers_but_never_past_the_items(monkeypatch, jobs, n_items, pool):
    monkeypatch.setenv("ZAVSAT_JOBS", jobs)
    sizes = _recording_pool(monkeypatch)
    assert runner.map_local(lambda x: 10 * x, list(range(n_items))) == [10 * x for x in range(n_items)]
    assert sizes == ([] if pool is None else [pool])


@pytest.mark.parametrize("jobs, n_items, pool", SIZES)
def test_run_many_pool_is_the_workers_but_never_past_the_jobs(monkeypatch, jobs, n_items, pool):
    monkeypatch.setenv("ZAVSAT_JOBS", jobs)
    monkeypatch.delenv("ZAVSAT_SCHEDULER", raising=False)
    monkeypatch.setitem(runner.SCHEDULER, "address", None)
    monkeypatch.setattr(runner, "STATS", {"runs": 0, "cached": 0, "cpu_s": 0.0})
    sizes = _recording_pool(monkeypatch)
    ran = []

    def job(args):               # no ngspice: the deck's text comes back
        ran.append(args[0])
        return args[0]
    monkeypatch.setattr(runner, "_job", job)
    decks = [f"deck {k}" for k in range(n_items)]
    assert runner.run_many([(d, None, {"name": f"pool-{k}"}) for k, d in enumerate(decks)]) == decks
    assert ran == decks
    assert sizes == ([] if pool is None else [pool])
    assert runner.STATS["runs"] == n_items
