"""The zavsat command."""
from __future__ import annotations

import argparse
import shutil
import sys
from pathlib import Path

from .config import ConfigError, load_config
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
    for rep in sorted(out.glob("report_*.md")):
        shutil.copy(rep, REPORTS / rep.name)
        print(f"blessed {rep.name} -> reports/")
    return 0


def cmd_devices(a) -> int:
    from . import extract
    cfg = load_config(a.config)
    kit = resolve_kit(a.kit or cfg.kit_name)
    spec = a.kit_spec or extract.default_kit_spec_dir()
    points, models, _ = extract.extract_devices(cfg, kit, spec)
    for p in points:
        print(f"{p.device} {p.temperature_c:g}C VT={p.vt_v:.4f} V SS={1e3 * p.ss_v_per_dec:.1f} mV/dec "
              f"gm/ID max={p.gm_over_id_max:.1f} /V IDSAT={1e6 * p.idsat_a_per_um:.1f} uA/um "
              f"fit: VT={p.fit_vt_v:.4f} mu={p.fit_mu_cm2:.0f} vsat={p.fit_vsat_cm_s:.3g} rms={p.fit_rms_rel:.3f}")
    for r in extract.compare_with_spec(points, spec, cfg.device_sweep.spec_temperature_c):
        dev = "" if r.deviation is None else f" ({100 * r.deviation:+.1f} % from target)"
        print(f"SPEC {r.name} {r.measured:.4g} {r.unit} in [{r.lo}, {r.hi}] target {r.target}{dev}: "
              f"{'inside' if r.inside else 'OUTSIDE'}")
    for k, m in models.items():
        print(f"MODEL {m.device} dVT/dT={1e3 * m.dvt_dt_v_per_k:+.3f} mV/K mu_exp={m.mu_exp:.2f} "
              f"dvsat/dT={m.dvsat_dt_cm_s_per_k:+.3g} cm/s/K")
    return 0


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
    d = sub.add_parser("devices", help="device extraction and the kit-spec comparison")
    _common(d)
    d.add_argument("--kit-spec", type=Path, default=None)
    d.set_defaults(fn=cmd_devices)
    be = sub.add_parser("bench", help="benchmark the spine: ngspice runs, CPU seconds, cache replay ratio")
    _common(be)
    be.set_defaults(fn=cmd_bench)
    a = ap.parse_args(argv)
    try:
        return a.fn(a)
    except (ConfigError, KitError) as exc:
        print(f"zavsat: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
