"""The zavsat command."""
from __future__ import annotations

import argparse
import shutil
import sys
from pathlib import Path

from .config import ConfigError, load_config
from .devices.spec import SpecError
from .kit import KitError, resolve_kit
from .liberty import compare_files

ROOT = Path(__file__).resolve().parents[2]
SAMPLES = ROOT / "samples"
REPORTS = ROOT / "reports"


def _common(p):
    p.add_argument("--kit", default=None, help="process kit under $PDK_ROOT (default: the configuration's)")
    p.add_argument("--config", type=Path, default=None, help="a configuration TOML (default: the embedded one)")


def cmd_run(a) -> int:
    from .pipeline import run_all
    cfg = load_config(a.config)
    kit = resolve_kit(a.kit or cfg.kit_name)
    res = run_all(cfg, kit, Path(a.out), a.corner, kit_spec=a.kit_spec)
    print(res.report_text)
    sample = SAMPLES / res.spine.liberty.name
    if sample.is_file():
        diffs = compare_files(sample, res.spine.liberty)
        print(f"committed sample {sample.relative_to(ROOT)}: {'REPRODUCED' if not diffs else 'DIFFERS'}")
        for d in diffs[:20]:
            print(f"  {d}")
    else:
        print(f"no committed sample {sample.name}; `zavsat bless` commits this run's file")
    print(f"all gates: {'PASS' if res.ok else 'FAIL'}")
    return 0 if res.ok else 1


def cmd_bless(a) -> int:
    """Golden files change only through this explicit command."""
    out = Path(a.out)
    libs = sorted(out.glob("zavsat_*.lib"))
    if not libs:
        print(f"no Liberty file in {out}: run `zavsat run` first", file=sys.stderr)
        return 2
    SAMPLES.mkdir(exist_ok=True)
    for lib in libs:
        shutil.copy(lib, SAMPLES / lib.name)
        print(f"blessed {lib.name} -> samples/")
    for rep in sorted(out.glob("report_*.md")) + sorted(out.glob("devices_*.png")):
        shutil.copy(rep, REPORTS / rep.name)
        print(f"blessed {rep.name} -> reports/")
    return 0


def cmd_devices(a) -> int:
    """The whole device grid: extraction, coefficients, kit spec, playback, surfaces."""
    import resource

    from . import devices
    from .devices import report as devreport
    from .runner import STATS
    cfg = load_config(a.config)
    kit = resolve_kit(a.kit or cfg.kit_name)
    out = Path(a.out)
    ds = devices.extract_devices(cfg, kit, a.kit_spec)
    text = "\n".join(devreport.point_table(ds) + devreport.tables(cfg, ds, full=True))
    pngs = devreport.plots(cfg, ds, out)
    text += "\n" + "\n".join(f"![{p.stem}]({p.name})" for p in pngs) + "\n"
    (out / "devices.md").write_text(text)
    devices.save(out / "devices.json", ds)
    if ds.surfaces:
        devices.surface.save_surfaces(out / "surfaces.npz", ds.surfaces)
    print(text)
    if a.csv:
        print(f"wrote {devices.write_csv(Path(a.csv), cfg, ds.points)}")
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice runs: {STATS['runs']} ({STATS['cached']} replayed from the cache), "
          f"child CPU {r.ru_utime + r.ru_stime:.1f} s")
    bad = [x for x in ds.spec_rows if not x.inside]
    for x in bad:
        print(f"FAIL {x.gate().line()}")
    print(f"kit spec: {len(ds.spec_rows) - len(bad)} of {len(ds.spec_rows)} rows inside their range")
    return 0 if not bad else 1


def cmd_bench(a) -> int:
    from .bench import bench_spine
    cfg = load_config(a.config)
    kit = resolve_kit(a.kit or cfg.kit_name)
    for k, v in bench_spine(cfg, kit).items():
        print(f"BENCH {k} {v:.4g}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="zavsat", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="the spine at one use corner: devices, calculator, Liberty, readers, path")
    _common(r)
    r.add_argument("--corner", default=None, help="use corner (default: the configuration's spine corner)")
    r.add_argument("--out", default="build/zavsat", help="output folder (default: build/zavsat)")
    r.add_argument("--kit-spec", type=Path, default=None, help="folder of the kit's process-spec CSV tables")
    r.set_defaults(fn=cmd_run)
    b = sub.add_parser("bless", help="copy a run's Liberty file and report into samples/ and reports/")
    b.add_argument("--out", default="build/zavsat")
    b.set_defaults(fn=cmd_bless)
    d = sub.add_parser("devices", help="device extraction over the whole grid, temperature coefficients, "
                                       "kit spec, playback and the cells' Id(VGS, VDS) surfaces")
    _common(d)
    d.add_argument("--kit-spec", type=Path, default=None, help="folder of the kit's process-spec CSV tables")
    d.add_argument("--csv", default=None, help="write one row per (device, W, L, T) to this CSV file")
    d.add_argument("--out", default="build/zavsat/devices", help="folder for the report, plots, JSON and surfaces")
    d.set_defaults(fn=cmd_devices)
    be = sub.add_parser("bench", help="benchmark the spine: ngspice runs, CPU seconds, cache replay ratio")
    _common(be)
    be.set_defaults(fn=cmd_bench)
    a = ap.parse_args(argv)
    try:
        return a.fn(a)
    except (ConfigError, KitError, SpecError) as exc:
        print(f"zavsat: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
