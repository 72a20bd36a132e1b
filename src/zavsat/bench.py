"""Benchmark of the spine: ngspice runs, CPU seconds and the cache's replay ratio,
printed as figures (never a timed test)."""
from __future__ import annotations

import resource
import tempfile
import time
from pathlib import Path

from .config import Config
from .kit import Kit


def _cpu_children() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def bench_spine(cfg: Config, kit: Kit) -> dict:
    import os

    from . import spine
    with tempfile.TemporaryDirectory() as cache, tempfile.TemporaryDirectory() as out:
        os.environ["ZAVSAT_CACHE"] = cache
        figures = {}
        for label in ("fresh", "replay"):
            c0, w0 = _cpu_children(), time.perf_counter()
            spine.run_spine(cfg, kit, Path(out) / label)
            figures[f"{label}_wall_s"] = time.perf_counter() - w0
            figures[f"{label}_cpu_s"] = _cpu_children() - c0
            if label == "fresh":
                figures["ngspice_runs"] = sum(1 for p in Path(cache).glob("*/*/manifest.json"))
        figures["replay_over_fresh_wall"] = figures["replay_wall_s"] / figures["fresh_wall_s"]
        figures["cpu_s_per_run"] = figures["fresh_cpu_s"] / max(1, figures["ngspice_runs"])
    return figures
