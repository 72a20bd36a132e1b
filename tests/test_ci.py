"""CI's own limit: .ci/run fails past the specification's limits.ci_minutes_max
(scripts/ci_limit.sh), just past it on each side."""
import subprocess
from pathlib import Path

import pytest

pytestmark = pytest.mark.unit

ROOT = Path(__file__).resolve().parents[1]


def _bash(line: str) -> subprocess.CompletedProcess:
    return subprocess.run(["bash", "-c", f". {ROOT / 'scripts' / 'ci_limit.sh'}; {line}"], capture_output=True,
                          text=True)


@pytest.mark.parametrize("took_s, rc, over", [(3600, 0, False), (3601, 0, True), (3599, 124, True),
                                              (3599, 137, True), (3599, 1, False), (0, 0, False)])
def test_over_the_limit(cfg, took_s, rc, over):
    minutes = cfg.limits.ci_minutes_max
    assert minutes == 60
    assert (_bash(f"ci_over_limit {took_s} {minutes} {rc}").returncode == 0) == over


def test_seconds_left_count_from_the_start(cfg):
    import time
    start = int(time.time()) - 100
    left = int(_bash(f"ci_seconds_left {start} {cfg.limits.ci_minutes_max}").stdout)
    assert 3600 - 100 - 5 <= left <= 3600 - 100


def test_ci_runs_its_tests_under_the_limit():
    text = (ROOT / ".ci" / "run").read_text()
    assert "load_config().limits.ci_minutes_max" in text
    assert 'timeout --kill-after=30 "$left"' in text and 'ci_over_limit "$took" "$minutes" "$rc"' in text
