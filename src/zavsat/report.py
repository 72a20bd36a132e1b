"""Short reports: the figures of a run, each with its limit."""
from __future__ import annotations

from pathlib import Path

from .arcs import ArcTable


def spine_report(res, extra_gates=(), extra_lines=()) -> str:
    c = res.corner
    lines = [f"# Zavsat spine at {c.name} ({c.process}, {c.vdd_v} V, {c.temperature_c} C)", ""]
    if res.extrapolated:
        lines += ["**EXTRAPOLATED**: the temperature lies outside the models' range.", ""]
    from .devices.report import tables
    lines += tables(res.cfg, res.devices) if res.cfg is not None else []
    lines += ["", f"## Calculator ({res.predicted.cell} CK->Q)", "",
              f"Anchors: {', '.join(f'{p.vdd_v} V/{p.temperature_c:g} C' for p in res.calc.anchors)}; "
              f"worst anchor residual {100 * res.calc.anchor_residual_rel:.1f} %.", "",
              "| held-out point | kind | calculator (ns) | independent direct run (ns) | worst rel. error |",
              "|---|---|---|---|---|"]
    for p, (pr, ck) in res.heldout.items():
        for k in ArcTable.KINDS:
            rel = abs(pr.table(k) - ck.table(k)) / ck.table(k)
            lines.append(f"| {p.vdd_v} V, {p.temperature_c:g} C | {k} | "
                         f"{' '.join(f'{x:.4f}' for x in pr.table(k).ravel())} | "
                         f"{' '.join(f'{x:.4f}' for x in ck.table(k).ravel())} | {100 * rel.max():.2f} % |")
    lines += ["", "## Gates", "", "- " + res.heldout_gate.line()]
    lines += ["- " + g.line() for g in extra_gates]
    lines += list(extra_lines)
    return "\n".join(lines) + "\n"


def write_report(path: Path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
