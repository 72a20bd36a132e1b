"""Short reports: the figures of a run, each with its limit."""
from __future__ import annotations

from pathlib import Path

from .calculator.heldout import class_table
from .frames import markdown


def library_report(res, extra_gates=(), extra_lines=(), head=()) -> str:
    """head: the lines under the title (the run's command, commit and date)."""
    c = res.corner
    lines = [f"# Zavsat library at {c.name} ({c.process}, {c.vdd_v} V, {c.temperature_c} C)", ""] + list(head)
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
    from .calculator.heldout import summary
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


REPORT_MAX_LINES = 250        # the committed report: verdicts, worst figures, what is left out, pointers


def _worst_of(gs) -> str:
    gs = list(gs)
    if not gs:
        return "not run"
    return ("PASS " if all(gs) else "FAIL ") + " / ".join(f"{g.measured:.3f}" for g in gs)


def _mv(g) -> str:
    if g is None:
        return "not run"
    return f"{'PASS' if g else 'FAIL'} {1e3 * g.measured:.1f} mV"


def short_report(head: list[str], title: str, verdict: list, left: list, arcs: list, studies: dict,
                 compared: list, classes: list[dict], device_lines: list[str], other_gates: list,
                 other_lines: list[str], details: str, pictures: list[str], extrapolated: bool = False) -> str:
    """The run's report: its verdict, what is left out of the Liberty file and why, each arc's
    worst figures against their limits, the held-out worst per arc class, the device gates, the
    readers, path and shipped-corner gates, and where the per-entry tables are (details). At
    most REPORT_MAX_LINES lines; a longer one is refused (ValueError), so that the per-entry
    tables stay in the details file.
    - verdict: every gate of what was written; left: library.LeftOut;
    - arcs: library.FlopArc (label, gates, calc.anchor_residual_rel); studies: label -> inversion
      study (gates: V_cross first, then the locus); compared: shipped.ShippedComparison;
    - classes: heldout.class_summary's rows ("all" temperatures are shown)."""
    failed = [g for g in verdict if not g]
    L = [title, "", *head]
    if extrapolated:
        L += ["**EXTRAPOLATED**: the temperature lies outside the models' range.", ""]
    L += ["## Verdict", "",
          f"**{'PASS' if not failed else 'FAIL'}**: {len(verdict) - len(failed)} of {len(verdict)} gates of what was "
          "written pass." + (" Failed:" if failed else "")]
    L += [f"- {g.line()}" for g in failed]
    L += ["", "## Left out of the Liberty file", ""]
    if left:
        L += ["Each missed an accuracy gate of the specification (a cell whose only delay arcs these are goes "
              "with them); UNMET.md names each:", ""]
        L += [f"- {lo.arc}: " + "; ".join(g.line() for g in lo.gates) for lo in left]
    else:
        L += ["Nothing: every arc and cell characterised met its accuracy gates."]
    by_label = {x.label: x for x in compared}
    L += ["", "## Worst figures per arc", "",
          "Held-out: worst error over its allowance per kind (cell_rise / cell_fall / rise_transition / "
          "fall_transition; 1 is the limit). Inversion: worst |calculator - direct| of V_cross and of the locus "
          "(limit 30 mV). Shipped typical corner, plain netlist: median |error| (limit 25 %) and max ours/shipped "
          "(limit 1.02).", "",
          "| arc | anchor residual | held-out | V_cross | locus | shipped median | max ours/shipped |",
          "|---|---|---|---|---|---|---|"]
    for fa in arcs:
        st = studies.get(fa.label)
        gs = list(st.gates) if st is not None else []
        cross = next((g for g in gs if "V_cross" in g.name), None)
        locus = next((g for g in gs if "locus" in g.name), None)
        x = by_label.get(fa.label)
        sh = ("not run", "not run") if x is None else (
            f"{'PASS' if x.median_gate else 'FAIL'} {100 * x.median_gate.measured:.1f} %",
            f"{'PASS' if x.upper_gate else 'FAIL'} {x.upper_gate.measured:.3f}")
        L.append(f"| {fa.label} | {100 * fa.calc.anchor_residual_rel:.1f} % | {_worst_of(fa.gates)} | {_mv(cross)} | "
                 f"{_mv(locus)} | {sh[0]} | {sh[1]} |")
    L += ["", "## Held-out per arc class", "",
          "Worst and RMS relative error over every (VDD, T) of the grid and every entry run, pooled over the "
          "class's arcs (per temperature: heldout_summary.csv):", ""]
    L += markdown(class_table(classes))
    L += ["", "## Devices", ""] + list(device_lines)
    L += ["", "## Readers, path, report_dcalc, merged scan paths, the shipped corner and the run's cost", ""]
    L += [f"- {g.line()}" for g in other_gates] + list(other_lines)
    L += ["", "## Where the rest is", "",
          f"- `{details}`, in the run folder: the device tables, each entry's anchors, the ramp shares, the "
          "temperature decomposition, every inversion entry, the held-out summary per arc and temperature;",
          "- UNMET.md: what is not met or not built, with its measured figures;"]
    L += [f"- ![{p}]({p}.png)" for p in pictures]
    text = "\n".join(L) + "\n"
    n = text.count("\n")
    if n > REPORT_MAX_LINES:
        raise ValueError(f"the report has {n} lines, more than {REPORT_MAX_LINES}: per-entry tables belong in "
                         f"{details}")
    return text
