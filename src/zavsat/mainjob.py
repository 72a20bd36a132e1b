"""The main job: the library at one use corner and every check of it, with one report."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .liberty import entries
from . import frames, gates, library
from .calculator import inversion
from .signoff import shipped, yosys
from .config import Config
from .kit import Kit
from .frames import markdown
from .report import short_report, library_report, write_report

ROOT = Path(__file__).resolve().parents[2]
PATH_CASE = ROOT / "tests" / "cases" / "path"


@dataclass
class RunAll:
    library: library.LibraryResult
    gates: list[gates.Gate]          # the verdict's: every gate of what was written
    report_text: str
    report: Path
    facts: dict = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return all(self.gates)


def provenance(command: str) -> list[str]:
    """The report's first lines: the command, the commit and the date of the run."""
    import datetime
    import subprocess
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=12", "HEAD"], capture_output=True,
                              text=True, timeout=30)
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, timeout=30)
        commit = head.stdout.strip() if head.returncode == 0 else "none (not a git checkout)"
        if head.returncode == 0 and dirty.stdout.strip():
            commit += " with uncommitted changes"
    except (OSError, subprocess.SubprocessError):
        commit = "unknown (git did not run)"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return [f"Run: `{command}`, commit {commit}, {date}.", ""]


def left_out_arcs(res: library.LibraryResult, studies: dict, shipped_found: list) -> list[library.LeftOut]:
    """The arcs and cells whose model missed an accuracy gate: an arc's held-out or
    inversion gates, a refused anchor fit, its shipped-table gates (shipped_found: one
    comparison per arc, named by its label)."""
    out = list(res.refused)
    missed = {fa.label: [g for g in fa.gates + fa.path_gates + studies[fa.label].gates if not g] for fa in res.arcs}
    for x in shipped_found:
        if x.label not in missed:
            raise ValueError(f"shipped comparison of {x.label}: not an arc of this run")
        missed[x.label] += [g for g in (x.median_gate, x.upper_gate) if not g]
    out += [library.LeftOut(fa.label, missed[fa.label]) for fa in res.arcs if missed[fa.label]]
    return out


FAILED_SHOWN = 8      # failed gates `zavsat run` prints; the report's verdict holds them all


def summary_lines(res: "RunAll") -> list[str]:
    """What `zavsat run` prints, about 20 lines: the verdict, the first FAILED_SHOWN failed
    gates, what was left out, the worst held-out delay per arc class and where the report is."""
    failed = [g for g in res.gates if not g]
    out = [f"{'PASS' if not failed else 'FAIL'}: {len(res.gates) - len(failed)} of {len(res.gates)} gates of what "
           f"was written pass ({res.library.liberty.name})"]
    shown = failed[:FAILED_SHOWN]
    out += [f"  {g.line()}" for g in shown]
    if len(failed) > len(shown):
        out.append(f"  ... and {len(failed) - len(shown)} more (the report's verdict)")
    left = res.facts.get("left_out", [])
    out.append("left out (its model missed an accuracy gate): " + (", ".join(lo.arc for lo in left) or "nothing"))
    from .calculator.heldout import class_summary
    from .library import held_out_classes
    for r in class_summary(res.library.cfg, held_out_classes(res.library.arcs)):
        if r["temperature_c"] == "all" and r["kind"] in ("cell_rise", "cell_fall"):
            out.append(f"held-out {r['arc_class']} {r['kind']}: worst {100 * r['worst_rel']:+.2f} % "
                       f"({r['points']} points)")
    out.append(f"report: {res.report}")
    return out


def cost_lines(cost) -> list[str]:
    """The run's cost per stage (runner.StageCost): a table, and the split between what builds
    the models and what checks them."""
    rows = cost.rows()
    out = ["", "Cost of this run per stage (ngspice runs asked, replayed from the cache, ngspice CPU, wall):", "",
           "| stage | what it does | runs | replayed | ngspice CPU (min) | wall (min) |", "|---|---|---|---|---|---|"]
    out += [f"| {n} | {why} | {r} | {c} | {cpu / 60:.1f} | {w / 60:.1f} |" for n, why, r, c, cpu, w in rows]
    for part in ("builds", "checks"):
        mine = [x for x in rows if x[1].startswith(part)]
        out.append(f"- {'building the models' if part == 'builds' else 'checking them'}: "
                   f"{sum(x[2] for x in mine)} runs ({sum(x[3] for x in mine)} replayed), "
                   f"{sum(x[4] for x in mine) / 60:.1f} ngspice CPU min, {sum(x[5] for x in mine) / 60:.1f} wall min")
    return out


def device_summary_lines(res, playback_gates: list) -> list[str]:
    """The devices in a few lines: the kit-spec rows inside their range, the playback gates
    (in sample and on unseen points, as the verdict holds them), the points the model is not
    offered at (with their miss)."""
    from .devices.playback import unoffered_points
    rows = res.spec_rows
    bad = [r for r in rows if not r.inside]
    out = [f"- kit spec: {len(rows) - len(bad)} of {len(rows)} rows inside their range"]
    out += [f"- {r.gate().line()}" for r in bad]
    out += [f"- {g.line()}" for g in playback_gates]
    for p in unoffered_points(res.devices.playback):
        out.append(f"- not offered (UNMET.md): {p.device} {p.w_um:g} x {p.l_um:g} um, {p.temperature_c:g} C "
                   f"({p.held_out}): Ieff off {100 * p.worst_ieff_rel:.1f} %")
    return out


def ungated_arcs(written: list) -> list[gates.Gate]:
    """A failing gate for each arc written without its held-out gates (one per kind, four):
    an arc outside the job's held-out sample (heldout_sweep.ci_arcs in CI) must not reach a
    Liberty file unjudged."""
    from .tables import ArcTable
    n = len(ArcTable.KINDS)
    return [gates.Gate(f"held-out gates of {fa.label}", float(len(fa.gates)), float(n), False,
                       f"(written with {len(fa.gates)} of its {n} held-out gates: the arc is not in this "
                       f"job's held-out sample, heldout_sweep.ci_arcs)")
            for fa in written if len(fa.gates) != n]


def run_all(cfg: Config, kit: Kit, out_dir: Path, corner_name: str | None = None,
            kit_spec: Path | None = None, inversion_entries=None, heldout_entries=None,
            heldout_arcs=None, inversion_locus=None,
            command: str = "zavsat run") -> RunAll:
    """The main job at one use corner. None in each of the sample arguments runs all of it
    (the main job); CI passes its fixed sample:
    - heldout_entries, heldout_arcs: the (slew index, load index) entries and the arcs
      (labels) of the held-out runs (cfg.heldout_ci_entries, cfg.heldout_ci_arcs);
    - inversion_entries: the entries of the direct inversion sweep of every arc, V_cross
      on each (cfg.inversion_ci_entries);
    - inversion_locus: the arcs whose locus V_inv(T) is swept too, label -> its temperatures
      (cfg.inversion_ci_locus); the others get V_cross alone.
    An arc or cell whose model misses an accuracy gate is left out of the Liberty file,
    named in the report and in summary.json; every gate of what is written is the verdict's.

    Each stage takes what the ones before it returned: devices -> models -> anchors ->
    calculators (library.build_library) -> temperature inversion -> the shipped corner ->
    the Liberty file -> its entry checks -> sign-off -> the report."""
    from .devices import report as devreport

    out_dir = Path(out_dir)
    res = library.build_library(cfg, kit, out_dir, corner_name, kit_spec, heldout_entries=heldout_entries,
                                heldout_arcs=heldout_arcs)
    pngs = devreport.plots(cfg, res.devices, out_dir)
    studies = invert(cfg, kit, res, inversion_entries, inversion_locus)
    compared = compare_shipped(cfg, kit, res)
    left = write_liberty_file(cfg, kit, res, studies, compared)
    dev_gates = device_gates(cfg, res)
    verdict = written_gates(cfg, res, left, studies, compared, dev_gates)
    ent = check_entries(cfg, kit, res, left)
    signed = sign_off(cfg, kit, res)
    return write_reports(cfg, res, studies, compared, left, verdict + ent + signed.gates, ent, dev_gates, signed,
                         pngs, command)


def invert(cfg: Config, kit: Kit, res: library.LibraryResult, inversion_entries, inversion_locus) -> dict:
    """Temperature inversion of every arc, the calculator against a direct sweep of the
    independent reference: arc label -> its study; writes inversion*.json and the lead arc's
    locus plot."""
    from .reference import simulator

    out_dir = res.out_dir
    studies: dict = {}
    for fa in res.arcs:
        local_c = None if inversion_locus is None else inversion_locus.get(fa.label)
        sim = simulator.arc_simulator(cfg, kit, res.header, fa.info, fa.related, fa.out,
                                      fa.path.data if fa.predicted.when else None)
        studies[fa.label] = inversion.study(cfg, fa.calc, sim, inversion_entries,
                                            None if inversion_locus is None or local_c else ("cross",), local_c)
    res.cost.mark("inversion: the direct sweeps of V_cross and the locus", "checks them")
    inv = studies[res.arcs[0].label]
    inversion.write_json(out_dir / "inversion.json", inv)
    inversion.plot_locus(out_dir / "inversion_locus.png", cfg, inv)
    for fa in res.arcs[1:]:
        inversion.write_json(out_dir / f"inversion_{fa.file_name[len('calculator_'):]}", studies[fa.label])
    return studies


def compare_shipped(cfg: Config, kit: Kit, res: library.LibraryResult) -> list:
    """The shipped-corner bound, every arc of every cell written: the calculator's arcs (a
    miss leaves the arc out) and the cells characterised directly (a miss fails)."""
    compared = shipped.compare_arcs(cfg, kit, res.arcs, cfg.direct_cells)
    frames.write_csv(res.out_dir / "shipped_typical.csv", shipped.comparison_frame(compared))
    res.cost.mark("the shipped typical corner, plain netlists", "checks them")
    return compared


def write_liberty_file(cfg: Config, kit: Kit, res: library.LibraryResult, studies: dict,
                       compared: list) -> list[library.LeftOut]:
    """The Liberty file holds every arc and cell but those whose model missed a gate;
    returns those left out."""
    left = left_out_arcs(res, studies, [x for x in compared if x.cell not in cfg.direct_cells])
    library.write_library(cfg, kit, res, left)
    return left


def kept_arcs(res: library.LibraryResult, left: list) -> list:
    """The arcs with a calculator that the Liberty file holds."""
    gone = {lo.arc for lo in left}
    written = {cd.info.name for cd in res.cells}
    return [fa for fa in res.arcs if fa.label not in gone and fa.info.name in written]


def playback_gates(cfg: Config, res: library.LibraryResult) -> list[gates.Gate]:
    """The device model played back: in sample, and on the points the fit never saw."""
    from .devices.playback import in_sample_gate, unseen_gates
    return [in_sample_gate(cfg, res.devices.playback)] + unseen_gates(cfg, res.devices.playback)


def device_gates(cfg: Config, res: library.LibraryResult) -> list[gates.Gate]:
    """The devices' gates: each kit-spec row, then the playback's (playback_gates)."""
    return [r.gate() for r in res.spec_rows] + playback_gates(cfg, res)


def written_gates(cfg: Config, res: library.LibraryResult, left: list, studies: dict,
                  compared: list, device_gates: list[gates.Gate]) -> list[gates.Gate]:
    """The verdict's gates of the arcs and cells written: held-out, merged paths, inversion,
    devices, the lead arc's held-out gate, the shipped corner."""
    gone = {lo.arc for lo in left}
    written = {cd.info.name for cd in res.cells}
    kept = kept_arcs(res, left)
    verdict: list[gates.Gate] = [g for fa in kept for g in fa.gates + fa.path_gates + studies[fa.label].gates] + \
        ungated_arcs(kept) + device_gates
    if res.arcs[0] in kept:
        verdict.append(res.heldout_gate)
    # the directly characterised cells' plain-netlist bound stands on UNMET.md ("Figures not met")
    verdict += [g for x in compared if x.cell in written and x.label not in gone
                for g in ((x.median_gate,) if x.cell in cfg.direct_cells else (x.median_gate, x.upper_gate))]
    return verdict


def check_entries(cfg: Config, kit: Kit, res: library.LibraryResult, left: list) -> list[gates.Gate]:
    """Every entry type of the written file against independent simulations; which arcs and
    cells the file must hold: the run's, less those it left out."""
    gone_labels = [lo.arc for lo in left]
    ent = entries.check_entries(cfg, kit, res.liberty, res.corner, left_out=gone_labels,
                                cells=cfg.calculated_cells + cfg.direct_cells,
                                split_paths=entries.split_cells([fa.label for fa in res.arcs] + gone_labels))
    res.cost.mark("entry checks: every entry type against the independent reference", "checks them")
    return ent


@dataclass
class SignOff:
    """What the readers, report_dcalc, the path, SDF and Yosys made of the written file."""
    gates: list
    lines: list[str]
    dcalc: object
    path: list
    yosys: object
    dcalc_cells: list


def sign_off(cfg: Config, kit: Kit, res: library.LibraryResult) -> SignOff:
    """OpenSTA and Yosys read the written file; clock-gating checks on a written clock gate;
    the routed path with its SPEF: report_dcalc, write_path_spice in ngspice, SDF."""
    from .signoff import path as pathmod
    from .signoff import sta

    out_dir, corner = res.out_dir, res.corner
    written = {cd.info.name for cd in res.cells}
    out: list[gates.Gate] = []
    lines: list[str] = []
    sta.read_liberty_check(res.liberty, out_dir / "sta_read")
    lines.append(f"- PASS OpenSTA reads {res.liberty.name} with no error or warning")
    ym = yosys.map_design(res.liberty, out_dir / "yosys")
    # dfflibmap maps the check design's flop onto one of the written flops; it cannot
    # match a scan mux's next_state, so the scan flop is read but never mapped. Each kind
    # of sequential cell written is mapped.
    kinds = [(what, [c for c in names if c in written]) for what, names in
             (("a flop", cfg.flops), ("a latch (dfflibmap)", cfg.latches),
              ("the clock gate (clockgate -liberty)", cfg.clock_gates))]
    kinds = [(what, names) for what, names in kinds if names]
    out.append(yosys_gate(ym.cells, kinds, res.liberty.name))
    # OpenSTA recognises a written clock gate: clock-gating checks on its enable in report_checks
    for cg in [c for c in cfg.clock_gates if c in written]:
        found = sta.clock_gating_checks([res.liberty], cfg.lead_flop, cg, out_dir / f"sta_gating_{cg}")
        out.append(gating_gate(cg, found))

    # the routed path with our Liberty and its SPEF
    v, spef, sdc = PATH_CASE / "zavsat_path.v", PATH_CASE / "zavsat_path.spef", PATH_CASE / "zavsat_path.sdc"
    sta.read_check([res.liberty], v, "zavsat_path", spef=spef, sdc=sdc, workdir=out_dir / "sta_path_read")
    dc = sta.path_dcalc([res.liberty], v, "zavsat_path", spef, sdc, out_dir / "sta_dcalc")
    out.append(path_dcalc_gate(cfg, dc, res.cells))
    # report_dcalc on every arc of every cell written, at off-grid slews and loads
    every_arc, dc_cells = dcalc_every_arc(cfg, res, out_dir / "sta_dcalc_cells")
    out.append(every_arc)
    pr = pathmod.run_path(cfg, kit, [res.liberty], corner, out_dir / "path")
    out.append(pathmod.path_gate(pr, cfg.limits.path_worst_rel,
                                 "path ff1/CLK -> ff2/D: ngspice of write_path_spice vs OpenSTA"))
    for p in pr:
        lines.append(f"- path {p.edge}: OpenSTA {p.sta_ns:.4f} ns, ngspice {p.spice_ns:.4f} ns, "
                     f"error {100 * p.rel_err:+.2f} %")
    sdf = sta.write_sdf([res.liberty], v, "zavsat_path", spef, sdc, out_dir / "zavsat_path.sdf", out_dir / "sta_sdf")
    sta.read_sdf_check([res.liberty], v, "zavsat_path", spef, sdc, sdf, out_dir / "sta_sdf_read")
    lines.append(f"- PASS OpenSTA reads back {res.liberty.name}, zavsat_path.spef and {sdf.name} with no error or warning")
    res.cost.mark("readers, report_dcalc, the write_path_spice path, SDF, Yosys", "checks them")
    return SignOff(out, lines, dc, pr, ym, dc_cells)


def write_reports(cfg: Config, res: library.LibraryResult, studies: dict, compared: list, left: list,
                  verdict: list[gates.Gate], ent: list[gates.Gate], device_gates: list[gates.Gate],
                  signed: SignOff, pngs: list, command: str) -> RunAll:
    """The details report, the short report and the verdict in summary.json; a failed gate
    is also marked in the Liberty file."""
    out_dir, corner = res.out_dir, res.corner
    gone = {lo.arc for lo in left}
    written = {cd.info.name for cd in res.cells}
    seq = [x for x in compared if x.cell not in cfg.direct_cells]
    cost, inv = res.cost, studies[res.arcs[0].label]
    arc_lines = ["", "## Every sequential arc", "",
                 "Each arc through the calculator: each flop's CLK->output through each data path that differs, "
                 "each latch's enable->Q and D->Q, the clock gate's CLK->GCLK. Its calculator's "
                 "worst anchor residual, and its held-out gate per class (worst error over the allowance; "
                 "every arc on every table entry in the main job, the arcs of heldout_sweep.ci_arcs on "
                 "heldout_sweep.ci_entries in CI).", "",
                 "| arc | anchor residual | entries run | cell_rise | cell_fall | rise_transition | fall_transition |",
                 "|---|---|---|---|---|---|---|"]
    for fa in res.arcs:
        n_run = int(sum(np.isfinite(ck.cell_rise).sum() for _, ck in fa.heldout.values()))
        arc_lines.append(f"| {fa.label} | {100 * fa.calc.anchor_residual_rel:.1f} % | {n_run} | "
                         + (" | ".join(f"{'PASS' if g else 'FAIL'} {g.measured:.3f}" for g in fa.gates) if fa.gates
                            else "not in this job's sample (heldout_sweep.ci_arcs) | | |") + " |")
    from .calculator.heldout import arc_table, class_table, summary
    arc_lines += ["", "Held-out worst and RMS relative error per arc and class, over every (VDD, T) of the grid "
                  "and every entry run:", ""]
    arc_lines += markdown(arc_table([(fa.label, summary(cfg, fa.heldout)) for fa in res.arcs if fa.heldout]))
    arc_lines += anchor_lines(cfg, res.arcs) + ramp_lines(cfg, res.arcs) + decomposition_lines(cfg, res.arcs, studies)
    arc_lines += ["", "Held-out worst and RMS relative error per arc class and kind, pooled over the arcs of the class "
                  "that ran held-out points (`heldout_summary.csv` adds each temperature):", ""]
    from .calculator.heldout import class_summary
    from .library import held_out_classes
    classes = held_out_classes(res.arcs)
    arc_lines += markdown(class_table(class_summary(cfg, classes)))
    absent = [c for c, a in classes.items() if not a]
    if absent:
        arc_lines += ["", f"No held-out runs in this job's sample (heldout_sweep.ci_arcs) for: {', '.join(absent)}."]
    arc_lines += ["", "The error histograms per arc class and kind are under \"Calculator\" above "
                  "(`heldout_histograms.png`)."]
    inv_lines = ["", "## Temperature inversion", "",
                 "Every arc: V_cross on every entry run (every entry in the main job, "
                 "inversion_sweep.ci_entries in CI), and the locus V_inv(T) (every arc at every inversion.local_c "
                 "in the main job; in CI the arcs of inversion_sweep.ci_locus_arcs at its ci_local_c, and those of "
                 "its ci_locus_misses at their temperatures).", ""]
    for fa in res.arcs:
        inv_lines += inversion.table_lines(studies[fa.label]) + [""]
    inv_lines += ["![inversion_locus](inversion_locus.png)"]

    lines = list(signed.lines)
    short_lines = list(lines)
    for x in [x for x in compared if x.cell in written and x.label not in gone]:
        unmet = x.cell in cfg.direct_cells and not x.upper_gate
        upper = f"- {'NOT MET (UNMET.md, Figures not met): ' if unmet else ''}{x.upper_gate.line()}"
        lines += [f"- {x.median_gate.line()}", upper]
        if x.cell in cfg.direct_cells:
            short_lines.append(upper)        # its median is among the verdict's gates shown

    bad = [g for g in ent if not g]
    lines.insert(0, f"- Liberty entries against independent simulations: {len(ent) - len(bad)} of {len(ent)} pass")
    shown = [g for g in verdict if g is not res.heldout_gate and g not in res.heldout_gates and g not in ent
             and not any(g in st.gates for st in studies.values()) and not any(g in fa.gates for fa in res.arcs)]
    left_lines = ["", "## Left out of the Liberty file", ""]
    if left:
        left_lines += ["Each arc or cell below missed an accuracy gate of the specification: it is not in "
                       f"{res.liberty.name} (a cell whose only delay arcs these are goes with them).", ""]
        left_lines += [f"- {lo.arc}: " + "; ".join(g.line() for g in lo.gates) for lo in left]
    else:
        left_lines += ["Nothing: every arc and cell characterised met its accuracy gates."]
    head = provenance(command)
    details = library_report(res, shown + bad, left_lines + arc_lines + inv_lines
                             + ["", "## Readers, path and shipped corner", ""] + lines + ["", "## Device plots", ""]
                             + [f"![{p.stem}]({p.name})" for p in pngs], head)
    failed = [g for g in verdict if not g]
    if failed:
        from .liberty.writer import mark_failed
        mark_failed(res.liberty, failed)
        details += "\n## VERDICT: FAIL\n\n" + "\n".join(f"- {g.line()}" for g in failed) + "\n"
    library.write_verdict(res, failed)
    details_path = write_report(out_dir / f"details_{corner.name}.md", details)
    text = short_report(
        head, f"# Zavsat at {corner.name} ({corner.process}, {corner.vdd_v} V, {corner.temperature_c} C)", verdict,
        left, res.arcs, studies, compared, class_summary(cfg, classes),
        device_summary_lines(res, device_gates[len(res.spec_rows):]),    # device_gates: the rows, then the playback's
        [g for g in shown if g not in device_gates and not any(g is x.median_gate or g is x.upper_gate for x in seq)],
        short_lines + cost_lines(cost),
        details_path.name, ["heldout_histograms", "inversion_locus"] + [p.stem for p in pngs], res.extrapolated)
    rep = write_report(out_dir / f"report_{corner.name}.md", text)
    return RunAll(res, verdict, text, rep, {"details": details_path, "dcalc": signed.dcalc, "path": signed.path,
                                            "shipped": compared, "yosys": signed.yosys,
                                            "entries": ent, "inversion": inv, "inversions": list(studies.values()),
                                            "studies": studies, "dcalc_cells": signed.dcalc_cells,
                                            "left_out": left})


DCALC_SLEWS_NS = (0.031, 0.052, 0.074)      # between the table's slews, off its grid
DCALC_LOADS_PF = (0.0043, 0.0112, 0.0187)   # between the table's loads, off its grid


def dcalc_every_arc(cfg: Config, res, workdir: Path) -> tuple[gates.Gate, list]:
    """OpenSTA's report_dcalc on every arc of every written cell against the calculator's
    own number at the same slew and load (a flop arc's calculator; a directly
    characterised cell's table), read the way a table-lookup delay calculator reads it."""
    from .signoff import sta
    verilog, sdc, arcs = sta.dcalc_netlist(res.cells, workdir, DCALC_SLEWS_NS, DCALC_LOADS_PF)
    got = sta.cells_dcalc([res.liberty], verilog, "zavsat_cells", sdc, arcs, workdir)
    return every_arc_gate(cfg, res, got), got


def every_arc_gate(cfg: Config, res, got) -> gates.Gate:
    """The gate of dcalc_every_arc on OpenSTA's parsed report_dcalc arcs (got): each arc
    edge against the calculator of its arc (res.arcs, but those with a `when`) at the
    corner's VDD and temperature, or else its written table (res.cells); every arc of
    every written cell must be reported on both output edges."""
    from .calculator.scaling import bilinear
    calcs = {(fa.info.name, fa.related, fa.out): fa for fa in res.arcs if not fa.predicted.when}
    tables = {(cd.info.name, a.related_pin, a.pin): a for cd in res.cells for a in cd.arcs}
    c = res.corner

    def ref_of(arc):
        kind = "cell_rise" if arc.edge == "rise" else "cell_fall"
        key = (arc.cell, arc.from_pin, arc.to_pin)
        fa = calcs.get(key)
        if fa is not None:
            return fa.calc.at(kind, c.vdd_v, c.temperature_c, arc.slew_in_ns, arc.load_pf)
        t = tables.get(key)
        if t is None:
            return None
        return bilinear(t.slews_ns, t.loads_pf, t.table(kind), arc.slew_in_ns, arc.load_pf)

    return dcalc_gate(got, tables, ref_of, cfg.limits.dcalc_vs_calculator_rel,
                      f"OpenSTA report_dcalc vs the calculator on every arc of every cell, {len(got)} arc edges")


def path_dcalc_gate(cfg: Config, dc, cells) -> gates.Gate:
    """The gate of OpenSTA's report_dcalc along the routed path (dc, sta.path_dcalc)
    against the written tables of its cells (cells: CellData), read bilinearly at the
    slew and load OpenSTA used; each arc on the path must be reported on both output
    edges."""
    from .calculator.scaling import bilinear
    calcs = {cd.info.name: cd for cd in cells}

    def ref_of(arc):
        cd = calcs.get(arc.cell)
        t = None if cd is None else next(
            (a for a in cd.arcs if a.pin == arc.to_pin and a.related_pin == arc.from_pin), None)
        if t is None:
            return None
        kind = "cell_rise" if arc.edge == "rise" else "cell_fall"
        return bilinear(t.slews_ns, t.loads_pf, t.table(kind), arc.slew_in_ns, arc.load_pf)

    return dcalc_gate(dc, {(a.cell, a.from_pin, a.to_pin) for a in dc}, ref_of, cfg.limits.dcalc_vs_calculator_rel,
                      f"OpenSTA report_dcalc vs the calculator, {len(dc)} arcs on the path")


DCALC_EDGES = ("rise", "fall")     # the output edges every delay arc has (cell_rise, cell_fall)


def dcalc_gate(got, expected, ref_of, rel: float, name: str) -> gates.Gate:
    """OpenSTA's report_dcalc delays (got: sta.DcalcArc) against the calculator's
    numbers: the worst relative error over every arc edge (gates.worst_rel against rel,
    cfg.limits.dcalc_vs_calculator_rel), with the arc edge it is on.

    ref_of(arc) is the calculator's delay (ns) at the arc's slew and load, None for an arc
    it has no table of. The gate fails, never passes, when an arc of expected (cell,
    from_pin, to_pin) lacks its rising or its falling output edge in got, when an arc of
    got has no calculator, when ref_of raises ValueError (a table it cannot read), and
    when gates.py refuses the numbers (ValueError: none, NaN)."""
    preds, refs, where, problems = [], [], [], []
    edges: dict[tuple, set] = {}
    for arc in got:
        label = f"{arc.cell} {arc.from_pin}->{arc.to_pin} {arc.edge}"
        try:
            ref = ref_of(arc)
        except ValueError as exc:
            problems.append(f"{label}: no calculator number ({exc})")
            continue
        if ref is None:
            problems.append(f"{label}: no calculator of this arc")
            continue
        preds.append(arc.delay_ns)
        refs.append(ref)
        where.append(label)
        edges.setdefault((arc.cell, arc.from_pin, arc.to_pin), set()).add(arc.edge)
    missing = [f"{c} {f}->{t} {e}" for (c, f, t) in sorted(expected) for e in DCALC_EDGES
               if e not in edges.get((c, f, t), ())]
    if missing:
        problems.append(f"arc edges OpenSTA did not compute: {missing}")
    try:
        g = gates.worst_rel(preds, refs, rel, name)
    except ValueError as exc:
        return gates.Gate(name, float("nan"), rel, False,
                          f"(cannot be judged: {exc}" + "".join(f"; {p}" for p in problems) + ")")
    err = np.abs(np.asarray(preds, float) - np.asarray(refs, float)) / np.abs(np.asarray(refs, float))
    k = int(np.argmax(np.where(np.isnan(err), np.inf, err)))
    detail = f"(worst at {where[k]}: OpenSTA {preds[k]:.6g} ns, calculator {refs[k]:.6g} ns"
    return gates.Gate(g.name, g.measured, g.limit, g.ok and not problems,
                      detail + "".join(f"; {p}" for p in problems) + ")")


def yosys_gate(cells: dict, kinds, liberty_name: str) -> gates.Gate:
    """The Yosys gate: the check design, mapped onto the written library alone, holds at
    least one cell of each kind of sequential cell written. cells: the mapped netlist's
    cell name -> count (yosys.MapResult.cells); kinds: (what, the written cells of that
    kind) for each kind written. No kind written is a failing gate: nothing was mapped."""
    kinds = [(what, list(names)) for what, names in kinds]
    unmapped = [what for what, names in kinds if not sum(cells.get(c, 0) for c in names) >= 1]
    ok = bool(kinds) and not unmapped
    why = "; no sequential cell written" if not kinds else \
        "".join(f"; no {what} mapped" for what in unmapped)
    return gates.Gate(f"Yosys maps the check design onto {liberty_name} alone: "
                      f"{', '.join(w for w, _ in kinds)}", float(ok), 1.0, ok, f"(cells {cells}{why})")


GATING_CHECKS = {"max": "library setup time", "min": "library hold time"}   # path delay -> its check


def gating_gate(cell: str, found) -> gates.Gate:
    """The report_checks gate of a written clock gate: OpenSTA's clock-gating checks on
    its enable (found: sta.GatingCheck) hold a setup check on the max path and a hold
    check on the min path."""
    seen = {(c.path_delay, c.check) for c in found}
    ok = all(pair in seen for pair in GATING_CHECKS.items())
    return gates.Gate(f"OpenSTA report_checks shows the clock-gating setup and hold checks of {cell}",
                      float(ok), 1.0, ok, "(" + "; ".join(c.line() for c in found) + ")")


# ----------------------------------------------------------------- report sections

def anchor_lines(cfg: Config, arcs) -> list[str]:
    """Each arc's anchors by entry: the outer supplies are every entry's; the middle supply
    is the entry's own (characterise/anchors.py)."""
    from .characterise.anchors import rule
    r = rule(cfg)
    t = arcs[0].calc.template
    ij = [(i, j) for i in range(len(t.slews_ns)) for j in range(len(t.loads_pf))]
    lines = ["", "Anchors per table entry (README, \"Anchors\"): every entry runs "
             f"{r.outer_v[0]:g} and {r.outer_v[1]:g} V at {', '.join(f'{x:g}' for x in r.temperatures_c)} C; its "
             "middle supply, at the same temperatures, is placed at the crossing V_cross that a first fit of those "
             f"six predicts ({r.default_middle_v:g} V where no edge crosses). The middle supply (V) of each entry "
             "(input slew ns / load pF):", "",
             "| arc | " + " | ".join(f"{t.slews_ns[i]:g} / {t.loads_pf[j]:g}" for i, j in ij) + " |",
             "|---|" + "---|" * len(ij)]
    for fa in arcs:
        mids = []
        for e in ij:
            own = {p.vdd_v for p in fa.calc.entry_anchors.get(e, ())} - set(r.outer_v)
            mids.append(", ".join(f"{v:g}" for v in sorted(own)) or "-")
        lines.append(f"| {fa.label} | " + " | ".join(mids) + " |")
    return lines


def ramp_corners(cfg: Config):
    """The held-out grid's slowest and fastest corners for the report's ramp shares: its
    lowest and its highest supply at its coldest temperature (below the crossing the cold
    is the slowest, above it the fastest)."""
    from .tables import Point
    t = min(cfg.heldout.temperature_c)
    return Point(min(cfg.heldout.vdd_v), t), Point(max(cfg.heldout.vdd_v), t)


def ramp_lines(cfg: Config, arcs) -> list[str]:
    """The share of each kind that the input ramp carries, at the slowest and the fastest
    corner, at the slow input slew into the small load: from the calculator's table (its
    slope in the slew, tables.slew_share), beside the direct runs' where the held-out
    runs hold both slews there; and the transitions' ramp term (calculator.ramp_share)."""
    from .tables import ArcTable, slew_share
    j = cfg.inversion_ci_entries[0][1]
    t0 = arcs[0].calc.template
    lines = ["", f"The input ramp's share at the slow input slew into the small load ({t0.slews_ns[-1]:g} ns, "
             f"{t0.loads_pf[j]:g} pF), at the held-out grid's slowest and fastest corners: for each kind the share "
             "its slope in the input slew carries (the table's value less its value at zero slew on the line through "
             "the two slews, over its value), calculator (direct, where the held-out runs hold both slews there); "
             "and the share of each transition that the calculator's ramp term carries (ramp / (drive + ramp)). "
             "At the slowest corner, below the lowest anchor supply, the calculator's share of the delay is about "
             "half the direct one (UNMET.md).", "",
             "| arc | corner | cell_rise | cell_fall | rise_transition | fall_transition | ramp term rise_transition | "
             "ramp term fall_transition |", "|---|---|---|---|---|---|---|---|"]
    for fa in arcs:
        for corner in ramp_corners(cfg):
            pred = fa.calc.predict(corner.vdd_v, corner.temperature_c)
            direct = fa.heldout.get(corner, (None, None))[1]
            cells = []
            for kind in ArcTable.KINDS:
                c = slew_share(pred.slews_ns, pred.table(kind))[j]
                d = None
                if direct is not None and np.all(np.isfinite(direct.table(kind)[:, j])):
                    d = slew_share(direct.slews_ns, direct.table(kind)[:, j:j + 1])[0]
                cells.append(f"{100 * c:.1f} %" + (f" ({100 * d:.1f} %)" if d is not None else ""))
            for kind in ("rise_transition", "fall_transition"):
                cells.append(f"{100 * fa.calc.ramp_share(kind, corner.vdd_v, corner.temperature_c)[-1, j]:.1f} %")
            lines.append(f"| {fa.label} | {corner.vdd_v:g} V, {corner.temperature_c:g} C | " + " | ".join(cells) + " |")
    return lines


def decomposition_lines(cfg: Config, arcs, studies) -> list[str]:
    """The temperature decomposition at V_cross, at CI's fixed entry, both edges, with the
    conditioning there (the whole of it per entry is in the inversion tables below)."""
    i, j = cfg.inversion_ci_entries[0]
    t0 = arcs[0].calc.template
    lines = ["", f"Temperature decomposition of d ln(delay)/dT (%/K, averaged over {cfg.inversion.pair_c[0]:g}.."
             f"{cfg.inversion.pair_c[1]:g} C) at the calculator's V_cross, at the slow input slew into the small "
             f"load ({t0.slews_ns[i]:g} ns, {t0.loads_pf[j]:g} pF), with V_cross's sensitivity "
             "(d ln(delay(T1)/delay(T2))/dV, % per 100 mV) and the supply error a 0.5 % error of that ratio causes:",
             "", "| arc | edge | V_cross calculator | direct | threshold | mobility | remainder | sensitivity | "
                 "V error at 0.5 % |", "|---|---|---|---|---|---|---|---|---|"]
    for fa in arcs:
        st = studies.get(fa.label)
        rows = [] if st is None else [r for r in st.rows if r.target.name == "cross" and (r.entry.i, r.entry.j) == (i, j)]
        for r in rows:
            tm = r.terms or {}
            sc, ve = r.sensitivity_pct_per_100mv, r.supply_error_v
            lines.append(f"| {fa.label} | {r.entry.edge} | {inversion._v(r.calc_v)} | {inversion._v(r.direct_v)} | "
                         + " | ".join(f"{tm[k]:+.4f}" if k in tm else "-" for k in ("threshold", "mobility", "remainder"))
                         + f" | {'-' if sc is None else f'{sc:+.2f}'} | {'-' if ve is None else f'{1000 * ve:.0f} mV'} |")
    return lines
