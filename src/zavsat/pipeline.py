"""The main job: the spine at one use corner and every check of it, with one report."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import entries, gates, inversion, shipped, spine, yosys
from .config import Config
from .kit import Kit
from .report import spine_report, write_report

ROOT = Path(__file__).resolve().parents[2]
PATH_CASE = ROOT / "tests" / "cases" / "path"


@dataclass
class RunAll:
    spine: spine.SpineResult
    gates: list[gates.Gate]
    report_text: str
    report: Path
    facts: dict = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return all(self.gates)


def run_all(cfg: Config, kit: Kit, out_dir: Path, corner_name: str | None = None,
            kit_spec: Path | None = None, inversion_entries=None, heldout_entries=None,
            inversion_kinds=None, inversion_arcs=None, heldout_arcs=None, inversion_local_c=None) -> RunAll:
    """inversion_entries, heldout_entries: the (slew index, load index) entries of the
    direct inversion sweep and of the held-out runs; None runs every entry (the main
    job), CI passes cfg.inversion_ci_entries and cfg.heldout_ci_entries.
    inversion_arcs, inversion_kinds: the latches' and clock gates' arcs swept ("cell
    related->pin") and their supplies ("cross", "local"); None sweeps every arc and both
    supplies (the main job), CI passes cfg.inversion_ci_arcs and cfg.inversion_ci_kinds.
    heldout_arcs, inversion_local_c: the arcs of the held-out runs and the locus
    temperatures; None takes every arc and inversion.local_c (the main job), CI passes
    cfg.heldout_ci_arcs and cfg.inversion_ci_local_c."""
    from . import path as pathmod
    from . import sta

    from .devices import report as devreport

    out_dir = Path(out_dir)
    res = spine.run_spine(cfg, kit, out_dir, corner_name, kit_spec, heldout_entries=heldout_entries,
                          heldout_arcs=heldout_arcs)
    pngs = devreport.plots(cfg, res.devices, out_dir)
    corner = res.corner
    from .devices.playback import in_sample_gate
    all_gates: list[gates.Gate] = [res.heldout_gate] + [g for fa in res.arcs for g in fa.gates] + \
        [r.gate() for r in res.spec_rows] + [in_sample_gate(cfg, res.devices.playback)]
    arc_gates = [g for fa in res.arcs[1:] for g in fa.gates]
    arc_lines = ["", "## Every sequential arc", "",
                 "Each arc through the calculator: each flop's CLK->output through each data path that differs, "
                 "each latch's enable->Q and D->Q, the clock gate's CLK->GCLK. Its calculator's "
                 "worst anchor residual, and its held-out gate per class (worst error over the allowance; "
                 "the spine's arc on every table entry, the others on every entry in the main job and on "
                 "heldout_sweep.ci_entries in CI).", "",
                 "| arc | anchor residual | entries run | cell_rise | cell_fall | rise_transition | fall_transition |",
                 "|---|---|---|---|---|---|---|"]
    for fa in res.arcs:
        n_run = int(sum((~np.isnan(ck.cell_rise)).sum() for _, ck in fa.heldout.values()))
        arc_lines.append(f"| {fa.label} | {100 * fa.calc.anchor_residual_rel:.1f} % | {n_run} | "
                         + (" | ".join(f"{'PASS' if g else 'FAIL'} {g.measured:.3f}" for g in fa.gates) if fa.gates
                            else "not in this job's sample (heldout_sweep.ci_arcs) | | |") + " |")
    from .heldout import summary
    arc_lines += ["", "Held-out worst and RMS relative error per arc and class, over every (VDD, T) of the grid "
                  "and every entry run:", "", "| arc | class | points | worst | RMS | worst at |",
                  "|---|---|---|---|---|---|"]
    for fa in [fa for fa in res.arcs if fa.heldout]:
        for r in summary(cfg, fa.heldout):
            if r["temperature_c"] == "all":
                arc_lines.append(f"| {fa.label} | {r['class']} | {r['points']} | {100 * r['worst_rel']:+.2f} % | "
                                 f"{100 * r['rms_rel']:.2f} % | {r['worst_at']} |")
    lines: list[str] = []

    # stage 7: temperature inversion, the calculator against a direct sweep: the spine's arc
    # and every arc of the latches and the clock gates
    from . import reference
    inv_arcs = [res.arcs[0]] + [fa for fa in res.arcs if fa.info.name in cfg.latches + cfg.clock_gates
                                and (inversion_arcs is None or fa.label in inversion_arcs)]
    studies = [inversion.study(cfg, fa.calc, reference.arc_simulator(cfg, kit, res.header, fa.info, fa.related, fa.out),
                               inversion_entries, None if fa is res.arcs[0] else inversion_kinds, inversion_local_c)
               for fa in inv_arcs]
    inv = studies[0]
    inversion.write_json(out_dir / "inversion.json", inv)
    inversion.plot_locus(out_dir / "inversion_locus.png", cfg, inv)
    inv_lines = ["", "## Temperature inversion", ""]
    for fa, st in zip(inv_arcs, studies):
        all_gates += st.gates
        if st is not inv:
            inversion.write_json(out_dir / f"inversion_{fa.file_name[len('calculator_'):]}", st)
        inv_lines += inversion.table_lines(st, any(cfg.is_unmet(g.name) and not g for g in st.gates)) + [""]
    inv_lines += ["![inversion_locus](inversion_locus.png)"]

    # stage 10: every entry type against independent simulations
    ent = entries.check_entries(cfg, kit, res.liberty, corner)
    all_gates += ent

    # planted faults: each on a copy of what it corrupts, caught by a gate on its arc
    from . import faults
    caught = faults.campaign(cfg, kit, res, inv, out_dir / "faults")
    fault_lines = ["", "## Planted faults", "", "Each fault is planted on a copy of what it corrupts; the gate "
                   "that sees it, by value, on its arc:", ""] + faults.table_lines(caught)

    # stage 6: readers
    sta.read_liberty_check(res.liberty, out_dir / "sta_read")
    lines.append(f"- PASS OpenSTA reads {res.liberty.name} with no error or warning")
    ym = yosys.map_design(res.liberty, out_dir / "yosys")
    # dfflibmap maps the check design's flop onto one of the written flops; it cannot
    # match a scan mux's next_state, so the scan flop is read but never mapped
    ok = all(sum(ym.cells.get(c, 0) for c in names) >= 1 for names in (cfg.flops, cfg.latches, cfg.clock_gates))
    all_gates.append(gates.Gate(f"Yosys maps the check design onto {res.liberty.name} alone: a flop, a latch "
                                "(dfflibmap) and the clock gate (clockgate -liberty)", float(ok), 1.0, ok,
                                f"(cells {ym.cells})"))
    # OpenSTA recognises the clock gate: clock-gating checks on its enable in report_checks
    for cg in cfg.clock_gates:
        found = sta.clock_gating_checks([res.liberty], cfg.spine_flop, cg, out_dir / f"sta_gating_{cg}")
        ok = {"max", "min"} <= {c.path_delay for c in found}
        all_gates.append(gates.Gate(f"OpenSTA report_checks shows the clock-gating setup and hold checks of {cg}",
                                    float(ok), 1.0, ok, "(" + "; ".join(c.line() for c in found) + ")"))

    # stages 6 and 8: the routed path with our Liberty and its SPEF
    v, spef, sdc = PATH_CASE / "zavsat_path.v", PATH_CASE / "zavsat_path.spef", PATH_CASE / "zavsat_path.sdc"
    sta.read_check([res.liberty], v, "zavsat_path", spef=spef, sdc=sdc, workdir=out_dir / "sta_path_read")
    dc = sta.path_dcalc([res.liberty], v, "zavsat_path", spef, sdc, out_dir / "sta_dcalc")
    calcs = {c.info.name: c for c in res.cells}
    from .calculator import bilinear
    preds, refs = [], []
    for arc in dc:
        cd = calcs[arc.cell]
        t = next(a for a in cd.arcs if a.pin == arc.to_pin and a.related_pin == arc.from_pin)
        kind = "cell_rise" if arc.edge == "rise" else "cell_fall"
        preds.append(arc.delay_ns)
        refs.append(bilinear(t.slews_ns, t.loads_pf, t.table(kind), arc.slew_in_ns, arc.load_pf))
    all_gates.append(gates.worst_rel(preds, refs, cfg.limits.dcalc_vs_calculator_rel,
                                     f"OpenSTA report_dcalc vs the calculator, {len(dc)} arcs on the path"))
    # report_dcalc on every arc of every cell written, at off-grid slews and loads
    every_arc, dc_cells = dcalc_every_arc(cfg, res, out_dir / "sta_dcalc_cells")
    all_gates.append(every_arc)
    pr = pathmod.run_path(cfg, kit, [res.liberty], corner, out_dir / "path")
    all_gates.append(gates.worst_rel([p.spice_ns for p in pr], [p.sta_ns for p in pr], cfg.limits.path_worst_rel,
                                     "path ff1/CLK -> ff2/D: ngspice of write_path_spice vs OpenSTA"))
    for p in pr:
        lines.append(f"- path {p.edge}: OpenSTA {p.sta_ns:.4f} ns, ngspice {p.spice_ns:.4f} ns, "
                     f"error {100 * p.rel_err:+.2f} %")
    sdf = sta.write_sdf([res.liberty], v, "zavsat_path", spef, sdc, out_dir / "zavsat_path.sdf", out_dir / "sta_sdf")
    sta.read_sdf_check([res.liberty], v, "zavsat_path", spef, sdc, sdf, out_dir / "sta_sdf_read")
    lines.append(f"- PASS OpenSTA reads back {res.liberty.name}, zavsat_path.spef and {sdf.name} with no error or warning")

    # stage 9: the shipped-corner bound, for the spine's flop and every latch and clock gate
    sc = shipped.compare_shipped(cfg, kit)
    all_gates += [sc.median_gate, sc.upper_gate]
    level = [shipped.compare_shipped(cfg, kit, c) for c in cfg.latches + cfg.clock_gates]
    for x in level:
        all_gates += [x.median_gate, x.upper_gate]
    lines += [f"- {g.line()}" for x in [sc] + level for g in (x.median_gate, x.upper_gate)]

    bad = [g for g in ent if not g]
    lines.insert(0, f"- Liberty entries against independent simulations: {len(ent) - len(bad)} of {len(ent)} pass")
    # the gates of figures UNMET.md lists (unmet.gates): reported with their values, outside
    # the verdict; tests/test_unmet.py holds each as a strict xfail
    unmet = [g for g in all_gates if cfg.is_unmet(g.name)]
    all_gates = [g for g in all_gates if not cfg.is_unmet(g.name)]
    text = spine_report(res, [g for g in all_gates if g is not res.heldout_gate and g not in res.heldout_gates
                              and g not in ent and g not in inv.gates and g not in arc_gates] + bad,
                        arc_lines + inv_lines + fault_lines + ["", "## Readers, path and shipped corner", ""] + lines
                        + ["", "## Device plots", ""] + [f"![{p.stem}]({p.name})" for p in pngs])
    if unmet:
        text += "\n## Figures not yet met (UNMET.md)\n\n" + "\n".join(f"- {g.line()}" for g in unmet) + "\n"
    failed = [g for g in all_gates if not g]
    if failed:
        from .liberty import mark_failed
        mark_failed(res.liberty, failed)
        text += "\n## VERDICT: FAIL\n\n" + "\n".join(f"- {g.line()}" for g in failed) + "\n"
    spine.write_verdict(res, failed)
    rep = write_report(out_dir / f"report_{corner.name}.md", text)
    return RunAll(res, all_gates, text, rep, {"dcalc": dc, "path": pr, "shipped": sc, "yosys": ym,
                                               "entries": ent, "inversion": inv, "inversions": studies,
                                               "shipped_level": level, "dcalc_cells": dc_cells, "faults": caught,
                                               "unmet": unmet})


DCALC_SLEWS_NS = (0.031, 0.052, 0.074)      # between the table's slews, off its grid
DCALC_LOADS_PF = (0.0043, 0.0112, 0.0187)   # between the table's loads, off its grid


def dcalc_every_arc(cfg: Config, res, workdir: Path) -> tuple[gates.Gate, list]:
    """OpenSTA's report_dcalc on every arc of every written cell against the calculator's
    own number at the same slew and load (a flop arc's calculator; a directly
    characterised cell's table), read the way a table-lookup delay calculator reads it."""
    from . import sta
    from .calculator import bilinear
    verilog, sdc, arcs = sta.dcalc_netlist(res.cells, workdir, DCALC_SLEWS_NS, DCALC_LOADS_PF)
    got = sta.cells_dcalc([res.liberty], verilog, "zavsat_cells", sdc, arcs, workdir)
    calcs = {(fa.info.name, fa.related, fa.out): fa for fa in res.arcs if not fa.predicted.when}
    tables = {(cd.info.name, a.related_pin, a.pin): a for cd in res.cells for a in cd.arcs}
    c = res.corner
    preds, refs, seen = [], [], set()
    for arc in got:
        kind = "cell_rise" if arc.edge == "rise" else "cell_fall"
        fa = calcs.get((arc.cell, arc.from_pin, arc.to_pin))
        if fa is not None:
            ref = fa.calc.at(kind, c.vdd_v, c.temperature_c, arc.slew_in_ns, arc.load_pf)
        else:
            t = tables[(arc.cell, arc.from_pin, arc.to_pin)]
            ref = bilinear(t.slews_ns, t.loads_pf, t.table(kind), arc.slew_in_ns, arc.load_pf)
        preds.append(arc.delay_ns)
        refs.append(ref)
        seen.add((arc.cell, arc.from_pin, arc.to_pin))
    missing = sorted(set(tables) - seen)
    g = gates.worst_rel(preds, refs, cfg.limits.dcalc_vs_calculator_rel,
                        f"OpenSTA report_dcalc vs the calculator on every arc of every cell, {len(got)} arc edges")
    if missing:
        return gates.Gate(g.name, g.measured, g.limit, False, f"(arcs OpenSTA did not compute: {missing})"), got
    return g, got
