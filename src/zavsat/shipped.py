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
    median_gate, upper_gate = shipped_gates(cfg, cell, what, tuple(names), mine, ref)
    return ShippedComparison(cell, kinds, mine, ref, median_gate, upper_gate, tuple(names))


def shipped_gates(cfg: Config, cell: str, what: str, names: tuple[str, ...], mine, ref
                  ) -> tuple[gates.Gate, gates.Gate]:
    """The two gates of one cell at the shipped corner over every shipped point, ours
    (mine) and the shipped tables' (ref), each (arc and kind, slew, load) in ns on
    cfg.input_slew_ns x cfg.load_pf, row k named names[k]:
    - the median |ours - shipped| / shipped against limits.shipped_median_rel_plain;
    - the plain-netlist bound, max ours/shipped against limits.shipped_plain_upper_ratio,
      with the point where the maximum is.
    Both fail, never pass, when the two arrays differ in shape, are empty or hold a
    number that is not finite, or when gates.py refuses them (ValueError)."""
    lim = cfg.limits
    mine, ref = np.asarray(mine, float), np.asarray(ref, float)
    m_name = f"shipped-corner median |error| of {cell} {what} (plain netlist)"
    u_name = f"plain-netlist bound: max ours/shipped of {cell} {what}"
    shape = (len(names), len(cfg.input_slew_ns), len(cfg.load_pf))
    # gates.py refuses none, NaN and a different count; the shape it does not see
    why = f"ours {mine.shape}, shipped {ref.shape}, points {shape}" \
        if mine.shape != ref.shape or mine.shape != shape else ""
    out = []
    for name, limit, judge in ((m_name, lim.shipped_median_rel_plain, gates.median_rel),
                               (u_name, lim.shipped_plain_upper_ratio, gates.upper_ratio)):
        try:
            g = judge(mine, ref, limit, name)
        except ValueError as exc:
            out.append(gates.Gate(name, float("nan"), limit, False,
                                  f"(cannot be judged: {exc}" + (f"; {why})" if why else ")")))
            continue
        if why:
            out.append(gates.Gate(g.name, g.measured, g.limit, False, f"(cannot be judged: {why})"))
        elif judge is gates.upper_ratio:
            # where the maximum of ours/shipped is
            k, i, j = np.unravel_index(int(np.argmax(mine / ref)), mine.shape)
            where = (f"(max at {names[k]}, slew {cfg.input_slew_ns[i]:g} ns, load {cfg.load_pf[j]:g} pF: "
                     f"ours {mine[k, i, j]:.6g} ns, shipped {ref[k, i, j]:.6g} ns)")
            out.append(gates.Gate(g.name, g.measured, g.limit, g.ok, f"{g.detail} {where}".strip()))
        else:
            out.append(g)
    median_gate, upper_gate = out
    return median_gate, upper_gate
