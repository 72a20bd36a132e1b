"""Short reports: the figures of a run, each with its limit."""
from __future__ import annotations

from pathlib import Path


def spine_report(res, extra_gates=(), extra_lines=(), head=()) -> str:
    """head: the lines under the title (the run's command, commit and date)."""
    c = res.corner
    lines = [f"# Zavsat spine at {c.name} ({c.process}, {c.vdd_v} V, {c.temperature_c} C)", ""] + list(head)
    if res.extrapolated:
        lines += ["**EXTRAPOLATED**: the temperature lies outside the models' range.", ""]
    from .devices.report import tables
    lines += tables(res.cfg, res.devices) if res.cfg is not None else []
    lines += ["", f"## Calculator ({res.predicted.cell} CK->Q)", "",
              "Anchors, each table entry its own (the middle supply of every arc's entries is under \"Every "
              "sequential arc\"): " + "; ".join(
                  f"entry ({i}, {j}): " + ", ".join(f"{p.vdd_v:g} V/{p.temperature_c:g} C" for p in pts)
                  for (i, j), pts in sorted(res.calc.entry_anchors.items()))
              + f"; worst anchor residual {100 * res.calc.anchor_residual_rel:.1f} %.", "",
              f"Held out: the spec's grid, {len(res.heldout)} (VDD, T) points, every table entry run (all in the "
              "main job, heldout_sweep.ci_entries in CI) of every kind, "
              "against the independent deck (its own stimulus and measurement). Worst and RMS relative error "
              "per arc class and temperature (150 C: extrapolated):", "",
              "| class | T (C) | points | worst | RMS | worst at |", "|---|---|---|---|---|---|"]
    from .heldout import summary
    for r in summary(res.cfg, res.heldout):
        lines.append(f"| {r['class']} | {r['temperature_c']}{' (extrapolated)' if r['extrapolated'] == 1 else ''} | "
                     f"{r['points']} | {100 * r['worst_rel']:+.2f} % | {100 * r['rms_rel']:.2f} % | {r['worst_at']} |")
    lines += ["", "Error histograms of every arc class (flop CK->Q and CK->Q_N, latch enable->Q and D->Q, clock gate "
              "CLK->GCLK; each of its four kinds, pooled over the arcs of the class that ran held-out points):", "",
              "![heldout_histograms](heldout_histograms.png)", ""]
    lines += ["", "## Gates", "", "- " + res.heldout_gate.line()] + ["- " + g.line() for g in res.heldout_gates]
    lines += ["- " + g.line() for g in extra_gates]
    lines += list(extra_lines)
    return "\n".join(lines) + "\n"


def write_report(path: Path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def save_figure(fig, path: Path) -> Path:
    """Lay out, write and close a matplotlib figure."""
    import matplotlib.pyplot as plt
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path
