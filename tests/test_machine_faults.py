"""Faults of the machine each on `zavsat devices` over a small device grid
(2 W x 2 L x 3 T, 77 ngspice runs): two runs at once on one empty cache, a kit whose
cornerMOSlv.lib is cut short, and a cache on a full disk. Each starts ngspice, so none is
marked unit. A fault gives one line naming what and where, exit 2, no traceback, and no
damaged entry in the cache."""
import errno
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from zavsat import cli
from zavsat.sim import runner
from zavsat.config import load_config
from standins import devices_ran, small_device_grid

TIMEOUT_S = 600                   # a `zavsat devices` run of the small grid takes about 20 s


def _devices_args(grid: Path, out: Path, *more: str) -> list[str]:
    return ["--quiet", "devices", "--config", str(grid), "--out", str(out), *more]


def _command(grid: Path, out: Path, *more: str) -> list[str]:
    return [sys.executable, "-m", "zavsat.cli", *_devices_args(grid, out, *more)]


def _env(cache: Path, **extra: str) -> dict[str, str]:
    """This process's environment (PDK_ROOT, ZAVSAT_SHARED, ZAVSAT_JOBS) with the cache given."""
    return dict(os.environ, ZAVSAT_CACHE=str(cache), **extra)


def _one_line(err: str) -> str:
    """The stderr of a failed command: one line, from zavsat, without a traceback."""
    lines = err.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in err, err[-3000:]
    assert lines[0].startswith("zavsat: "), lines[0]
    return lines[0]


def _assert_whole(cache: Path) -> int:
    """Every entry of the cache passes the cache's own validation (every file against the
    manifest's checksums), and every output ngspice wrote into it ends with its last row
    whole (wrdata ends each row with a newline); nothing is left under work/. The number
    of entries."""
    good, bad = runner.verify_cache(cache)
    assert bad == [], bad
    for entry in runner.cache_entries(cache):
        for name in json.loads((entry / "manifest.json").read_text())["outputs"]:
            assert (entry / name).read_bytes().endswith(b"\n"), f"{entry / name} is cut short"
    work = cache / "work"
    assert not work.is_dir() or list(work.iterdir()) == [], list(work.iterdir())
    return good


def test_two_runs_at_once_on_one_empty_cache(tmp_path):
    """(a) Two `zavsat devices` started at once on one empty cache folder, the same grid,
    different output folders: both exit 0 with identical CSVs, and every entry is whole."""
    cache, grid = tmp_path / "cache", small_device_grid(tmp_path)
    t0 = time.monotonic()
    procs = [subprocess.Popen(_command(grid, tmp_path / f"out{k}", "--csv", str(tmp_path / f"out{k}" / "devices.csv")),
                              env=_env(cache), stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
             for k in (1, 2)]
    ended = [p.communicate(timeout=TIMEOUT_S) for p in procs]
    print(f"two runs at once: {time.monotonic() - t0:.1f} s")
    runs = []
    for p, (out, err) in zip(procs, ended):
        assert devices_ran(p.returncode, out), err[-3000:]
        m = re.search(r"ngspice runs: (\d+) \((\d+) replayed from the cache\)", out)
        assert m, out[-2000:]
        runs.append(int(m.group(1)))
        print(m.group(0))
    one, two = ((tmp_path / f"out{k}" / "devices.csv").read_bytes() for k in (1, 2))
    assert one == two and one.count(b"\n") > 1
    assert runs[0] == runs[1]
    assert 0 < _assert_whole(cache) <= runs[0]      # one whole entry per deck, whichever process wrote it
    assert not (cache / "failed").is_dir() or list((cache / "failed").iterdir()) == []


def _kit_with_a_cut_library(tmp_path: Path) -> Path:
    """A PDK_ROOT in tmp_path whose ihp-sg13g2 is a tree of links to the real kit, except
    for the model library (cornerMOSlv.lib), a copy cut short in the middle of a line of the
    section the configuration uses (as an interrupted copy leaves it)."""
    cfg = load_config()
    real = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    pdk_root = tmp_path / "pdk"
    ng = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (ng / "models").mkdir(parents=True)
    (pdk_root / "ihp-sg13g2" / "libs.ref").symlink_to(real / "libs.ref")
    (ng / ".spiceinit").symlink_to(real / "libs.tech" / "ngspice" / ".spiceinit")
    (ng / "osdi").symlink_to(real / "libs.tech" / "ngspice" / "osdi")
    for f in (real / "libs.tech" / "ngspice" / "models").iterdir():
        if f.name != cfg.model_lib:
            (ng / "models" / f.name).symlink_to(f)
    text = (real / "libs.tech" / "ngspice" / "models" / cfg.model_lib).read_bytes()
    start = re.search(rb"^\.lib\s+" + re.escape(cfg.process.encode()) + rb"\s*$", text, re.I | re.M)
    end = re.search(rb"^\.endl\s+" + re.escape(cfg.process.encode()) + rb"\s*$", text, re.I | re.M)
    assert start and end, f"{cfg.model_lib} has no section {cfg.process}"
    cut = (start.end() + end.start()) // 2
    assert text[cut - 1:cut + 1].strip(), "the cut falls between lines"   # in the middle of a line
    (ng / "models" / cfg.model_lib).write_bytes(text[:cut])
    return pdk_root


def test_a_kit_with_a_cut_model_library(tmp_path):
    """(b) A copy of the kit whose cornerMOSlv.lib is cut short: exit 2, one line naming
    ngspice's error and the failed run's folder, which keeps its deck and its log."""
    cache, grid = tmp_path / "cache", small_device_grid(tmp_path)
    pdk_root = _kit_with_a_cut_library(tmp_path)
    t0 = time.monotonic()
    p = subprocess.run(_command(grid, tmp_path / "out"), env=_env(cache, PDK_ROOT=str(pdk_root)),
                       capture_output=True, text=True, timeout=TIMEOUT_S)
    print(f"cut library: {time.monotonic() - t0:.1f} s; stderr: {p.stderr.strip()}")
    assert p.returncode == 2, p.stderr[-3000:]
    line = _one_line(p.stderr)
    m = re.search(r"ngspice (?:exited -?\d+: |reported )(['\"])(?P<said>.+?)\1 in (?P<folder>\S+?):?$", line)
    assert m, line
    folder = Path(m.group("folder"))
    assert folder.parent == cache / "failed" and folder.is_dir(), line
    assert (folder / "deck.sp").is_file() and (folder / "ngspice.log").is_file(), sorted(folder.iterdir())
    assert m.group("said") in (folder / "ngspice.log").read_text(errors="replace"), m.group("said")
    assert len(list(folder.parent.iterdir())) <= runner.FAILED_KEPT + 1     # failed/ is still pruned
    assert _assert_whole(cache) == 0                # nothing of the broken kit entered the cache


FULL_AFTER_ENTRIES = 4            # the in-process disk is full once the cache holds 4 entries


def _full_disk_in_process(tmp_path: Path, monkeypatch, capsys) -> None:
    """Every write of a file under the cache fails with ENOSPC once it holds
    FULL_AFTER_ENTRIES entries, as on a full disk: the file is made, its text is not
    written. The pool's workers are forked from this process and inherit the patch."""
    tmp_path.mkdir()
    cache, grid = tmp_path / "cache", small_device_grid(tmp_path)
    monkeypatch.setenv("ZAVSAT_CACHE", str(cache))
    real_write_text = Path.write_text

    def write_text(self, data, *a, **kw):
        if str(self).startswith(str(cache) + os.sep) and len(runner.cache_entries(cache)) >= FULL_AFTER_ENTRIES:
            real_write_text(self, "")
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))
        return real_write_text(self, data, *a, **kw)

    monkeypatch.setattr(Path, "write_text", write_text)
    capsys.readouterr()
    t0 = time.monotonic()
    rc = cli.main(_devices_args(grid, tmp_path / "out"))
    err = capsys.readouterr().err
    monkeypatch.undo()
    print(f"full disk in process: {time.monotonic() - t0:.1f} s; stderr: {err.strip()}")
    assert rc == 2, err[-3000:]
    line = _one_line(err)
    assert os.strerror(errno.ENOSPC) in line and f"cache {cache}:" in line, line
    m = re.search(r"\(run folder (\S+)\)", line)
    assert m and Path(m.group(1)).is_dir() and Path(m.group(1)).is_relative_to(cache), line
    assert _assert_whole(cache) >= FULL_AFTER_ENTRIES       # the runs completed before the disk filled are kept


def _tmpfs_unavailable(mnt: Path) -> str | None:
    """Mount a 3 MB tmpfs on mnt; why it cannot be, or None when it is mounted."""
    if os.geteuid() != 0:
        return f"id -u is {os.geteuid()}, not 0"
    mnt.mkdir()
    try:
        p = subprocess.run(["mount", "-t", "tmpfs", "-o", "size=3m", "tmpfs", str(mnt)],
                           capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as exc:
        return f"mount cannot run: {exc}"
    return None if p.returncode == 0 else f"mount exited {p.returncode}: {p.stderr.strip()}"


def _full_disk_on_tmpfs(tmp_path: Path, mnt: Path) -> None:
    """`zavsat devices` with its cache on a 3 MB tmpfs, which fills after a few entries."""
    cache, grid = mnt / "cache", small_device_grid(tmp_path)
    t0 = time.monotonic()
    p = subprocess.run(_command(grid, tmp_path / "out-tmpfs"), env=_env(cache), capture_output=True, text=True,
                       timeout=TIMEOUT_S)
    print(f"full disk on a 3 MB tmpfs: {time.monotonic() - t0:.1f} s; stderr: {p.stderr.strip()}")
    assert p.returncode == 2, p.stderr[-3000:]
    line = _one_line(p.stderr)
    assert f"cache {cache}:" in line and "no space left" in line.lower(), line
    assert _assert_whole(cache) > 0


def test_a_cache_on_a_full_disk(tmp_path, monkeypatch, capsys):
    """(c) A cache on a full disk: exit 2, one line naming the cache folder that cannot be
    written (and the run's folder), no damaged entry, the completed runs kept. Always with
    writes that fail in this process, and on a 3 MB tmpfs (CI runs as root, and may mount
    one): a tmpfs that cannot be mounted fails the test, naming why."""
    _full_disk_in_process(tmp_path / "in-process", monkeypatch, capsys)
    mnt = tmp_path / "tmpfs"
    why_not = _tmpfs_unavailable(mnt)
    assert why_not is None, f"the tmpfs route cannot run: {why_not}"
    try:
        _full_disk_on_tmpfs(tmp_path, mnt)
    finally:
        if subprocess.run(["umount", str(mnt)], capture_output=True).returncode != 0:
            subprocess.run(["umount", "-l", str(mnt)], capture_output=True)     # busy: detach it now
