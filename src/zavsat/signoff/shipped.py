"""Stage 9: the shipped-corner bound. Our plain-netlist tables at the shipped typical
corner against the shipped sg13g2 tables at the same points (the shipped file is the
reference here, never a source of our tables): every arc written, each delay and each
transition table, one median gate and one plain-netlist bound per arc. The sequential
arcs (a flop's CLK->Q and CLK->Q_N through the data path its table stands for, a latch's
enable->Q and D->Q, a clock gate's CLK->GCLK) are simulated directly by the same decks
that anchor the calculator; the cells characterised directly at the use corner (the path
gate, the inverter, the buffer) by theirs."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..characterise import arcs
from .. import gates
from ..tables import ArcTable, Point
from ..cells import cell_info
from ..config import Config
from ..kit import Kit
from ..libheader import read_header
from ..liberty.reader import Group, read_liberty, table_values

KINDS = ArcTable.KINDS


@dataclass
class ShippedComparison:
    label: str            # the arc: "cell related->pin [when cond]", as the Liberty file and UNMET.md name it
    cell: str
    kinds: tuple[str, ...]
    ours: np.ndarray      # (kind, slew, load), ns
    shipped: np.ndarray
    median_gate: gates.Gate
    upper_gate: gates.Gate
    arcs: tuple[str, ...] = ()      # "related->pin kind" of each row of ours and shipped
    slews_ns: tuple[float, ...] = ()  # the points compared (shipped_grid: the shipped group's own indices)
    loads_pf: tuple[float, ...] = ()


def shipped_group(lib: Group, cell: str, pin: str, related: str, when: str = "") -> Group:
    """The shipped timing group of related->pin whose condition is when; a conditioned arc
    of ours (a scan flop's D path, "!SCE") that the shipped file carries only as its
    unconditioned group (its default arc) takes that one. A delay arc only (rising_edge,
    falling_edge or combinational); none is a KeyError naming the arc."""
    found = [t for t in lib.one("cell", cell).one("pin", pin).find("timing")
             if t.attrs.get("related_pin") == related
             and t.attrs.get("timing_type", "combinational") in ("rising_edge", "combinational", "falling_edge")]
    for want in (when, ""):
        for t in found:
            if t.attrs.get("when", "") == want:
                return t
    raise KeyError(f"{cell}: no shipped timing arc {related}->{pin}" + (f" when {when}" if when else ""))


def shipped_values(cfg: Config, lib: Group, cell: str, pin: str, related: str, when: str = "") -> np.ndarray:
    """The shipped tables of one arc, (kind, slew, load) in ns, at our grid's slews and loads,
    which are shipped index values: exactly on the grid, never interpolated; a slew or load
    that is not a shipped index is a KeyError naming the indices."""
    from ..liberty.reader import table_at, time_scale_ns
    t = shipped_group(lib, cell, pin, related, when)
    scale = time_scale_ns(lib)
    return np.array([[[table_at(t.one(kind), s, c, f"{cell} {related}->{pin} {kind}") * scale for c in cfg.load_pf]
                      for s in cfg.input_slew_ns] for kind in KINDS])


def compare_table(cfg: Config, lib: Group, ours: ArcTable, label: str, when: str) -> ShippedComparison:
    """One arc of ours (a table at the shipped corner) against the shipped file's group
    (shipped_group with when): the arc's two gates over its four kinds."""
    names = tuple(f"{ours.related_pin}->{ours.pin} {k}" for k in KINDS)
    mine = np.array([ours.table(k) for k in KINDS], float)
    try:
        ref = shipped_values(cfg, lib, ours.cell, ours.pin, ours.related_pin, when)
    except (KeyError, ValueError, IndexError) as exc:
        ref = np.full_like(mine, np.nan)
        m, u = shipped_gates(cfg, label, names, mine, ref)
        why = f"(cannot be judged: {exc.args[0] if exc.args else exc})"
        return ShippedComparison(label, ours.cell, KINDS, mine, ref,
                                 gates.Gate(m.name, float("nan"), m.limit, False, why),
                                 gates.Gate(u.name, float("nan"), u.limit, False, why), names,
                                 tuple(cfg.input_slew_ns), tuple(cfg.load_pf))
    m, u = shipped_gates(cfg, label, names, mine, ref)
    return ShippedComparison(label, ours.cell, KINDS, mine, ref, m, u, names, tuple(cfg.input_slew_ns),
                             tuple(cfg.load_pf))


def shipped_grid(cfg: Config, lib: Group, cell: str, pin: str, related: str, when: str = ""
                 ) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """The points of one arc's comparison: the first len(cfg.input_slew_ns) slews and the
    first len(cfg.load_pf) loads of the shipped group's own indices. For a cell of unit
    drive they are our grid's; a stronger cell's loads scale with its drive (sg13g2_dfrbp_2:
    0.001 and 0.0468 pF), and ours are simulated there. Kinds of the group on different
    indices are refused (KeyError)."""
    t = shipped_group(lib, cell, pin, related, when)
    idx = {tuple(tuple(x) for x in table_values(t.one(k))[:2]) for k in KINDS}
    if len(idx) != 1:
        raise KeyError(f"{cell} {related}->{pin}: the shipped kinds lie on {len(idx)} different grids")
    i1, i2 = idx.pop()
    n, m = len(cfg.input_slew_ns), len(cfg.load_pf)
    if len(i1) < n or len(i2) < m:
        raise KeyError(f"{cell} {related}->{pin}: the shipped grid is {len(i1)} x {len(i2)}, ours {n} x {m}")
    return tuple(float(x) for x in i1[:n]), tuple(float(x) for x in i2[:m])


def compare_arcs(cfg: Config, kit: Kit, written: list, direct_cells: list[str] = ()) -> list[ShippedComparison]:
    """Every arc written at the shipped typical corner (cfg.shipped_corner), on the shipped
    group's own first indices (shipped_grid): written holds the calculator's arcs
    (library.FlopArc: info, out, path, related, label, predicted.when); direct_cells the cells
    characterised directly, every arc of each."""
    from dataclasses import replace
    c = cfg.shipped_corners[cfg.shipped_corner.name]
    if c.process != cfg.process:
        raise ValueError(f"shipped corner {c.name} is at process {c.process}; this release simulates {cfg.process}")
    p = Point(c.vdd_v, c.temperature_c)
    header = read_header(kit.liberty(c.liberty))
    lib = read_liberty(kit.liberty(c.liberty))
    out = []

    def on_grid(cell, pin, related, when):
        slews, loads = shipped_grid(cfg, lib, cell, pin, related, when)
        return replace(cfg, input_slew_ns=slews, load_pf=loads)

    for fa in written:
        info, when = fa.info, fa.predicted.when
        at = on_grid(info.name, fa.out, fa.related, when)
        if info.kind == "flop":
            t = arcs.run_flop_tables(at, kit, header, info, [p], fa.out, fa.path)[p]
        else:
            spec = next(s for s in arcs.level_arcs(info) if (s.related, s.out) == (fa.related, fa.out))
            t = arcs.run_level_tables(at, kit, header, info, spec, [p])[p]
        out.append(compare_table(at, lib, t, fa.label, when))
    for cell in direct_cells:
        info = cell_info(cell)
        grids = {shipped_grid(cfg, lib, cell, out, pin) for out in info.outputs for pin in info.inputs}
        if len(grids) != 1:
            raise KeyError(f"{cell}: the shipped arcs lie on {len(grids)} different grids")
        slews, loads = grids.pop()
        at = replace(cfg, input_slew_ns=slews, load_pf=loads)
        for t in arcs.run_comb_cell(at, kit, header, info, p).arcs:
            out.append(compare_table(at, lib, t, t.label, ""))
    return out


def shipped_gates(cfg: Config, label: str, names: tuple[str, ...], mine, ref) -> tuple[gates.Gate, gates.Gate]:
    """The two gates of one arc (label) at the shipped corner over every shipped point, ours
    (mine) and the shipped tables' (ref), each (kind, slew, load) in ns on
    cfg.input_slew_ns x cfg.load_pf, row k named names[k]:
    - the median |ours - shipped| / shipped against limits.shipped_median_rel_plain;
    - the plain-netlist bound, max ours/shipped against limits.shipped_plain_upper_ratio,
      with the point where the maximum is.
    Both fail, never pass, when the two arrays differ in shape, are empty or hold a
    number that is not finite, or when gates.py refuses them (ValueError)."""
    lim = cfg.limits
    mine, ref = np.asarray(mine, float), np.asarray(ref, float)
    m_name = f"shipped-corner median |error| of {label} (plain netlist)"
    u_name = f"plain-netlist bound: max ours/shipped of {label}"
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


def comparison_frame(found: list[ShippedComparison]):
    """Every point of every comparison as a table (frames.table): the arc, the kind, the slew
    and load (ns, pF) it was compared at, ours and the shipped value (ns), their ratio and
    our relative error, in the order of the comparisons, their kinds, slews and loads."""
    from .. import frames
    rows = []
    for x in found:
        for k, kind in enumerate(x.kinds):
            for i in range(x.ours.shape[1]):
                for j in range(x.ours.shape[2]):
                    ours, ref = float(x.ours[k, i, j]), float(x.shipped[k, i, j])
                    rows.append({"arc": x.label, "kind": kind, "slew_ns": float(x.slews_ns[i]),
                                 "load_pf": float(x.loads_pf[j]), "ours_ns": ours, "shipped_ns": ref,
                                 "ours_over_shipped": ours / ref, "rel_error": ours / ref - 1.0})
    return frames.table(rows, ["arc", "kind", "slew_ns", "load_pf", "ours_ns", "shipped_ns", "ours_over_shipped",
                               "rel_error"])
