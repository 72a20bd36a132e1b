"""The held-out gate on the spec's grid ([heldout]: every supply x every temperature),
against the independent deck on every table point of every kind, with the error
histograms per arc class and their summary per class and temperature."""
from __future__ import annotations

import csv
from pathlib import Path

import numpy as np

from . import gates
from .tables import ArcTable, Point
from .config import Config


def grid_points(cfg: Config) -> list[Point]:
    return [Point(v, t) for v in cfg.heldout.vdd_v for t in cfg.heldout.temperature_c]


def errors(pairs: dict, kind: str):
    """(points, predicted, direct) flattened over the table, for one kind."""
    pts, pr, ck = [], [], []
    for p, (a, b) in pairs.items():
        x, y = np.ravel(a.table(kind)), np.ravel(b.table(kind))
        run = ~np.isnan(y)                  # entries the reference did not run are left out
        pts += [(p, i) for i in range(x.size) if run[i]]
        pr.append(x[run])
        ck.append(y[run])
    return pts, np.concatenate(pr), np.concatenate(ck)


def class_gates(cfg: Config, pairs: dict, label: str, arc: tuple[str, str, str] | None = None) -> list[gates.Gate]:
    """One gate per arc class (cell_rise, cell_fall, rise_transition, fall_transition);
    arc (cell, related pin, pin) picks a class's wider bound where the configuration has one."""
    out = []
    for kind in ArcTable.KINDS:
        pts, pr, ck = errors(pairs, kind)
        rel = cfg.heldout_rel(*arc, kind) if arc else cfg.limits.heldout_worst_rel
        wider = f" (wider bound of the class: {rel:g})" if rel != cfg.limits.heldout_worst_rel else ""
        g = gates.worst_error(pr, ck, rel, cfg.limits.heldout_worst_abs_ns,
                              f"heldout {label} {kind} over {len(pairs)} (VDD, T) points{wider}")
        k = int(np.argmax(np.abs(pr - ck) / np.maximum(rel * np.abs(ck), cfg.limits.heldout_worst_abs_ns)))
        p, i = pts[k]
        out.append(gates.Gate(g.name, g.measured, g.limit, g.ok,
                              f"{g.detail} worst at {p.vdd_v:g} V, {p.temperature_c:g} C, table point {i}"))
    return out


def summary(cfg: Config, pairs: dict) -> list[dict]:
    """Worst and RMS relative error per class and per temperature (and over all)."""
    lo, hi = cfg.model_temperature_range_c
    rows = []
    for kind in ArcTable.KINDS:
        pts, pr, ck = errors(pairs, kind)
        rel = (pr - ck) / ck
        temps = np.array([p.temperature_c for p, _ in pts])
        for t in [None, *sorted(set(temps))]:
            sel = np.ones_like(rel, bool) if t is None else temps == t
            r = rel[sel]
            k = int(np.argmax(np.abs(r)))
            p, i = [x for x, s in zip(pts, sel) if s][k]
            rows.append({"class": kind, "temperature_c": "all" if t is None else f"{t:g}",
                         "extrapolated": "" if t is None else int(not lo <= t <= hi), "points": int(r.size),
                         "worst_rel": float(r[k]), "rms_rel": float(np.sqrt(np.mean(r ** 2))),
                         "worst_at": f"{p.vdd_v:g} V {p.temperature_c:g} C #{i}"})
    return rows


def write_csv(path: Path, rows: list[dict]) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in r.items()})
    return path


def histograms(path: Path, pairs: dict, title: str) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axs = plt.subplots(1, 4, figsize=(12, 2.8), dpi=80, sharey=True)
    for ax, kind in zip(axs, ArcTable.KINDS):
        pts, pr, ck = errors(pairs, kind)
        rel = 100 * (pr - ck) / ck
        k = int(np.argmax(np.abs(rel)))
        p, i = pts[k]
        ax.hist(rel, bins=30, color="tab:blue")
        ax.axvline(-5, color="r", lw=0.8)
        ax.axvline(5, color="r", lw=0.8)
        ax.set_title(f"{kind}\nworst {rel[k]:+.2f} % at {p.vdd_v:g} V {p.temperature_c:g} C", fontsize=8)
        ax.set_xlabel("calculator vs direct (%)", fontsize=8)
        ax.tick_params(labelsize=7)
    fig.suptitle(title, fontsize=9)
    from .report import save_figure
    return save_figure(fig, path)
