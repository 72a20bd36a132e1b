"""Stage 9: the shipped-corner bound. Our plain-netlist CK->Q tables at the shipped
typical corner against the shipped sg13g2 tables at the same points (the shipped file
is the reference here, never a source of our tables)."""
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
    ours: np.ndarray      # (kind, slew, load), ns
    shipped: np.ndarray
    median_gate: gates.Gate
    upper_gate: gates.Gate


def compare_shipped(cfg: Config, kit: Kit, cell: str | None = None) -> ShippedComparison:
    cell = cell or cfg.spine_flop
    c = cfg.shipped_corner
    header = read_header(kit.liberty(cfg.shipped_liberty))
    lib = read_liberty(kit.liberty(cfg.shipped_liberty))
    info = cell_info(cell)
    ours = arcs.run_flop_tables(cfg, kit, header, info, [Point(c.vdd_v, c.temperature_c)])[
        Point(c.vdd_v, c.temperature_c)]
    kinds = ("cell_rise", "cell_fall")
    ref = np.array([[[lookup(lib, cell, "Q", info.clock, k, s, l) for l in cfg.load_pf]
                     for s in cfg.input_slew_ns] for k in kinds])
    mine = np.array([ours.table(k) for k in kinds])
    lim = cfg.limits
    return ShippedComparison(cell, kinds, mine, ref,
                             gates.median_rel(mine, ref, lim.shipped_median_rel_plain,
                                              f"shipped-corner median |error| of {cell} CK->Q (plain netlist)"),
                             gates.upper_ratio(mine, ref, lim.shipped_plain_upper_ratio,
                                               f"plain-netlist bound: max ours/shipped of {cell} CK->Q"))
