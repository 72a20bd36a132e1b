import os
import shlex
import subprocess

import pytest

from zavsat import mainjob
from zavsat.config import load_config
from zavsat.kit import resolve_kit

# ------------------------------------------------------------------ the fast tier: `pytest -m unit`
#
# A test marked `unit` starts no simulator and no EDA tool and does not ask for the main job.
# While such a test runs (its fixtures' setup and teardown included, whatever their scope),
# subprocess.Popen of this process is replaced by a subclass that refuses these programs by
# the basename of argv[0]; process pool workers forked from this process inherit it. A child
# python that starts one of them is not seen here: such a test is simply not marked unit.

UNIT_REFUSED_PROGRAMS = frozenset({"ngspice", "sta", "yosys", "openroad", "klayout"})
MAIN_JOB_FIXTURES = ("full", "run")


def refused_program(args, executable=None) -> str | None:
    """The program of a Popen call (args, or executable when given) when it is one a unit test
    may not start, by the basename of argv[0]; else None."""
    if executable is not None:
        first = os.fspath(executable)
    elif isinstance(args, (str, bytes, os.PathLike)):
        text = os.fsdecode(os.fspath(args))
        try:
            words = shlex.split(text)
        except ValueError:
            words = text.split()
        first = words[0] if words else ""
    else:
        args = list(args)
        first = os.fspath(args[0]) if args else ""
    name = os.path.basename(os.fsdecode(first))
    return name if name in UNIT_REFUSED_PROGRAMS else None


def unit_tier_message(nodeid: str, what: str) -> str:
    return (f"{nodeid} is marked `unit` (no simulator, no EDA tool, no main job) but {what}: "
            "remove the mark, or keep the test off the tool")


class UnitTierRefusal(BaseException):
    """The guard's failure in a process forked from the test process (a process pool worker):
    a BaseException, which the runner's `except Exception` does not collect, that pickles back
    to the test process (pytest's own failure does not) and fails the test there."""


GUARD_PID = os.getpid()


def refuse(msg: str):
    if os.getpid() != GUARD_PID:
        raise UnitTierRefusal(msg)
    pytest.fail(msg, pytrace=True)


def guarded_popen(nodeid: str, tried: list) -> type:
    """A subprocess.Popen that fails the unit test nodeid before it starts a refused program;
    each refusal is also appended to tried (pytest_runtest_makereport fails the test even if
    the failure is caught on the way)."""
    base = subprocess.Popen

    class UnitTierPopen(base):
        def __new__(cls, args, *a, **kw):
            name = refused_program(args, kw.get("executable"))
            if name is not None:
                msg = unit_tier_message(nodeid, f"started {name} ({args!r})")
                tried.append(msg)
                refuse(msg)
            if base.__new__ is object.__new__:
                return object.__new__(cls)
            return base.__new__(cls, args, *a, **kw)          # a guard of an outer session

    return UnitTierPopen


def guarded_system(nodeid: str, tried: list, system=os.system):
    def unit_tier_system(command):
        name = refused_program(command)
        if name is not None:
            msg = unit_tier_message(nodeid, f"started {name} ({command!r})")
            tried.append(msg)
            refuse(msg)
        return system(command)
    return unit_tier_system


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_setup(item):
    """A unit test that asks for the main job (`full` or `run`, directly or through a fixture)
    fails before any fixture is set up."""
    if item.get_closest_marker("unit") is None:
        return
    asked = [f"`{f}`" for f in MAIN_JOB_FIXTURES if f in getattr(item, "fixturenames", ())]
    if asked:
        pytest.fail(unit_tier_message(item.nodeid, f"asks for the main job ({' and '.join(asked)})"), pytrace=False)


UNIT_TRIED = pytest.StashKey[list]()      # the refusals of the unit test running, for its report


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    """The subprocess guard around a unit test's setup, call and teardown (a fixture of wider
    scope set up for it runs under the guard too, unlike under a function-scoped fixture)."""
    if item.get_closest_marker("unit") is None:
        yield
        return
    tried: list[str] = []
    item.stash[UNIT_TRIED] = tried
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(subprocess, "Popen", guarded_popen(item.nodeid, tried))
        mp.setattr(os, "system", guarded_system(item.nodeid, tried))
        yield


@pytest.hookimpl(hookwrapper=True, tryfirst=True)
def pytest_runtest_makereport(item, call):
    """A unit test that tried a refused program fails, also when the failure raised at the
    attempt was caught on the way (by the product, or by an xfail mark): once, in the phase
    (setup, call or teardown) that tried."""
    outcome = yield
    tried = item.stash.get(UNIT_TRIED, None)
    if not tried:
        return
    rep = outcome.get_result()
    if rep.passed or hasattr(rep, "wasxfail"):
        rep.outcome = "failed"
        rep.longrepr = "\n".join(tried)
        if hasattr(rep, "wasxfail"):
            del rep.wasxfail
    tried.clear()


# ------------------------------------------------------------------ the main job


@pytest.fixture(scope="session")
def cfg():
    return load_config()


@pytest.fixture(scope="session")
def kit():
    return resolve_kit()


@pytest.fixture(scope="session")
def full(cfg, kit, tmp_path_factory):
    """The main job, run afresh (CI gives it an empty simulation cache), with the held-out
    runs on CI's fixed sample (heldout_sweep: its arcs, on its entries) and the direct
    inversion sweep on inversion_sweep's (V_cross of every arc on its entries, the locus of
    its ci_locus_arcs at its ci_local_c and of its ci_locus_misses at theirs)."""
    return mainjob.run_all(cfg, kit, tmp_path_factory.mktemp("run"), inversion_entries=cfg.inversion_ci_entries,
                            heldout_entries=cfg.heldout_ci_entries, heldout_arcs=cfg.heldout_ci_arcs,
                            inversion_locus=cfg.inversion_ci_locus,
                            command="pytest tests (the fixture `full` of tests/conftest.py: CI's fixed sample)")


@pytest.fixture(scope="session")
def run(full):
    return full.library
