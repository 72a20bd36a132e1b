"""Layout and sign-off in CI: flow/run_flow.sh (ORFS place & route, KLayout DRC and
LVS) run once into a fresh build folder, and the gates read from what it leaves:
DRC markers, the LVS verdict, and the routed netlist/SPEF against the committed
fixture tests/cases/path. The gates themselves are first tested on small planted
reports in tests/cases/signoff (one case each side of every limit).

The flow tests never skip: a missing tool or kit fails them with run_flow.sh's
own message."""
from __future__ import annotations

import hashlib
import os
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from zavsat.signoff import layout as signoff
from zavsat.signoff.layout import SignoffError

REPO = Path(__file__).resolve().parents[1]
RUN_FLOW = REPO / "flow" / "run_flow.sh"
CASE = REPO / "tests" / "cases" / "path"
PLANTED = REPO / "tests" / "cases" / "signoff"
MAX_CORES = 4              # run_flow.sh's own ceiling (min(4, nproc))
FLOW_TIMEOUT_S = 1800      # ~104 s on 2 cores; far above that means something hangs
OR_SEED = "42"             # the committed fixture was routed with this seed


# ------------------------------------------------------------ planted inputs

@pytest.mark.unit
def test_drc_one_violation_fails():
    assert signoff.drc_violations(PLANTED / "drc_one_violation.lyrdb") == 1


@pytest.mark.unit
def test_drc_clean_passes():
    assert signoff.drc_violations(PLANTED / "drc_clean.lyrdb") == 0


@pytest.mark.unit
def test_lvs_mismatch_fails():
    assert signoff.lvs_matches(PLANTED / "lvs_mismatch.log") is False


@pytest.mark.unit
def test_lvs_match_passes():
    assert signoff.lvs_matches(PLANTED / "lvs_match.log") is True


@pytest.mark.unit
def test_fixture_date_only_is_no_difference():
    fix = PLANTED / "fixture"
    assert signoff.fixture_differences(fix / "zavsat_path.v", PLANTED / "routed_date_only.spef", fix) == []


@pytest.mark.unit
def test_fixture_changed_spef_value_is_a_difference():
    fix = PLANTED / "fixture"
    diffs = signoff.fixture_differences(fix / "zavsat_path.v", PLANTED / "routed_one_value.spef", fix)
    assert len(diffs) == 1, diffs
    assert "zavsat_path.spef line 60" in diffs[0] and "0.000233862" in diffs[0]


@pytest.mark.unit
def test_fixture_changed_netlist_line_is_a_difference():
    fix = PLANTED / "fixture"
    diffs = signoff.fixture_differences(PLANTED / "routed_one_line.v", fix / "zavsat_path.spef", fix)
    assert len(diffs) == 1, diffs
    assert "zavsat_path.v line 32" in diffs[0] and "sg13g2_nand2_2 u_nand" in diffs[0]


@pytest.mark.unit
def test_fixture_missing_date_line_is_a_difference(tmp_path):
    spef = tmp_path / "no_date.spef"
    spef.write_text("".join(ln for ln in (PLANTED / "fixture" / "zavsat_path.spef").read_text().splitlines(True)
                            if not ln.startswith("*DATE")))
    fix = PLANTED / "fixture"
    assert signoff.fixture_differences(fix / "zavsat_path.v", spef, fix) != []


@pytest.mark.parametrize("call", [
    lambda p: signoff.drc_violations(p / "nothing.lyrdb"),
    lambda p: signoff.lvs_matches(p / "nothing.log"),
    lambda p: signoff.fixture_differences(p / "nothing.v", PLANTED / "routed_date_only.spef", PLANTED / "fixture"),
    lambda p: signoff.fixture_differences(PLANTED / "fixture" / "zavsat_path.v", PLANTED / "routed_date_only.spef", p),
], ids=["drc", "lvs", "routed_v", "case_dir"])
@pytest.mark.unit
def test_missing_file_is_a_one_line_error_naming_it(tmp_path, call):
    with pytest.raises(SignoffError) as e:
        call(tmp_path)
    msg = str(e.value)
    assert "\n" not in msg and str(tmp_path) in msg and "missing" in msg


@pytest.mark.unit
def test_unreadable_reports_are_errors(tmp_path):
    bad_xml = tmp_path / "broken.lyrdb"
    bad_xml.write_text("<report-database><items><item>")
    with pytest.raises(SignoffError, match="broken.lyrdb"):
        signoff.drc_violations(bad_xml)
    no_verdict = tmp_path / "empty_lvs.log"
    no_verdict.write_text((PLANTED / "lvs_match.log").read_text().splitlines(True)[0])
    with pytest.raises(SignoffError, match="empty_lvs.log"):
        signoff.lvs_matches(no_verdict)
    unreadable = tmp_path / "a_folder.lyrdb"
    unreadable.mkdir()
    with pytest.raises(SignoffError, match="a_folder.lyrdb"):
        signoff.drc_violations(unreadable)


# ------------------------------------------------------------ the real flow

@dataclass
class FlowRun:
    build: Path
    rc: int
    output: str
    seconds: float
    case_before: dict[str, str]

    @property
    def results(self) -> Path:   # run_flow.sh's $RES
        return self.build / "work" / "results" / "ihp-sg13g2" / "zavsat_path" / "base"

    def error(self) -> str:
        errs = [ln for ln in self.output.splitlines() if "run_flow.sh: error:" in ln]
        if errs:
            return errs[-1].strip()
        if self.rc != 0:
            return f"run_flow.sh exited {self.rc}: " + " | ".join(self.output.strip().splitlines()[-5:])
        return ""


def _case_hashes() -> dict[str, str]:
    return {p.name: hashlib.sha256(p.read_bytes()).hexdigest() for p in sorted(CASE.iterdir()) if p.is_file()}


def _cores() -> int:
    try:
        n = len(os.sched_getaffinity(0))   # what nproc reports
    except AttributeError:
        n = os.cpu_count() or 1
    return max(1, min(MAX_CORES, n))


@pytest.fixture(scope="module")
def flow(request):
    """flow/run_flow.sh once, into a fresh folder under /tmp, never copying into
    tests/cases/path. The folder is removed afterwards unless a test failed."""
    shutil.which("bash") or pytest.fail("bash not found on PATH (needed for flow/run_flow.sh)")
    build = Path(tempfile.mkdtemp(prefix="zavsat_flow_ci.", dir="/tmp"))
    env = dict(os.environ, ZAVSAT_FLOW_DIR=str(build), ZAVSAT_NO_COPY="1",
               ZAVSAT_CORES=str(_cores()), OR_SEED=OR_SEED, TMPDIR="/tmp")
    before = _case_hashes()
    failed_before = request.session.testsfailed
    t0 = time.monotonic()
    try:
        proc = subprocess.run(["bash", str(RUN_FLOW)], cwd=REPO, env=env, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace", timeout=FLOW_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"flow/run_flow.sh did not finish in {FLOW_TIMEOUT_S} s (build folder {build})")
    run = FlowRun(build, proc.returncode, proc.stdout, time.monotonic() - t0, before)
    yield run
    if request.session.testsfailed == failed_before:
        shutil.rmtree(build, ignore_errors=True)
    else:
        print(f"\nflow build folder kept for inspection: {build}")


def _gate(flow: FlowRun, fn, *args):
    """Call a signoff function; a missing/unreadable report fails with the flow's error too."""
    try:
        return fn(*args)
    except SignoffError as e:
        why = flow.error()
        pytest.fail(f"{e}" + (f" (the flow stopped: {why})" if why else ""))


def test_flow_runs(flow):
    print(f"flow/run_flow.sh: {flow.seconds:.0f} s wall, {_cores()} cores, build folder {flow.build}")
    times = flow.build / "times.txt"
    if times.is_file():
        print(times.read_text(), end="")
    assert flow.rc == 0, f"flow/run_flow.sh failed: {flow.error()}\n" + "\n".join(flow.output.splitlines()[-40:])


def test_flow_left_the_committed_fixture_alone(flow):
    assert _case_hashes() == flow.case_before, "run_flow.sh changed tests/cases/path despite ZAVSAT_NO_COPY=1"


def test_drc_clean(flow):
    reports = sorted((flow.build / "drc").glob("*.lyrdb"))
    if not reports:
        why = flow.error()
        pytest.fail(f"DRC report {flow.build / 'drc'}/*.lyrdb is missing" + (f" (the flow stopped: {why})" if why else ""))
    counts = {p.name: _gate(flow, signoff.drc_violations, p) for p in reports}
    assert sum(counts.values()) == 0, f"DRC violations: {counts}, see {flow.build / 'drc'}"


def test_lvs_match(flow):
    log = flow.build / "lvs.log"
    assert _gate(flow, signoff.lvs_matches, log) is True, f"LVS: netlists do not match, see {log}"


def test_routed_results_equal_fixture(flow):
    diffs = _gate(flow, signoff.fixture_differences,
                  flow.results / "6_final.v", flow.results / "6_final.spef", CASE)
    assert diffs == [], "routed 6_final.v/6_final.spef differ from tests/cases/path:\n" + "\n".join(diffs)
