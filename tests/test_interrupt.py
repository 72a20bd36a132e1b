"""Ctrl-C on a cold run: it stops within 2 s, no ngspice run is left, every completed
result stays in the cache and no partial one enters it, and a rerun resumes from there."""
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

from zavsat.sim import runner
from standins import devices_ran, small_device_grid

POLLS = 2400                      # at most 2400 polls of 0.25 s for the first runs to land


def _ngspice_under(folder: Path) -> list[int]:
    pids = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            if (d / "comm").read_text().strip() == "ngspice" and str(folder) in os.readlink(d / "cwd"):
                pids.append(int(d.name))
        except OSError:
            continue
    return pids


def test_ctrl_c_stops_a_cold_run_and_a_rerun_resumes(tmp_path):
    cache, out = tmp_path / "cache", tmp_path / "out"
    env = dict(os.environ, ZAVSAT_CACHE=str(cache), ZAVSAT_JOBS="2")
    cmd = [sys.executable, "-m", "zavsat.cli", "devices", "--config", str(small_device_grid(tmp_path)), "--out", str(out)]
    # its own session: the signal goes to its whole process group, as a terminal's Ctrl-C does
    proc = subprocess.Popen(cmd, env=env, start_new_session=True, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)
    for _ in range(POLLS):
        if len(runner.cache_entries(cache)) >= 4 or proc.poll() is not None:
            break
        time.sleep(0.25)
    assert proc.poll() is None, proc.communicate()
    os.killpg(proc.pid, signal.SIGINT)
    t0 = time.monotonic()
    _, err = proc.communicate(timeout=60)
    stopped_s = time.monotonic() - t0
    print(f"stopped {stopped_s:.2f} s after SIGINT; stderr: {err.strip()}")
    assert stopped_s < 2.0
    assert proc.returncode == 130
    assert err.strip().splitlines() == ["zavsat: interrupted; completed runs stay in the cache"]
    assert _ngspice_under(cache) == []
    good, bad = runner.verify_cache(cache)
    assert good >= 4 and bad == []          # completed results kept, nothing partial among the entries
    rerun = subprocess.run(cmd, env=env, capture_output=True, text=True)
    assert devices_ran(rerun.returncode, rerun.stdout), rerun.stderr[-2000:]
    m = re.search(r"ngspice runs: (\d+) \((\d+) replayed from the cache\)", rerun.stdout)
    assert m and int(m.group(2)) >= good, m and m.group(0)
