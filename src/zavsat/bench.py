"""Benchmark of the library build (library.build_library): ngspice runs, CPU seconds and the cache's replay ratio,
printed as figures (never a timed test)."""
from __future__ import annotations

import contextlib
import os
import resource
import tempfile
import time
from pathlib import Path

from .config import Config
from .kit import Kit


def _cpu_children() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


@contextlib.contextmanager
def _environ(**values: str):
    """The environment variables set to values for the block, each given back its value
    before it (or unset again) afterwards, whatever the block raised."""
    saved = {k: os.environ.get(k) for k in values}
    os.environ.update(values)
    try:
        yield
    finally:
        for k, v in saved.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v


@contextlib.contextmanager
def _fresh_cache():
    """An empty simulation cache (a temporary folder as ZAVSAT_CACHE) for the block."""
    with tempfile.TemporaryDirectory() as cache, _environ(ZAVSAT_CACHE=cache):
        yield cache


def bench_library(cfg: Config, kit: Kit) -> dict:
    from . import library
    with _fresh_cache() as cache, tempfile.TemporaryDirectory() as out:
        figures = {}
        for label in ("fresh", "replay"):
            c0, w0 = _cpu_children(), time.perf_counter()
            library.build_library(cfg, kit, Path(out) / label)
            figures[f"{label}_wall_s"] = time.perf_counter() - w0
            figures[f"{label}_cpu_s"] = _cpu_children() - c0
            if label == "fresh":
                figures["ngspice_runs"] = sum(1 for p in Path(cache).glob("*/*/manifest.json"))
        figures["replay_over_fresh_wall"] = figures["replay_wall_s"] / figures["fresh_wall_s"]
        figures["cpu_s_per_run"] = figures["fresh_cpu_s"] / max(1, figures["ngspice_runs"])
    return figures


def bench_steps(cfg: Config, kit: Kit, old_step_ps: float = 1.0) -> dict:
    """ngspice runs and CPU seconds of the anchors and the held-out grid (the anchor deck
    and the independent deck) at the old and the configured maximum step, each in a fresh
    cache, and their ratio."""
    import dataclasses

    from .characterise import arcs
    from .calculator import heldout
    from .reference import flops
    from .tables import Point
    from .cells import cell_info
    from .libheader import read_header
    from .sim.runner import STATS
    header = read_header(kit.liberty(cfg.shipped_liberty))
    info = cell_info(cfg.lead_flop)
    anchors = [Point(v, t) for v, t in cfg.anchor_corners]
    grid = heldout.grid_points(cfg)
    figures = {}
    for label, step in (("old", old_step_ps), ("new", cfg.max_step_ps)):
        c = dataclasses.replace(cfg, max_step_ps=step)
        with _fresh_cache():
            r0, c0, w0 = STATS["runs"], _cpu_children(), time.perf_counter()
            arcs.run_flop_tables(c, kit, header, info, anchors)
            flops.check_flop(c, kit, header, info, grid)
            figures[f"{label}_step_ps"] = step
            figures[f"{label}_ngspice_runs"] = STATS["runs"] - r0
            figures[f"{label}_cpu_s"] = _cpu_children() - c0
            figures[f"{label}_wall_s"] = time.perf_counter() - w0
    figures["new_over_old_cpu"] = figures["new_cpu_s"] / figures["old_cpu_s"]
    return figures


def distributed_sample(cfg: Config, kit: Kit):
    """The fixed sample of the distributed benchmark and test: the flop's CK->Q tables
    at its first two anchors."""
    from .characterise import arcs
    from .cells import cell_info
    from .libheader import read_header
    from .tables import Point
    header = read_header(kit.liberty(cfg.shipped_liberty))
    pts = [Point(v, t) for v, t in cfg.anchor_corners[:2]]
    return arcs.run_flop_tables(cfg, kit, header, cell_info(cfg.lead_flop), pts)


def bench_distributed(cfg: Config, kit: Kit, workers: int = 2) -> dict:
    """Runs, ngspice CPU seconds and wall time of the same sample on the local pool and on
    a Dask LocalCluster of `workers` single-threaded worker processes, each in a fresh cache."""
    from distributed import LocalCluster

    from .sim.runner import SCHEDULER, STATS, close_distributed
    figures = {}
    try:
        with _environ(ZAVSAT_JOBS=str(workers)), LocalCluster(n_workers=workers, threads_per_worker=1,
                                                            processes=True, dashboard_address=None) as cluster:
            for label, address in (("local_pool", None), ("local_cluster", cluster.scheduler_address)):
                with _fresh_cache():
                    SCHEDULER["address"] = address
                    r0, c0, w0 = STATS["runs"], STATS["cpu_s"], time.perf_counter()
                    distributed_sample(cfg, kit)
                    figures[f"{label}_ngspice_runs"] = STATS["runs"] - r0
                    figures[f"{label}_cpu_s"] = STATS["cpu_s"] - c0
                    figures[f"{label}_wall_s"] = time.perf_counter() - w0
            close_distributed()
    finally:
        SCHEDULER["address"] = None
    figures["cluster_over_pool_wall"] = figures["local_cluster_wall_s"] / figures["local_pool_wall_s"]
    return figures


# the fixed sample of the stored-state edges (tests/test_stored_state.py and `zavsat bench
# --stored-state`): one arc of each kind of direct deck, (kind, cell, related pin, output);
# a combinational cell's every arc
STORED_STATE_SAMPLE = (("flop", "sg13g2_dfrbp_1", "CLK", "Q"), ("latch", "sg13g2_dlhq_1", "GATE", "Q"),
                       ("transparent", "sg13g2_dlhq_1", "D", "Q"), ("clock_gate", "sg13g2_slgcp_1", "CLK", "GCLK"),
                       ("combinational", "sg13g2_nand2_1", "", ""))


def sample_corners(cfg: Config) -> list:
    """The slowest and the fastest corner of the held-out grid: its lowest supply at its highest
    temperature, its highest supply at its lowest temperature."""
    from .tables import Point
    return [Point(min(cfg.heldout.vdd_v), max(cfg.heldout.temperature_c)),
            Point(max(cfg.heldout.vdd_v), min(cfg.heldout.temperature_c))]


def sample_tables(cfg: Config, kit: Kit, header, kind: str, cell: str, related: str, out: str, points,
                  stored_state: bool) -> list:
    """The tables of one arc of STORED_STATE_SAMPLE (a combinational cell's every arc) at each
    point, run with stored-state edges or with the full stimulus: [ArcTable, ...] in a fixed order."""
    from .characterise import arcs
    from .cells import cell_info
    info = cell_info(cell)
    if kind == "flop":
        tabs = arcs.run_flop_tables(cfg, kit, header, info, points, out, stored_state=stored_state)
        return [tabs[p] for p in points]
    if kind == "combinational":
        return [t for p in points for t in arcs.comb_tables(cfg, kit, header, info, p, stored_state)]
    spec = next(s for s in arcs.level_arcs(info) if (s.related, s.out) == (related, out))
    tabs = arcs.run_level_tables(cfg, kit, header, info, spec, points, stored_state=stored_state)
    return [tabs[p] for p in points]


def bench_stored_state(cfg: Config, kit: Kit) -> dict:
    """ngspice CPU seconds per table point of STORED_STATE_SAMPLE at sample_corners on the
    configured grid, with the full stimulus and with stored-state edges, each in a fresh cache,
    and their ratio, per kind of deck and over the whole sample; and the stored-state sessions
    that ran the full stimulus again (stored_state.FALLBACKS), their CPU in the stored figure."""
    from .sim import stored_state as ss
    from .libheader import read_header
    from .sim.runner import STATS
    header = read_header(kit.liberty(cfg.shipped_liberty))
    points = sample_corners(cfg)
    figures: dict = {}
    total = {"full": 0.0, "stored": 0.0, "points": 0}
    for kind, cell, related, out in STORED_STATE_SAMPLE:
        for label, stored in (("full", False), ("stored", True)):
            with _fresh_cache():
                c0, r0, f0 = STATS["cpu_s"], STATS["cached"], ss.FALLBACKS["sessions"]
                tabs = sample_tables(cfg, kit, header, kind, cell, related, out, points, stored)
                if STATS["cached"] != r0:
                    raise RuntimeError(f"bench {kind}: a run was replayed from a fresh cache")
                cpu = STATS["cpu_s"] - c0
                if stored:
                    figures[f"{kind}_fallback_sessions"] = ss.FALLBACKS["sessions"] - f0
            n = sum(t.cell_rise.size for t in tabs)
            figures[f"{kind}_{label}_cpu_s_per_point"] = cpu / n
            total[label] += cpu
        total["points"] += n
        figures[f"{kind}_full_over_stored"] = (figures[f"{kind}_full_cpu_s_per_point"]
                                               / figures[f"{kind}_stored_cpu_s_per_point"])
    figures["all_full_cpu_s_per_point"] = total["full"] / total["points"]
    figures["all_stored_cpu_s_per_point"] = total["stored"] / total["points"]
    figures["all_full_over_stored"] = total["full"] / total["stored"]
    return figures
