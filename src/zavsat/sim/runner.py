"""Deck rendering, ngspice runs and the result cache.

One run folder per job, one thread per ngspice run. A result is cached under the
hash of the rendered deck and of every file it includes (the kit's .spiceinit, its
OSDI models, cornerMOSlv.lib and everything that includes, the cell netlist), so one
corner can never replay another and a changed kit invalidates the cache.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import resource
import shutil
import signal
import string
import subprocess
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from ..kit import Kit

CACHE_VERSION = 2
FAILED_KEPT = 20                      # failed/ keeps the newest run folders only
STATS = {"runs": 0, "cached": 0, "cpu_s": 0.0}   # runs asked of run_many here, replayed, ngspice CPU s


class StageCost:
    """What each stage of a job cost in ngspice runs: a ledger of STATS between marks.
    mark(name) closes the stage that began at the previous mark (or at the ledger's start)
    and names it; rows() gives (stage, purpose, runs, replayed, ngspice CPU s, wall s)."""

    def __init__(self):
        import time
        self._t, self._last, self.stages = time.monotonic(), dict(STATS), []

    def mark(self, name: str, purpose: str) -> None:
        import time
        now, t = dict(STATS), time.monotonic()
        self.stages.append((name, purpose, now["runs"] - self._last["runs"], now["cached"] - self._last["cached"],
                            now["cpu_s"] - self._last["cpu_s"], t - self._t))
        self._last, self._t = now, t

    def rows(self) -> list[tuple]:
        return list(self.stages)
PROGRESS = {"quiet": False}           # `zavsat --quiet` silences the progress bars
SCHEDULER = {"address": None}         # `zavsat --scheduler ADDRESS`: a Dask distributed scheduler


class SimulationError(RuntimeError):
    """An ngspice run failed, or a measure it should print is missing."""


class CacheError(RuntimeError):
    """A cache entry is damaged."""


class CacheWriteError(RuntimeError):
    """The simulation cache cannot be written (a full disk, a folder without write permission)."""


def _unwritable(root: Path, exc: OSError | str, folder: Path) -> CacheWriteError:
    """The one line of a cache that cannot be written: the cache folder, why, and the run
    folder (or the path) that was being written."""
    why = exc if isinstance(exc, str) else (exc.strerror or str(exc))
    return CacheWriteError(f"cannot write the simulation cache {root}: {why} (run folder {folder})")


def _no_space_left(folder: Path) -> bool:
    """True when the file system of folder has no block left for this user: a file ngspice
    wrote there may be cut short, and ngspice does not report a failed write."""
    try:
        st = os.statvfs(folder)
    except OSError:
        return False
    free_blocks = st.f_bfree if os.geteuid() == 0 else st.f_bavail
    return st.f_blocks > 0 and free_blocks == 0


class _StrictTemplate(string.Template):
    delimiter = "$$"


def template_text(name: str) -> str:
    return resources.files("zavsat.sim").joinpath(f"decks/{name}").read_text()


def render(template: str, values: dict) -> str:
    """Strict substitution: every placeholder must be given, and every value used."""
    t = _StrictTemplate(template)
    names = {m.group("named") or m.group("braced") for m in t.pattern.finditer(template)
             if m.group("named") or m.group("braced")}
    missing = names - set(values)
    if missing:
        raise KeyError(f"deck placeholders without a value: {sorted(missing)}")
    unused = set(values) - names
    if unused:
        raise KeyError(f"values given for no placeholder: {sorted(unused)}")
    return t.substitute({k: (f"{v:.9g}" if isinstance(v, float) else str(v)) for k, v in values.items()})


def render_deck(template_name: str, values: dict) -> str:
    return render(template_text(template_name), values)


# ".include FILE", ".inc FILE" and ".lib FILE SECTION" (a ".lib SECTION" alone opens a section)
_INC = re.compile(r"^[ \t]*\.(?:include|inc|lib(?=[ \t]+\S+[ \t]+\S))[ \t]+['\"]?([^\s'\"]+)", re.I | re.M)


def included_files(deck: str, kit: Kit, extra_dirs: tuple[Path, ...] = ()) -> list[Path]:
    """Every file the deck includes, transitively, resolved like ngspice's sourcepath."""
    search = tuple(extra_dirs) + kit.source_path
    seen: dict[Path, None] = {}

    def resolve(name: str, here: Path | None) -> Path:
        p = Path(name)
        if p.is_absolute() and p.is_file():
            return p
        for d in ((here,) if here else ()) + search:
            if d is not None and (d / name).is_file():
                return (d / name).resolve()
        raise SimulationError(f"deck includes {name!r}, which is not found in {[str(d) for d in search]}")

    def walk(text: str, here: Path | None) -> None:
        for m in _INC.finditer(text):
            p = resolve(m.group(1), here)
            if p not in seen:
                seen[p] = None
                walk(p.read_text(errors="replace"), p.parent)

    walk(deck, None)
    return list(seen)


def _sha(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def deck_key(deck: str, kit: Kit, extra_files: dict[str, str] | None = None) -> str:
    h = hashlib.sha256()
    h.update(f"zavsat-cache-v{CACHE_VERSION}\n".encode())
    h.update(deck.encode())
    for name, text in sorted((extra_files or {}).items()):
        h.update(f"\n--extra {name}\n".encode() + text.encode())
        deck = deck + "\n" + text
    files = [kit.spiceinit] + sorted(kit.osdi_dir.glob("*.osdi")) + included_files(deck, kit)
    for p in files:
        h.update(f"\n--file {p.name}\n".encode())
        h.update(p.read_bytes())
    return h.hexdigest()


def cache_root() -> Path:
    env = os.environ.get("ZAVSAT_CACHE")
    if env:
        return Path(env)
    base = os.environ.get("XDG_CACHE_HOME") or os.path.join(os.path.expanduser("~"), ".cache")
    return Path(base) / "zavsat" / "ngspice"


@dataclass
class RunResult:
    key: str
    folder: Path
    measures: dict[str, float]
    outputs: dict[str, Path] = field(default_factory=dict)
    cached: bool = False
    cpu_s: float = 0.0               # ngspice's CPU seconds in this process (0 when replayed)

    def data(self, name: str):
        import numpy as np
        return np.loadtxt(self.outputs[name], ndmin=2, skiprows=1)  # wr_vecnames header


_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_().]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.I | re.M)


def parse_measures(log: str, names: list[str]) -> dict[str, float]:
    """The named measures from an ngspice log; a missing or failed one raises."""
    found = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(log)}
    out, missing = {}, []
    for n in names:
        if n.lower() in found:
            out[n] = found[n.lower()]
        else:
            missing.append(n)
    if missing:
        raise SimulationError(f"measure(s) {missing} missing from the ngspice log")
    return out


def log_tail(text: str, n: int = 25) -> str:
    return "\n".join(text.splitlines()[-n:])


_FATAL = re.compile(r"(^\s*Error[: ]|fatal|doAnalyses: TRAN:  Timestep too small|"
                    r"simulation\(s\) aborted|no such vector|Could not find|not found|"
                    r"singular matrix|measure .* failed)", re.I | re.M)


def _run_ngspice(folder: Path, kit: Kit) -> str:
    """ngspice on the deck.sp and .spiceinit already written into folder; its log."""
    proc = subprocess.Popen(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"], cwd=folder, env=kit.env(),
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, stdin=subprocess.DEVNULL)
    ACTIVE["children"].add(proc)
    try:
        out, err = proc.communicate()
    finally:
        ACTIVE["children"].discard(proc)
        if proc.poll() is None:
            proc.kill()
    log = (folder / "ngspice.log").read_text(errors="replace") if (folder / "ngspice.log").exists() else ""
    log += out + err
    bad = next(_FATAL.finditer(log), None)
    line = ""
    if bad:
        start = log.rfind("\n", 0, bad.start()) + 1
        end = log.find("\n", bad.end())
        line = log[start:end if end >= 0 else None].strip()
    if proc.returncode != 0:
        said = f": {line!r}" if line else ""
        raise SimulationError(f"ngspice exited {proc.returncode}{said} in {folder}:\n{log_tail(log)}")
    if bad:
        raise SimulationError(f"ngspice reported {line!r} in {folder}:\n{log_tail(log)}")
    return log


def run_deck(deck: str, kit: Kit, *, measures: list[str] = (), outputs: list[str] = (),
             name: str = "run", extra_files: dict[str, str] | None = None,
             cache: Path | None = None, prune_failed: bool = True) -> RunResult:
    """Run one rendered deck (single-threaded) in a folder of its own, or replay it.

    ``outputs`` are file names the deck writes (wrdata); ``measures`` are ngspice
    measure names that must appear in its log. ``extra_files`` are written beside the
    deck and hashed with it. A failed run's folder moves to failed/ and the error names it
    (its ``folder``); ``prune_failed`` False leaves the pruning of failed/ to the caller
    (run_many, which keeps the folder its error line names). A cache that cannot be
    written raises CacheWriteError naming the cache and the run folder.
    """
    if "set num_threads=1" not in deck:
        raise SimulationError(f"deck {name} does not say 'set num_threads=1'")
    key = deck_key(deck, kit, extra_files)
    root = cache or cache_root()
    entry = root / key[:2] / key
    manifest = entry / "manifest.json"
    if manifest.exists():
        return _load_entry(entry, key, name)
    try:
        for d in (root, root / key[:2], root / "work"):
            d.mkdir(parents=True, exist_ok=True)
        # a run folder lives under work/ until it is complete: an interrupted run never looks like an entry
        work = Path(tempfile.mkdtemp(prefix=f"{name}-", dir=root / "work"))
    except OSError as exc:
        raise _unwritable(root, exc, Path(exc.filename) if exc.filename else root) from exc
    try:
        try:
            for fname, text in (extra_files or {}).items():
                (work / fname).write_text(text)
            (work / "deck.sp").write_text(deck)
            shutil.copy(kit.spiceinit, work / ".spiceinit")
        except OSError as exc:
            raise _unwritable(root, exc, work) from exc
        c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = _run_ngspice(work, kit)
        c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_s = (c1.ru_utime + c1.ru_stime) - (c0.ru_utime + c0.ru_stime)
        if _no_space_left(work):
            raise _unwritable(root, "no space left on its file system, so what ngspice wrote may be cut short", work)
        meas = parse_measures(log, list(measures))
        files = {}
        for o in outputs:
            p = work / o
            if not p.is_file() or p.stat().st_size == 0:
                raise SimulationError(f"ngspice wrote no {o} in {work}:\n{log_tail(log)}")
            data = p.read_bytes()
            if not data.endswith(b"\n"):      # wrdata ends every row with a newline
                raise SimulationError(f"ngspice's {o} ends in the middle of a row (cut short) in {work}")
            files[o] = _sha(data)
        try:
            (work / "measures.json").write_text(json.dumps(meas, indent=1))
            _write_manifest(work, {"name": name, "key": key, "measures": meas, "outputs": sorted(files)})
            os.rename(work, entry)
        except OSError as exc:
            if not (entry / MANIFEST).exists():
                raise _unwritable(root, exc, work) from exc
            shutil.rmtree(work, ignore_errors=True)   # another worker finished the same deck first
        res = _load_entry(entry, key, name, cached=False)
        res.cpu_s = cpu_s
        return res
    except BaseException as exc:
        failed = root / "failed" / f"{name}-{key[:12]}"
        if work.exists():
            try:
                shutil.rmtree(failed, ignore_errors=True)
                failed.parent.mkdir(parents=True, exist_ok=True)
                os.rename(work, failed)
            except OSError:
                failed = work       # it cannot move (a full disk): it stays under work/, never an entry
            if prune_failed and failed != work:
                _prune_failed(failed.parent)
        if isinstance(exc, (SimulationError, CacheWriteError)):
            # the run folder moved: name the one that keeps the deck and the log
            msg = str(exc)
            if str(work) in msg:
                msg = msg.replace(str(work), str(failed))
            else:
                head, _, rest = msg.partition("\n")
                msg = f"{head} in {failed}" + (f"\n{rest}" if rest else "")
            err = type(exc)(msg)
            err.folder = failed
            raise err from (exc.__cause__ if isinstance(exc, CacheWriteError) else None)
        raise


MANIFEST, MANIFEST_SUM = "manifest.json", "manifest.sha256"


def _write_manifest(folder: Path, man: dict) -> None:
    """The manifest lists a checksum of every file of the entry; its own checksum sits
    beside it, so that no number of an entry can change unseen."""
    man = dict(man, files={p.name: _sha(p.read_bytes()) for p in sorted(folder.iterdir())
                           if p.is_file() and p.name not in (MANIFEST, MANIFEST_SUM)})
    text = json.dumps(man, indent=1)
    (folder / MANIFEST).write_text(text)
    (folder / MANIFEST_SUM).write_text(_sha(text.encode()) + "\n")


def _prune_failed(folder: Path, keep: tuple[Path, ...] = ()) -> None:
    """failed/ down to its newest FAILED_KEPT run folders, and the folders in keep."""
    try:
        runs = sorted((p for p in folder.iterdir() if p.is_dir()), key=lambda p: p.stat().st_mtime, reverse=True)
    except OSError:                 # gone, or pruned by another process at the same time
        return
    for old in runs[FAILED_KEPT:]:
        if old not in keep:
            shutil.rmtree(old, ignore_errors=True)


def _load_entry(entry: Path, key: str, name: str, cached: bool = True) -> RunResult:
    try:
        text = (entry / MANIFEST).read_bytes()
        if (entry / MANIFEST_SUM).read_text().strip() != _sha(text):
            raise ValueError("its manifest does not match its checksum")
        man = json.loads(text)
        if man["key"] != key:
            raise ValueError("its key does not match its folder")
        for fname, digest in man["files"].items():
            if _sha((entry / fname).read_bytes()) != digest:
                raise ValueError(f"file {fname} does not match its checksum")
        meas = {k: float(v) for k, v in man["measures"].items()}
        if json.loads((entry / "measures.json").read_text()) != man["measures"]:
            raise ValueError("measures.json and the manifest disagree")
        outs = {o: entry / o for o in man["outputs"]}
        missing = [o for o in outs if o not in man["files"]]
        if missing:
            raise ValueError(f"output {missing[0]} has no checksum")
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as exc:
        raise CacheError(f"cache entry {entry} (run {name}) is damaged: {exc}; "
                         f"`zavsat cache clean` removes it") from None
    return RunResult(key, entry, meas, outs, cached)


def cache_entries(root: Path) -> list[Path]:
    """Every folder of the cache that holds, or should hold, one run (failed/ aside)."""
    root = Path(root)
    if not root.is_dir():
        return []
    return sorted(p for shard in root.iterdir() if shard.is_dir() and len(shard.name) == 2
                  for p in shard.iterdir() if p.is_dir())


def verify_cache(root: Path) -> tuple[int, list[tuple[Path, str]]]:
    """(good entries, [(folder, what is wrong)]) over the whole cache."""
    good, bad = 0, []
    for entry in cache_entries(root):
        if not (entry / MANIFEST).exists():
            bad.append((entry, "incomplete: a run that never finished"))
            continue
        try:
            _load_entry(entry, entry.name, entry.name)
            good += 1
        except CacheError as exc:
            bad.append((entry, str(exc).split(" is damaged: ", 1)[-1].split("; `zavsat", 1)[0]))
    return good, bad


def clean_cache(root: Path) -> list[Path]:
    """Remove the damaged and incomplete entries, the failed run folders and the folders
    of interrupted runs (work/); return them."""
    _, bad = verify_cache(root)
    removed = [p for p, _ in bad]
    for sub in ("failed", "work"):
        if (Path(root) / sub).is_dir():
            removed += sorted(p for p in (Path(root) / sub).iterdir())
    for p in removed:
        shutil.rmtree(p, ignore_errors=True)
    return removed


def _job(args):
    """One job of run_many: failed/ is pruned by run_many once every job has ended, so the
    folder its error line names is never pruned by another job's failure."""
    deck, kit, kw = args
    return run_deck(deck, kit, **kw, prune_failed=False)


def workers() -> int:
    n = os.environ.get("ZAVSAT_JOBS")
    return max(1, int(n)) if n else max(1, os.cpu_count() or 1)


def scheduler_address() -> str | None:
    return SCHEDULER["address"] or os.environ.get("ZAVSAT_SCHEDULER") or None


_CLIENTS: dict = {}


def _run_distributed(jobs, address: str, done) -> None:
    """The same jobs on a Dask distributed cluster: each worker runs ngspice in a run
    folder of its own and keeps results in the same cache, which must sit on a file
    system every worker sees (the cache folder is passed with each job)."""
    try:
        from distributed import Client
    except ImportError:
        raise SimulationError("a scheduler was given, but the 'distributed' package is not installed") from None
    client = _CLIENTS.get(address)
    if client is None:
        try:
            client = _CLIENTS[address] = Client(address, timeout="10s")
        except OSError as exc:
            raise SimulationError(f"cannot reach the Dask scheduler at {address}: {exc}") from None
    root = str(cache_root())
    futs = client.map(_job, [(d, k, dict(kw, cache=Path(kw.get("cache") or root))) for d, k, kw in jobs],
                      pure=False)
    try:
        _collect(futs, done)
    except BaseException:
        client.cancel(futs)
        raise


def _collect(futs, done) -> None:
    """Each future's result, or its failure, in order (the others still run to their end)."""
    for f in futs:
        try:
            done(f.result())
        except Exception as exc:
            done(exc)


def close_distributed() -> None:
    """Close the clients of the Dask schedulers this process has used."""
    while _CLIENTS:
        _, client = _CLIENTS.popitem()
        client.close()


def _worker_init() -> None:
    """A pool worker leads a process group of its own: a terminal's Ctrl-C reaches the
    main process only, which then ends each worker together with its ngspice."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    os.setpgid(0, 0)


# the process pools and ngspice runs of this process, for stop_now
ACTIVE: dict[str, set] = {"pools": set(), "children": set()}


def stop_now(signum=None, frame=None) -> None:
    """The command line's Ctrl-C: end every pool worker with its ngspice and every
    ngspice of this process, say so in one line and exit 130 at once. Completed runs are
    in the cache already; a partial one sits under work/ and never enters it."""
    import sys
    for pool in list(ACTIVE["pools"]):
        for proc in list(getattr(pool, "_processes", {}).values()):
            try:
                os.killpg(proc.pid, signal.SIGKILL)
            except (ProcessLookupError, PermissionError):
                pass
    for child in list(ACTIVE["children"]):
        try:
            child.kill()
        except OSError:
            pass
    sys.stderr.write("zavsat: interrupted; completed runs stay in the cache\n")
    sys.stderr.flush()
    os._exit(130)


def _abort(pool: ProcessPoolExecutor, futs) -> None:
    for f in futs:
        f.cancel()
    for proc in list(getattr(pool, "_processes", {}).values()):
        try:
            os.killpg(proc.pid, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass
    pool.shutdown(wait=False, cancel_futures=True)


def _progress(total: int, stage: str):
    """A progress bar on stderr when it is a terminal: stage, done/total, cache replays."""
    import sys
    if PROGRESS["quiet"] or total < 2 or not sys.stderr.isatty():
        return None
    from tqdm import tqdm
    return tqdm(total=total, desc=stage, unit="run", file=sys.stderr, leave=False, dynamic_ncols=True)


def _stage(jobs) -> str:
    name = jobs[0][2].get("name", "ngspice") if jobs else "ngspice"
    return re.split(r"[-_]", name, maxsplit=1)[0]


def _in_pool(fn, items: list, done, n: int) -> None:
    """fn over items in a local process pool of n workers, each result (or its failure) to
    done, in order. Ctrl-C or any error ends the workers, with their ngspice, at once."""
    pool = ProcessPoolExecutor(max_workers=n, initializer=_worker_init)
    ACTIVE["pools"].add(pool)
    futs: list = []
    try:
        futs += [pool.submit(fn, x) for x in items]
        _collect(futs, done)
    except BaseException:
        _abort(pool, futs)
        raise
    finally:
        ACTIVE["pools"].discard(pool)
    pool.shutdown()


def map_local(fn, items: list) -> list:
    """fn over items in a local process pool sized like run_many's (no Dask): the device
    fits, which are pure numpy and deterministic. Order is kept; every item runs to its
    end before the first failure is raised; Ctrl-C ends the workers as run_many's."""
    items = list(items)
    results: list = []
    n = min(workers(), len(items))
    if n > 1:
        _in_pool(fn, items, results.append, n)
    else:
        for x in items:
            try:
                results.append(fn(x))
            except Exception as exc:  # collected, raised after the others
                results.append(exc)
    errors = [r for r in results if isinstance(r, Exception)]
    if errors:
        raise errors[0]
    return results


def run_many(jobs: list[tuple[str, Kit, dict]], stage: str | None = None) -> list[RunResult]:
    """Run decks in a process pool sized from the machine's cores; order is kept.

    Every job runs to its end before the first failure is raised, so nothing already
    computed is lost. On Ctrl-C the pending jobs are cancelled and the running ones end
    with their ngspice at once; completed runs stay in the cache, partial ones never
    enter it."""
    if not jobs:
        return []
    n = min(workers(), len(jobs))
    bar = _progress(len(jobs), stage or _stage(jobs))
    results: list = []

    def done(r):
        results.append(r)
        if bar is not None:
            bar.update(1)
            bar.set_postfix_str(f"{sum(1 for x in results if isinstance(x, RunResult) and x.cached)} from the cache")

    address = scheduler_address()
    try:
        if address:
            _run_distributed(jobs, address, done)
        elif n == 1:
            for j in jobs:
                try:
                    done(_job(j))
                except Exception as exc:  # collected, raised after the others
                    done(exc)
        else:
            _in_pool(_job, jobs, done, n)
    finally:
        if bar is not None:
            bar.close()
    STATS["runs"] += len(results)
    STATS["cached"] += sum(1 for r in results if isinstance(r, RunResult) and r.cached)
    STATS["cpu_s"] += sum(r.cpu_s for r in results if isinstance(r, RunResult))
    errors = [r for r in results if isinstance(r, Exception)]
    if errors:
        # the jobs leave failed/ unpruned: prune it now, keeping the run folder the error names
        named = getattr(errors[0], "folder", None)
        for root in {Path(kw.get("cache") or cache_root()) for _, _, kw in jobs}:
            if (root / "failed").is_dir():
                _prune_failed(root / "failed", keep=(named,) if named else ())
        if len(errors) > 1:
            first = str(errors[0]).strip().splitlines()[0] if str(errors[0]).strip() else type(errors[0]).__name__
            raise SimulationError(f"{len(errors)} of {len(jobs)} runs failed; the first: {first}\n{errors[0]}") \
                from errors[0]
        raise errors[0]
    return results
