"""Stage 9: the shipped-corner bound. Our plain-netlist tables at the shipped typical
corner against the shipped sg13g2 tables at the same points (the shipped file is the
reference here, never a source of our tables): a flop's CLK->Q, every arc of a latch
(enable->Q, D->Q) and of a clock gate (CLK->GCLK)."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import arcs, gates
from .tables import Point
from .cells import cell_info
from .config import Config
from .kit import Kit
from .libheader import read_header
from .liberty import lookup, read_liberty


@dataclass
class ShippedComparison:
    cell: str
    kinds: tuple[str, ...]
    ours: np.ndarray      # (arc and kind, slew, load), ns
    shipped: np.ndarray
    median_gate: gates.Gate
    upper_gate: gates.Gate
    arcs: tuple[str, ...] = ()      # "related->pin kind" of each row of ours and shipped


def compare_shipped(cfg: Config, kit: Kit, cell: str | None = None) -> ShippedComparison:
    cell = cell or cfg.spine_flop
    c = cfg.shipped_corners[cfg.shipped_corner.name]
    if c.process != cfg.process:
        raise ValueError(f"shipped corner {c.name} is at process {c.process}; this release simulates {cfg.process}")
    p = Point(c.vdd_v, c.temperature_c)
    header = read_header(kit.liberty(c.liberty))
    lib = read_liberty(kit.liberty(c.liberty))
    info = cell_info(cell)
    if info.kind == "flop":
        tables = [arcs.run_flop_tables(cfg, kit, header, info, [p])[p]]
    else:
        tables = [arcs.run_level_tables(cfg, kit, header, info, spec, [p])[p] for spec in arcs.level_arcs(info)]
    kinds = ("cell_rise", "cell_fall")
    names, mine, ref = [], [], []
    for t in tables:
        for k in kinds:
            names.append(f"{t.related_pin}->{t.pin} {k}")
            mine.append(t.table(k))
            ref.append([[lookup(lib, cell, t.pin, t.related_pin, k, s, l) for l in cfg.load_pf]
                        for s in cfg.input_slew_ns])
    mine, ref = np.array(mine), np.array(ref)
    what = " and ".join(sorted({f"{t.related_pin}->{t.pin}" for t in tables}))
    lim = cfg.limits
    return ShippedComparison(cell, kinds, mine, ref,
                             gates.median_rel(mine, ref, lim.shipped_median_rel_plain,
                                              f"shipped-corner median |error| of {cell} {what} (plain netlist)"),
                             gates.upper_ratio(mine, ref, lim.shipped_plain_upper_ratio,
                                               f"plain-netlist bound: max ours/shipped of {cell} {what}"),
                             tuple(names))
