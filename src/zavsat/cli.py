"""The zavsat command."""
from __future__ import annotations

import argparse
import os
import shutil
import signal
import sys
from pathlib import Path

from .config import ConfigError, load_config
from .calculator.scaling import CalculatorError
from .devices.spec import SpecError
from .kit import KitError, resolve_kit
from .liberty.reader import compare_files

ROOT = Path(__file__).resolve().parents[2]
SAMPLES = ROOT / "samples"
REPORTS = ROOT / "reports"


def _common(p):
    p.add_argument("--kit", default=None, help="process kit under $PDK_ROOT (default: the configuration's)")
    p.add_argument("--config", type=Path, default=None, help="a configuration TOML (default: the embedded one)")


def _point(p):
    """The (VDD, T) of predict and liberty, where the saved calculator is, and the netlists."""
    p.add_argument("--vdd", type=float, required=True, help="supply (V), inside kit.supply_range_v")
    p.add_argument("--temp", type=float, required=True, help="temperature (C); outside -40..125 C is flagged")
    p.add_argument("--model-dir", default="build/zavsat", help="where the saved calculator is (default build/zavsat)")
    p.add_argument("--netlist", type=Path, action="append", default=[], metavar="FILE",
                   help="characterise each cell asked for that FILE defines (.subckt of the cell's name) from FILE "
                        "instead of the kit's netlist, e.g. one extracted from its layout (repeatable); a saved "
                        "calculator built from another netlist is refused")


def _with_netlists(kit, files, cells):
    """The kit with each of cells taken from the file that defines it (--netlist)."""
    from .kit import KitError
    for f in files:
        found = []
        for cell in cells:
            try:
                kit = kit.with_netlist(cell, f)
                found.append(cell)
            except KitError as exc:
                if "has no .subckt" not in str(exc):
                    raise
        if not found:
            raise KitError(f"netlist {f} defines none of the cells asked for ({', '.join(cells)})")
    return kit


def _out_dir(path) -> Path:
    """An output folder, made now: one that cannot be made is the user's error."""
    out = Path(path)
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as exc:
        raise ConfigError(f"cannot create the output folder {out}: {exc.strerror}") from None
    return out.resolve()


def cmd_run(a) -> int:
    import time
    t0 = time.monotonic()
    from .mainjob import run_all
    cfg = load_config(a.config)
    cfg.corner(a.corner or cfg.default_corner)        # an unknown corner before anything runs
    kit = resolve_kit(a.kit or cfg.kit_name)
    res = run_all(cfg, kit, _out_dir(a.out), a.corner, kit_spec=a.kit_spec,
                  command=" ".join(["zavsat", *a.argv]))
    import resource

    from .mainjob import summary_lines
    from .sim.runner import STATS
    rc = 0 if res.ok else 1
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    _say(rc, *summary_lines(res), f"ngspice runs: {STATS['runs']} ({STATS['cached']} replayed from the cache), "
                                  f"ngspice CPU {STATS['cpu_s'] / 60:.1f} min, every child process's CPU "
                                  f"{(r.ru_utime + r.ru_stime) / 60:.1f} min, wall "
                                  f"{(time.monotonic() - t0) / 60:.1f} min")
    sample = SAMPLES / res.library.liberty.name
    if sample.is_file():
        diffs = compare_files(sample, res.library.liberty)
        _say(rc, f"committed sample {sample.relative_to(ROOT)}: {'REPRODUCED' if not diffs else 'DIFFERS'}",
             *[f"  {d}" for d in diffs[:20]])
    else:
        _say(rc, f"no committed sample {sample.name}; `zavsat bless` commits this run's file")
    return rc


def _say(rc: int, *lines: str) -> int:
    """Print lines; a reader that went away (`zavsat run | head`) ends the printing, never the
    run's exit code rc."""
    try:
        for line in lines:
            print(line)
        sys.stdout.flush()
    except BrokenPipeError:
        try:
            os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        except (OSError, ValueError):
            pass
    return rc


def cmd_bless(a) -> int:
    """Golden files change only through this explicit command."""
    import json
    out = Path(a.out)
    libs = sorted(out.glob("zavsat_*.lib"))
    if not libs:
        print(f"zavsat: no Liberty file in {out}: run `zavsat run` first", file=sys.stderr)
        return 2
    summary = out / "summary.json"
    try:
        verdict = json.loads(summary.read_text())
        failed = [g["name"] for g in verdict["failed_gates"]]
        ok = verdict["verdict"] == "PASS" and not failed
    except (OSError, ValueError, KeyError, TypeError):
        print(f"zavsat: {summary} holds no verdict: the run did not finish; nothing blessed", file=sys.stderr)
        return 2
    if not ok:
        print(f"zavsat: the run in {out} failed {len(failed)} gate(s) ({'; '.join(failed)}); nothing blessed",
              file=sys.stderr)
        return 2
    SAMPLES.mkdir(exist_ok=True)
    for lib in libs:
        shutil.copy(lib, SAMPLES / lib.name)
        _say(0, f"blessed {lib.name} -> samples/")
    for rep in sorted(out.glob("report_*.md")) + sorted(out.glob("devices_*.png")) + \
            sorted(out.glob("heldout_*.png")) + sorted(out.glob("heldout_*.csv")) + \
            sorted(out.glob("inversion_*.png")):
        shutil.copy(rep, REPORTS / rep.name)
        _say(0, f"blessed {rep.name} -> reports/")
    return 0


def cmd_devices(a) -> int:
    """The whole device grid: extraction, coefficients, kit spec, playback, surfaces."""
    import resource

    from . import devices
    from .devices import report as devreport
    from .sim.runner import STATS
    cfg = load_config(a.config)
    kit = resolve_kit(a.kit or cfg.kit_name)
    out = _out_dir(a.out)
    ds = devices.extract_devices(cfg, kit, a.kit_spec)
    text = "\n".join(devreport.point_table(ds) + devreport.tables(cfg, ds, full=True))
    pngs = devreport.plots(cfg, ds, out)
    text += "\n" + "\n".join(f"![{p.stem}]({p.name})" for p in pngs) + "\n"
    (out / "devices.md").write_text(text)
    devices.save(out / "devices.json", ds, kit=kit, cfg=cfg)
    if ds.surfaces:
        devices.surface.save_surfaces(out / "surfaces.npz", ds.surfaces)
    from .devices.playback import in_sample_gate, unseen_gates
    bad = [x for x in ds.spec_rows if not x.inside]
    played = [in_sample_gate(cfg, ds.playback)] + unseen_gates(cfg, ds.playback)
    rc = 0 if not bad and all(played) else 1
    _say(rc, text)
    if a.csv:
        _say(rc, f"wrote {devices.write_csv(Path(a.csv), cfg, ds.points)}")
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return _say(rc, f"ngspice runs: {STATS['runs']} ({STATS['cached']} replayed from the cache), "
                    f"child CPU {r.ru_utime + r.ru_stime:.1f} s", *[f"FAIL {x.gate().line()}" for x in bad],
                f"kit spec: {len(ds.spec_rows) - len(bad)} of {len(ds.spec_rows)} rows inside their range",
                *[g.line() for g in played])


def _calculators(cfg, kit, cell: str, model_dir: Path, arc: str | None = None) -> list:
    """The saved calculators of a cell's arcs (its first arc first), or of the one named by
    arc ("related->pin"), rebuilt (from the simulation cache) when missing. A saved calculator
    built from another netlist than the one asked for is refused."""
    from .calculator import scaling as calculator
    from . import library
    from .cells import cell_info
    cell_info(cell)                     # an unknown cell is an error before anything is built
    first = Path(model_dir) / library.calculator_file(cell)
    paths = ([first] if first.is_file() else []) + sorted(Path(model_dir).glob(f"calculator_{cell}__*.json"))
    calcs = [calculator.load(p) for p in paths]
    want = kit.netlist_digest(cell)
    for p, c in zip(paths, calcs):
        if c.template.cell != cell:
            raise calculator.CalculatorError(f"{p} holds {c.template.cell}, not {cell}")
        # a calculator saved before netlists were recorded was built from the kit's netlist
        if (c.netlist_sha256 or kit.netlist_digest_of_kit(cell)) != want:
            raise calculator.CalculatorError(f"{p} was built from another netlist of {cell} than {kit.netlist_of(cell)}: "
                                             "give another --model-dir")
    if arc is not None:
        calcs = [c for c in calcs if f"{c.template.related_pin}->{c.template.pin}" == arc and not c.template.when]
    if calcs:
        return calcs
    print(f"zavsat: no saved calculator of {cell}{' ' + arc if arc else ''} in {model_dir}; building it (the "
          "simulation cache replays known runs)", file=sys.stderr)
    return library.build_calculator(cfg, kit, cell, model_dir, arc=arc)


def cmd_predict(a) -> int:
    """The calculator's tables at any accepted (VDD, T)."""
    import json
    cfg = load_config(a.config)
    extrapolated = cfg.check_operating_point(a.vdd, a.temp)
    kit = _with_netlists(resolve_kit(a.kit or cfg.kit_name), a.netlist, [a.cell])
    tabs = [c.predict(a.vdd, a.temp) for c in _calculators(cfg, kit, a.cell, Path(a.model_dir), a.arc)]
    arcs = [{"pin": t.pin, "related_pin": t.related_pin, "timing_type": t.timing_type,
             "timing_sense": t.timing_sense, "when": t.when, "index_1": list(t.slews_ns),
             "index_2": list(t.loads_pf),
             **{k: [[round(float(x), 6) for x in row] for row in t.table(k)] for k in t.KINDS}} for t in tabs]
    d = {"cell": a.cell, "vdd_v": a.vdd, "temperature_c": a.temp, "extrapolated": extrapolated, "arcs": arcs}
    if a.json:
        return _say(0, json.dumps(d, indent=1))
    out = [f"{a.cell} at {a.vdd:g} V, {a.temp:g} C"
           f"{' (EXTRAPOLATED: outside the models temperature range)' if extrapolated else ''}"]
    for t in tabs:
        out.append(f"{t.related_pin} -> {t.pin}{' when ' + t.when if t.when else ''}: {t.timing_type}, "
                   f"{t.timing_sense}; index_1 slews (ns) {list(t.slews_ns)}, index_2 loads (pF) {list(t.loads_pf)}")
        out += [f"  {k} (ns): " + " | ".join(" ".join(f"{x:.5f}" for x in row) for row in t.table(k))
                for k in t.KINDS]
    return _say(0, *out)


def cmd_liberty(a) -> int:
    """A Liberty file at any accepted (VDD, T): an ad-hoc corner named from V and T."""
    from .tables import Point
    from .cells import cell_info
    from .libheader import read_header
    from .liberty.writer import LibraryContent, write_liberty
    from . import library
    cfg = load_config(a.config)
    corner = library.adhoc_corner(cfg, a.vdd, a.temp)
    kit = resolve_kit(a.kit or cfg.kit_name)
    header = read_header(kit.liberty(cfg.shipped_liberty))
    chosen = a.cell or list(cfg.calculated_cells)
    for cell in chosen:
        cell_info(cell)                 # an unknown cell is an error before anything runs
        if cell not in cfg.calculated_cells:
            raise CalculatorError(f"no calculator for {cell}: the cells with one are {', '.join(cfg.calculated_cells)}")
    kit = _with_netlists(kit, a.netlist, chosen)
    cells = []
    for cell in chosen:
        info = cell_info(cell)
        cells.append(library.sequential_cell_data(cfg, kit, header, info, [
            c.predict(a.vdd, a.temp) for c in _calculators(cfg, kit, cell, Path(a.model_dir))], Point(a.vdd, a.temp)))
    content = LibraryContent(f"zavsat_{corner.name}", corner, cells, corner.extrapolated,
                             [f"sequential cells ({', '.join(chosen)}): scaling calculator from "
                              "device fits, ad-hoc corner"])
    path = write_liberty(Path(a.out), content, header, kit)
    return _say(0, f"wrote {path} ({corner.name}{', EXTRAPOLATED' if corner.extrapolated else ''})")


def cmd_inversion(a) -> int:
    """The temperature-inversion supplies of every arc of a cell, calculator against a direct sweep."""
    import json

    from .calculator import inversion
    from .reference import simulator
    from .cells import cell_info
    from .libheader import read_header
    cfg = load_config(a.config)
    kit = resolve_kit(a.kit or cfg.kit_name)
    info = cell_info(a.cell)
    calcs = [c for c in _calculators(cfg, kit, a.cell, Path(a.model_dir), a.arc) if not c.template.when]
    if a.arc is not None:
        arcs = {f"{c.template.related_pin}->{c.template.pin}": c for c in calcs}
        if a.arc not in arcs:
            raise ConfigError(f"{a.cell} has no arc {a.arc!r}; its arcs: {', '.join(arcs)}")
        calcs = [arcs[a.arc]]
    header = read_header(kit.liberty(cfg.shipped_liberty))
    subset = None if a.entries == "all" else cfg.inversion_ci_entries
    out = _out_dir(a.out)
    studies, lines = [], []
    for n, calc in enumerate(calcs):
        t = calc.template
        inv = inversion.study(cfg, calc, simulator.arc_simulator(cfg, kit, header, info, t.related_pin, t.pin), subset,
                              local_c=None if a.entries == "all" else cfg.inversion_ci_local_c)
        first = n == 0 and a.arc is None
        tag = a.cell if first else f"{a.cell}__{t.pin}__{t.related_pin}"
        inversion.write_json(out / f"inversion_{tag}.json", inv)
        png = inversion.plot_locus(out / f"inversion_locus_{tag}.png", cfg, inv)
        studies.append(inv)
        lines += inversion.table_lines(inv) + [f"wrote {png}", ""]
    rc = 0 if all(g for inv in studies for g in inv.gates) else 1
    return _say(rc, json.dumps([inv.to_json() for inv in studies], indent=1)) if a.json else _say(rc, *lines)


def cmd_cache(a) -> int:
    """verify: check every entry's checksums; clean: remove damaged, incomplete and failed runs."""
    from .sim.runner import cache_root, clean_cache, verify_cache
    root = Path(a.cache) if a.cache else cache_root()
    if a.action == "verify":
        good, bad = verify_cache(root)
        return _say(0 if not bad else 1, *[f"DAMAGED {p}: {why}" for p, why in bad],
                    f"cache {root}: {good} good entries, {len(bad)} damaged or incomplete")
    removed = clean_cache(root)
    return _say(0, *[f"removed {p}" for p in removed],
                f"cache {root}: {len(removed)} folders removed (damaged, incomplete or failed runs)")


def cmd_bench(a) -> int:
    from .bench import bench_library, bench_steps
    cfg = load_config(a.config)
    kit = resolve_kit(a.kit or cfg.kit_name)
    if a.distributed:
        from .bench import bench_distributed
        figures = bench_distributed(cfg, kit)
    elif a.stored_state:
        from .bench import bench_stored_state
        figures = bench_stored_state(cfg, kit)
    else:
        figures = bench_steps(cfg, kit, a.old_step_ps) if a.steps else bench_library(cfg, kit)
    from . import frames
    table = frames.table([{"figure": k, "value": float(v)} for k, v in figures.items()])
    lines = [f"BENCH {f} {v:.4g}" for f, v in table.itertuples(index=False)]
    if a.csv:
        lines.append(f"wrote {frames.write_csv(Path(a.csv), table)}")
    return _say(0, *lines)


ENVIRONMENT = """environment:
  PDK_ROOT        folder holding the kit (ihp-sg13g2)
  ZAVSAT_CACHE    simulation cache (default ~/.cache/zavsat/ngspice), keyed by each rendered deck
  ZAVSAT_JOBS     parallel ngspice runs (default: the machine's cores)
  ZAVSAT_SCHEDULER  a Dask distributed scheduler's address (as --scheduler)
  ZAVSAT_SHARED   the shared folder with the kit spec tables (default ../shared)"""

def _user_errors():
    from .characterise.constraints import ConstraintError
    from .devices.model import GeometryError
    from .libheader import LibertyError
    from .sim.measure import MeasureError
    from .signoff.path import PathError
    from .sim.runner import CacheError, CacheWriteError, SimulationError
    from .saved import SavedModelError
    from .signoff.sta import StaError
    from .signoff.yosys import YosysError
    return (ConfigError, KitError, SpecError, CalculatorError, SimulationError, CacheError, CacheWriteError,
            LibertyError, MeasureError, GeometryError, StaError, YosysError, PathError, ConstraintError,
            SavedModelError)


def _epilog() -> str:
    from .cells import load_cells
    try:
        cfg = load_config()
        corners = "\n".join(f"  {c.name}: {c.process}, {c.vdd_v} V, {c.temperature_c} C"
                            f"{' (extrapolated)' if c.extrapolated else ''}" for c in cfg.use_corners.values())
        flop = ", ".join(cfg.calculated_cells)
    except ConfigError as exc:
        corners, flop = f"  (the embedded configuration does not load: {exc})", "?"
    cells = ", ".join(sorted(load_cells()))
    return (f"use corners (--corner):\n{corners}\n\ncells with a calculator: {flop}; cells known: {cells}\n\n"
            + ENVIRONMENT)


def _first_line(exc: BaseException) -> str:
    """The error's first line, without the colon that leads into the lines below it (a log's tail)."""
    text = str(exc).strip() or type(exc).__name__
    return text.splitlines()[0].rstrip().removesuffix(":")


def main(argv=None) -> int:
    from importlib.metadata import PackageNotFoundError, version
    try:
        ver = version("zavsat")
    except PackageNotFoundError:
        ver = "unknown"
    ap = argparse.ArgumentParser(prog="zavsat", description=__doc__, epilog=_epilog(),
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--version", action="version", version=f"zavsat {ver}")
    ap.add_argument("--debug", action="store_true", help="show the traceback of an error")
    ap.add_argument("--quiet", action="store_true", help="no progress bars on stderr")
    ap.add_argument("--scheduler", default=None, metavar="ADDRESS",
                    help="run ngspice on a Dask distributed scheduler (or set ZAVSAT_SCHEDULER); the cache "
                         "must sit on a file system every worker sees")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="the library at one use corner: devices, calculator, Liberty, readers, path")
    _common(r)
    r.add_argument("--corner", default=None, help="use corner (default: the configuration's default corner)")
    r.add_argument("--out", default="build/zavsat", help="output folder (default: build/zavsat)")
    r.add_argument("--kit-spec", type=Path, default=None, help="folder of the kit's process-spec CSV tables")
    r.set_defaults(fn=cmd_run)
    b = sub.add_parser("bless", help="copy a run's Liberty file and report into samples/ and reports/")
    b.add_argument("--out", default="build/zavsat", help="the run's output folder (default build/zavsat)")
    b.set_defaults(fn=cmd_bless)
    d = sub.add_parser("devices", help="device extraction over the whole grid, temperature coefficients, "
                                       "kit spec, playback and the cells' Id(VGS, VDS) surfaces")
    _common(d)
    d.add_argument("--kit-spec", type=Path, default=None, help="folder of the kit's process-spec CSV tables")
    d.add_argument("--csv", default=None, help="write one row per (device, W, L, T) to this CSV file")
    d.add_argument("--out", default="build/zavsat/devices", help="folder for the report, plots, JSON and surfaces")
    d.set_defaults(fn=cmd_devices)
    pr = sub.add_parser("predict", help="the calculator's tables at any accepted (VDD, T); no ngspice once built")
    _common(pr)
    pr.add_argument("--cell", required=True, help="a cell with a calculator (see below)")
    _point(pr)
    pr.add_argument("--arc", default=None, metavar="RELATED->PIN",
                    help="one arc of the cell, e.g. CLK->Q (default: every arc); only its calculator is built")
    pr.add_argument("--json", action="store_true", help="print JSON instead of text")
    pr.set_defaults(fn=cmd_predict)
    lb = sub.add_parser("liberty", help="write a Liberty file at any accepted (VDD, T), an ad-hoc corner")
    _common(lb)
    _point(lb)
    lb.add_argument("--out", required=True, help="the Liberty file to write")
    lb.add_argument("--cell", action="append", default=None,
                    help="a cell to write (repeatable; default: every cell with a calculator)")
    lb.set_defaults(fn=cmd_liberty)
    iv = sub.add_parser("inversion", help="the supply where each arc's d(delay)/dT changes sign: V_cross and the "
                                          "locus V_inv(T), calculator against a direct sweep, with the threshold, "
                                          "mobility and remainder terms")
    _common(iv)
    iv.add_argument("--cell", required=True, help="a cell with a calculator (see below)")
    iv.add_argument("--arc", default=None, metavar="RELATED->PIN",
                    help="one arc of the cell, e.g. CLK->Q (default: every arc without a when condition)")
    iv.add_argument("--entries", choices=("all", "ci"), default="all",
                    help="table entries swept directly: all (default) or CI's fixed subset (inversion_sweep.ci_entries, "
                         "with the locus at inversion_sweep.ci_local_c)")
    iv.add_argument("--model-dir", default="build/zavsat", help="where the saved calculator is (default build/zavsat)")
    iv.add_argument("--out", default="build/zavsat", help="folder for the JSON and the locus plot")
    iv.add_argument("--json", action="store_true", help="print JSON instead of text")
    iv.set_defaults(fn=cmd_inversion)
    ca = sub.add_parser("cache", help="verify the simulation cache's checksums, or clean out damaged, incomplete "
                                      "and failed runs (run clean when no zavsat job is running)")
    ca.add_argument("action", choices=("verify", "clean"), help="verify or clean")
    ca.add_argument("--cache", default=None, help="the cache folder (default $ZAVSAT_CACHE or ~/.cache/zavsat/ngspice)")
    ca.set_defaults(fn=cmd_cache)
    be = sub.add_parser("bench", help="benchmark the library build: ngspice runs, CPU seconds, cache replay ratio")
    _common(be)
    be.add_argument("--steps", action="store_true",
                    help="the anchors and the held-out grid at the old and the configured transient step")
    be.add_argument("--old-step-ps", type=float, default=1.0, help="the old maximum step (default 1 ps)")
    be.add_argument("--distributed", action="store_true",
                    help="a fixed sample on the local pool and on a Dask LocalCluster of two workers")
    be.add_argument("--stored-state", action="store_true",
                    help="CPU seconds per table point of a fixed sample (one arc of each kind of direct deck at the "
                         "held-out grid's slowest and fastest corners) with the full stimulus and with stored-state "
                         "edges, and their ratio per kind")
    be.add_argument("--csv", default=None, help="also write the figures to this CSV file (figure, value)")
    be.set_defaults(fn=cmd_bench)
    for sp in sub.choices.values():
        sp.epilog, sp.formatter_class = ap.epilog, argparse.RawDescriptionHelpFormatter
    a = ap.parse_args(argv)
    a.argv = list(sys.argv[1:] if argv is None else argv)
    from .sim.runner import PROGRESS, SCHEDULER, stop_now
    if argv is None:
        # the command line: Ctrl-C ends every run at once (a caller of main() keeps its own)
        signal.signal(signal.SIGINT, stop_now)
    PROGRESS["quiet"] = a.quiet
    SCHEDULER["address"] = a.scheduler
    try:
        return a.fn(a)
    except BrokenPipeError:
        # the reader went away before the command could say how it ended (each command
        # prints through _say, which keeps its exit code): not a success
        try:
            os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        except (OSError, ValueError):
            pass
        print("zavsat: the output was closed before the command ended", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("zavsat: interrupted; completed runs stay in the cache", file=sys.stderr)
        return 130
    except _user_errors() as exc:
        if a.debug:
            raise
        print(f"zavsat: {_first_line(exc)}", file=sys.stderr)
        return 2
    except OSError as exc:
        if a.debug:
            raise
        # the file it names, when it names one (a failed write of an open file names none)
        where = f": {exc.filename}" if exc.filename else ""
        print(f"zavsat: {exc.strerror or _first_line(exc)}{where}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
