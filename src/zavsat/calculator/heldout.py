"""The held-out gate on the spec's grid ([heldout]: every supply x every temperature),
against the independent deck on every table point of every kind, with the error
histograms per arc class (ARC_CLASSES, each with its four kinds) and their summary per
arc class, kind and temperature."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from .. import frames, gates
from ..tables import ArcTable, Point
from ..config import Config


ARC_CLASSES = ("flop CK->Q", "flop CK->Q_N", "latch enable->Q", "latch D->Q", "clock gate CLK->GCLK")


def arc_class(info, related: str, out: str) -> str:
    """The class of a sequential arc: a flop's clock to its first timed output (Q) or to its
    other (Q_N), a latch's enable or data to Q, a clock gate's clock to GCLK."""
    if info.kind == "flop":
        return ARC_CLASSES[0] if out == info.timed_outputs[0] else ARC_CLASSES[1]
    if info.kind == "latch":
        if related == info.enable:
            return ARC_CLASSES[2]
        if related == info.data:
            return ARC_CLASSES[3]
    if info.kind == "clock_gate" and related == info.clock:
        return ARC_CLASSES[4]
    raise ValueError(f"{info.name} {related}->{out}: no arc class for a {info.kind} arc from {related}")


def grid_points(cfg: Config) -> list[Point]:
    return [Point(v, t) for v in cfg.heldout.vdd_v for t in cfg.heldout.temperature_c]


class MissingReference(ValueError):
    """A table entry the held-out gate asked for has no finite reference value."""


def errors(pairs: dict, kind: str, entries=None):
    """(points, predicted, direct) flattened over the entries run, for one kind: every
    table entry, or the (slew index, load index) pairs of entries. Each of them must have a
    finite reference value at every point (MissingReference otherwise): a gate reads the
    sample it asked for, never a smaller one. A prediction and reference of different
    shapes, or an entry outside the table, is refused (ValueError)."""
    pts, pr, ck, missing = [], [], [], []
    for p, (a, b) in pairs.items():
        x, y = np.asarray(a.table(kind)), np.asarray(b.table(kind))
        if x.ndim != 2 or x.shape != y.shape:
            raise ValueError(f"{kind}: at {p.vdd_v:g} V {p.temperature_c:g} C the prediction is {x.shape} "
                             f"and the reference {y.shape}")
        ij = [(i, j) for i in range(x.shape[0]) for j in range(x.shape[1])] if entries is None else \
            [tuple(e) for e in entries]
        for i, j in ij:
            if not (0 <= i < x.shape[0] and 0 <= j < x.shape[1]):
                raise ValueError(f"{kind}: entry ({i}, {j}) is outside the {x.shape[0]} x {x.shape[1]} table")
            if not np.isfinite(y[i, j]):
                missing.append(f"{p.vdd_v:g} V {p.temperature_c:g} C entry ({i}, {j})")
                continue
            pts.append((p, i * x.shape[1] + j))
            pr.append(x[i, j])
            ck.append(y[i, j])
    if missing:
        raise MissingReference(f"{kind}: {len(missing)} reference entries missing, first at {missing[0]}")
    if not ck:
        raise MissingReference(f"{kind}: no held-out points")
    return pts, np.array(pr, float), np.array(ck, float)


def class_gates(cfg: Config, pairs: dict, label: str, arc: tuple[str, str, str] | None = None,
                entries=None) -> list[gates.Gate]:
    """One gate per arc class (cell_rise, cell_fall, rise_transition, fall_transition), over
    the entries run (every table entry, or those of entries); arc (cell, related pin, pin)
    picks a class's wider bound where the configuration has one. A missing reference entry,
    tables that do not match or a prediction that is not finite fails the gate."""
    out = []
    for kind in ArcTable.KINDS:
        name = f"heldout {label} {kind} over {len(pairs)} (VDD, T) points"
        try:
            pts, pr, ck = errors(pairs, kind, entries)
        except ValueError as exc:           # a missing reference entry, or tables that do not match
            out.append(gates.Gate(name, float("inf"), 1.0, False, f"({exc})"))
            continue
        rel = cfg.heldout_rel(*arc, kind) if arc else cfg.limits.heldout_worst_rel
        wider = f" (wider bound of the class: {rel:g})" if rel != cfg.limits.heldout_worst_rel else ""
        try:
            g = gates.worst_error(pr, ck, rel, cfg.limits.heldout_worst_abs_ns, f"{name}{wider}")
        except ValueError as exc:           # a prediction that is not finite: the class fails
            out.append(gates.Gate(f"{name}{wider}", float("inf"), 1.0, False, f"({exc})"))
            continue
        k = int(np.argmax(np.abs(pr - ck) / np.maximum(rel * np.abs(ck), cfg.limits.heldout_worst_abs_ns)))
        p, i = pts[k]
        out.append(gates.Gate(g.name, g.measured, g.limit, g.ok,
                              f"{g.detail} worst at {p.vdd_v:g} V, {p.temperature_c:g} C, table point {i}"))
    return out


def entries_run(pairs: dict) -> list[tuple[int, int]]:
    """The table entries the reference ran (finite at the first point)."""
    b = next(iter(pairs.values()))[1]
    y = np.asarray(b.cell_rise)
    return [(i, j) for i in range(y.shape[0]) for j in range(y.shape[1]) if np.isfinite(y[i, j])]


def worst_of(pts: list, rel) -> tuple[float, Point, int]:
    """The error of largest magnitude among rel (signed, as given), with its (VDD, T) point
    and table point from pts (the points of errors(), one per item of rel)."""
    rel = np.asarray(rel, float)
    if rel.size == 0 or rel.size != len(pts):
        raise ValueError(f"worst_of: {rel.size} errors against {len(pts)} points")
    k = int(np.argmax(np.abs(rel)))
    p, i = pts[k]
    return float(rel[k]), p, i


def summary(cfg: Config, pairs: dict) -> list[dict]:
    """Worst and RMS relative error per class and per temperature (and over all)."""
    lo, hi = cfg.model_temperature_range_c
    rows = []
    run = entries_run(pairs)
    for kind in ArcTable.KINDS:
        pts, pr, ck = errors(pairs, kind, run)
        rel = (pr - ck) / ck
        temps = np.array([p.temperature_c for p, _ in pts])
        for t in [None, *sorted(set(temps))]:
            sel = np.ones_like(rel, bool) if t is None else temps == t
            r = rel[sel]
            w, p, i = worst_of([x for x, s in zip(pts, sel) if s], r)
            rows.append({"class": kind, "temperature_c": "all" if t is None else f"{t:g}",
                         "extrapolated": "" if t is None else int(not lo <= t <= hi), "points": int(r.size),
                         "worst_rel": w, "rms_rel": float(np.sqrt(np.mean(r ** 2))),
                         "worst_at": f"{p.vdd_v:g} V {p.temperature_c:g} C #{i}"})
    return rows


def class_errors(arcs: list[tuple[str, dict]], kind: str) -> tuple[list, np.ndarray, list[str]]:
    """One kind's signed relative errors pooled over the arcs of a class (arcs: (label,
    held-out pairs)), each over the entries it ran. Returns (points, errors, labels): each
    point ((Point, table point), the index of its arc in labels), as worst_of reads them."""
    pts, rel, labels = [], [], []
    for n, (label, pairs) in enumerate(arcs):
        p_, pr, ck = errors(pairs, kind, entries_run(pairs))
        pts += [((p, i), n) for p, i in p_]
        rel.append((pr - ck) / ck)
        labels.append(label)
    if not pts:
        raise MissingReference(f"{kind}: no held-out arcs")
    return pts, np.concatenate(rel), labels


def class_summary(cfg: Config, classes: dict[str, list[tuple[str, dict]]]) -> list[dict]:
    """Worst and RMS relative error per arc class, kind and temperature (and over all),
    pooled over the arcs of each class that ran held-out points; the worst with its arc."""
    lo, hi = cfg.model_temperature_range_c
    rows = []
    for cls, arcs in classes.items():
        if not arcs:
            continue
        for kind in ArcTable.KINDS:
            pts, rel, labels = class_errors(arcs, kind)
            temps = np.array([p.temperature_c for (p, _), _ in pts])
            for t in [None, *sorted(set(temps))]:
                sel = np.ones_like(rel, bool) if t is None else temps == t
                chosen = [x for x, s_ in zip(pts, sel) if s_]
                w, (p, i), n = worst_of([(pi, n) for pi, n in chosen], rel[sel])
                rows.append({"arc_class": cls, "kind": kind, "temperature_c": "all" if t is None else f"{t:g}",
                             "extrapolated": "" if t is None else int(not lo <= t <= hi),
                             "arcs": len(arcs), "points": int(sel.sum()), "worst_rel": w,
                             "rms_rel": float(np.sqrt(np.mean(rel[sel] ** 2))),
                             "worst_at": f"{labels[n]} {p.vdd_v:g} V {p.temperature_c:g} C #{i}"})
    return rows


def class_histograms(path: Path, classes: dict[str, list[tuple[str, dict]]], title: str) -> Path:
    """One row of four histograms (cell_rise, cell_fall, rise_transition, fall_transition)
    per arc class that ran held-out points, pooled over its arcs."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    present = [(c, a) for c, a in classes.items() if a]
    if not present:
        raise MissingReference("no arc class ran held-out points")
    fig, axs = plt.subplots(len(present), 4, figsize=(12, 2.4 * len(present) + 0.6), dpi=80, squeeze=False)
    for row, (cls, arcs) in zip(axs, present):
        for ax, kind in zip(row, ArcTable.KINDS):
            pts, rel, labels = class_errors(arcs, kind)
            w, (p, _), n = worst_of(pts, rel)
            ax.hist(100 * rel, bins=30, color="tab:blue")
            ax.axvline(-5, color="r", lw=0.8)
            ax.axvline(5, color="r", lw=0.8)
            ax.set_title(f"{cls}, {kind} ({len(arcs)} arc{'s' if len(arcs) > 1 else ''})\nworst {100 * w:+.2f} % "
                         f"at {p.vdd_v:g} V {p.temperature_c:g} C, {labels[n]}", fontsize=7)
            ax.tick_params(labelsize=7)
        row[0].set_ylabel("points", fontsize=8)
    for ax in axs[-1]:
        ax.set_xlabel("calculator vs direct (%)", fontsize=8)
    fig.suptitle(title, fontsize=9)
    from ..figures import save_figure
    return save_figure(fig, path)


def write_csv(path: Path, rows: list[dict]) -> Path:
    """The summary's rows (summary, class_summary) as a CSV table, one column per key."""
    if not rows:
        raise ValueError(f"{path}: no summary rows to write")
    return frames.write_csv(path, frames.table(rows))


def class_table(rows: list[dict]) -> pd.DataFrame:
    """class_summary's rows over every temperature, as the reports show them."""
    sel = [r for r in rows if r["temperature_c"] == "all"]
    return frames.table([[r["arc_class"], r["kind"], r["arcs"], r["points"], f"{100 * r['worst_rel']:+.2f} %",
                          f"{100 * r['rms_rel']:.2f} %", r["worst_at"]] for r in sel],
                        ["arc class", "kind", "arcs", "points", "worst", "RMS", "worst at"])


def arc_table(arcs: list[tuple[str, list[dict]]]) -> pd.DataFrame:
    """summary's rows over every temperature of each arc (label, its rows), as the details
    report shows them."""
    return frames.table([[label, r["class"], r["points"], f"{100 * r['worst_rel']:+.2f} %",
                          f"{100 * r['rms_rel']:.2f} %", r["worst_at"]]
                         for label, rows in arcs for r in rows if r["temperature_c"] == "all"],
                        ["arc", "class", "points", "worst", "RMS", "worst at"])

