"""The fast tier's guard (tests/conftest.py): a test marked `unit` that starts a simulator or
an EDA tool, or asks for the main job, fails with a message naming what it did; the same
test unmarked is left alone."""
import subprocess
from pathlib import Path

import pytest

import conftest

pytestmark = pytest.mark.unit

pytest_plugins = ["pytester"]

CONFTEST = Path(__file__).with_name("conftest.py")


@pytest.mark.parametrize("args, executable, want", [
    (["ngspice", "-v"], None, "ngspice"),
    (["/usr/local/bin/sta", "-no_init"], None, "sta"),
    ([Path("/opt/yosys/bin/yosys"), "-V"], None, "yosys"),
    ("openroad -version", None, "openroad"),
    (["klayout", "-b"], None, "klayout"),
    (["my-wrapper", "-v"], "/usr/bin/ngspice", "ngspice"),
    (["bash", "-c", "true"], None, None),
    (["python3", "-c", "pass"], None, None),
    (["ngspice_helper"], None, None),
    (["git", "status"], None, None),
])
def test_refused_programs_by_the_basename_of_argv0(args, executable, want):
    assert conftest.refused_program(args, executable) == want


def test_the_guarded_popen_fails_before_starting_ngspice():
    tried = []
    popen = conftest.guarded_popen("t::x", tried)
    with pytest.raises(pytest.fail.Exception, match=r"t::x is marked `unit`.*started ngspice"):
        popen(["ngspice", "-v"], stdout=subprocess.DEVNULL)
    assert len(tried) == 1
    with popen(["true"]) as p:             # any other program runs
        assert p.wait() == 0


def test_this_unit_test_runs_under_the_guard(request):
    with pytest.raises(pytest.fail.Exception, match="started ngspice"):
        subprocess.run(["ngspice", "-v"], capture_output=True)
    with pytest.raises(pytest.fail.Exception, match="started sta"):
        subprocess.check_output(["sta", "-version"])
    tried = request.node.stash[conftest.UNIT_TRIED]
    assert len(tried) == 2
    tried.clear()           # deliberate attempts: off the record pytest_runtest_makereport reads


INNER = """
import subprocess

import pytest


@pytest.mark.unit
def test_unit_starts_ngspice():
    subprocess.run(["ngspice", "-v"], capture_output=True)


@pytest.mark.unit
def test_unit_catches_the_failure():
    try:
        subprocess.run(["yosys", "-V"], capture_output=True)
    except BaseException:
        pass


@pytest.mark.unit
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="a strict xfail does not hide the attempt")
def test_unit_xfail_starts_sta():
    subprocess.run(["sta", "-version"], capture_output=True)
    assert False


@pytest.fixture(scope="module")
def wide():
    subprocess.run(["klayout", "-v"], capture_output=True)


@pytest.mark.unit
def test_unit_through_a_module_fixture(wide):
    pass


@pytest.mark.unit
def test_unit_asks_for_the_main_job(run):
    pass


@pytest.mark.unit
def test_unit_starts_ngspice_in_a_forked_worker():
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("fork")) as pool:
        pool.submit(subprocess.run, ["ngspice", "--version"], capture_output=True).result()


@pytest.mark.unit
def test_unit_runs_bash():
    assert subprocess.run(["bash", "-c", "exit 0"]).returncode == 0


def test_unmarked_is_left_alone():
    assert subprocess.Popen.__name__ == "Popen"
"""


def test_the_guard_fails_each_kind_of_attempt(pytester, capsys):
    """An inner session with this conftest: every unit test that tries fails, with its message;
    the guard leaves bash and an unmarked test alone, and never builds the main job."""
    pytester.makeconftest(CONFTEST.read_text())
    pytester.makepyfile(test_inner=INNER)
    pytester.makeini("[pytest]\nmarkers =\n    unit: fast tier\naddopts = --strict-markers\n")
    r = pytester.runpytest_subprocess("-p", "no:cacheprovider", "-rA")     # a process of its own: no guard of this one
    capsys.readouterr()      # the inner session's FAILED lines stay out of this session's report
    out = r.stdout.str()
    assert "test_unit_starts_ngspice is marked `unit`" in out and "started ngspice" in out
    assert "started yosys" in out and "started sta" in out and "started klayout" in out
    assert "test_unit_asks_for_the_main_job is marked `unit`" in out and "asks for the main job" in out
    assert "test_unit_starts_ngspice_in_a_forked_worker is marked `unit`" in out
    r.assert_outcomes(passed=2, failed=4, errors=2)      # the fixtures' two fail at setup
