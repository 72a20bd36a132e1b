"""The devices' short report: tables of the extraction, the temperature coefficients
with their residuals, the kit spec, the playback; and small matplotlib plots."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..config import Config
from . import DeviceSet, tempco

SHOWN = ("vt_v", "ss_mv_per_dec", "mu_cm2_per_vs", "vsat_cm_per_s", "ec_v_per_um", "idsat_ua_per_um")


def point_table(ds: DeviceSet) -> list[str]:
    """One row per (device, W, L, T): the extraction."""
    L = ["### Extraction per device, W x L and temperature", "",
         "| device | W x L (um) | T (C) | VT (V) | SS (mV/dec) | gm/ID max (1/V) | IDSAT (uA/um) | IOFF log10(A/um) "
         "| DIBL (mV/V) | mu (cm2/Vs) | vsat (cm/s) | Ec (V/um) | fit VT (V) | fit worst Ieff |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in sorted(ds.points, key=lambda p: (p.device, p.w_um, p.l_um, p.temperature_c)):
        L.append(f"| {p.device} | {p.w_um:g} x {p.l_um:g} | {p.temperature_c:g} | {p.vt_v:.4f} | "
                 f"{1e3 * p.ss_v_per_dec:.1f} | {p.gm_over_id_max_per_v:.1f} | {1e6 * p.idsat_a_per_um:.1f} | "
                 f"{p.ioff_log10_a_per_um:.2f} | {1e3 * p.dibl_v_per_v:.1f} | {p.fit_mu_cm2:.1f} | "
                 f"{p.fit_vsat_cm_s:.3g} | {p.fit_ec_v_per_um:.3g} | {p.fit_vt_v:.4f} | "
                 f"{100 * p.fit_worst_ieff_rel:.1f} % |")
    return L + [""]


def tables(cfg: Config, ds: DeviceSet, full: bool = False) -> list[str]:
    """The devices' section; full adds every geometry's coefficients (else the
    reference device's and a summary of the worst residual per parameter)."""
    g = cfg.device_grid
    lo, hi = cfg.model_temperature_range_c
    L = ["## Devices", "",
         f"{len(ds.points)} points: {cfg.nmos} and {cfg.pmos} at W = {', '.join(f'{w:g}' for w in g.widths_um)} um "
         f"x L = {', '.join(f'{l:g}' for l in g.lengths_um)} um, at "
         f"{', '.join(f'{t:g}' for t in g.temperatures_c)} C (outside {lo:g}..{hi:g} C: extrapolated, flagged).", "",
         "### Kit spec (27 C, each at its own measurement condition)", "",
         "| parameter | W x L (um) | measured | unit | min | target | max | deviation | inside | note |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for r in ds.spec_rows:
        dev = "" if r.deviation is None else f"{100 * r.deviation:+.1f} %"
        L.append(f"| {r.name} | {r.geometry[0]:g} x {r.geometry[1]:g} | {r.measured:.4g} | {r.unit} | {_o(r.lo)} | "
                 f"{_o(r.target)} | {_o(r.hi)} | {dev} | {'yes' if r.inside else 'NO'} | {r.note} |")
    L += ["", "### Temperature coefficients (least squares over "
          f"{', '.join(f'{t:g}' for t in g.temperatures_c if lo <= t <= hi)} C; 150 C predicted)", "",
          "Reference 27 C. Linear: per K; mu: the exponent m of mu ~ T^-m. Residual: rms and worst of the "
          "fit over its temperatures. 150 C: the coefficient's prediction against the 150 C sweep.", "",
          "| device | W x L (um) | parameter | at 27 C | coefficient | rel. (%/K) | rms residual | worst residual "
          "| 150 C error |", "|---|---|---|---|---|---|---|---|---|"]
    shown = set(SHOWN) | {tempco.ieff_name(v) for v in g.supplies_v}
    ref = (cfg.device_sweep.reference_w_um, cfg.device_sweep.reference_l_um)
    for c in ds.coefficients:
        if c.name not in shown or not (full or (c.w_um, c.l_um) == ref):
            continue
        out = "; ".join(f"{100 * o['error_rel']:+.1f} %" for o in c.outside.values())
        L.append(f"| {c.device} | {c.w_um:g} x {c.l_um:g} | {c.name} | {c.value_ref:.4g} | {c.coefficient:.4g} "
                 f"{c.coefficient_unit} | {100 * c.relative_per_k:+.3f} | {c.rms_residual:.3g} | "
                 f"{c.worst_residual:.3g} ({100 * c.worst_residual_rel:.1f} %) | {out} |")
    L += ["", "Worst residual of each coefficient over every W x L (relative to the value):", ""]
    for name in sorted(shown):
        cs = [c for c in ds.coefficients if c.name == name]
        for dev in sorted({c.device for c in cs}):
            w = max((c for c in cs if c.device == dev), key=lambda c: c.worst_residual_rel)
            L.append(f"- {dev} {name}: worst residual {100 * w.worst_residual_rel:.2f} % at {w.w_um:g} x {w.l_um:g} um")
    L += ["", "### The drive model (joint fit over temperature, per W x L), at the reference device", ""]
    for pol, m in ds.models.items():
        c = m.coefficients()
        f = m.fits[(m.reference_w_um, m.reference_l_um)]
        L.append(f"- {m.device} {m.reference_w_um:g} x {m.reference_l_um:g} um: VT = {c['vt_v']:.4f} V "
                 f"{1e3 * c['dvt_dt_v_per_k']:+.3f} mV/K, mu = {c['mu_cm2']:.1f} cm2/Vs (T/300K)^-{c['mu_exp']:.2f}, "
                 f"vsat = {c['vsat_cm_s']:.3g} cm/s {c['dvsat_dt_cm_s_per_k']:+.3g} cm/s/K, theta = "
                 f"{c['theta_per_v']:.3f} 1/V, eta = {c['eta']:.3f}, n = {c['n']:.3f}; Ieff rms "
                 f"{100 * f.rms_rel:.2f} %, worst {100 * f.worst_ieff_rel:.2f} %")
    worst = {pol: max(f.worst_ieff_rel for f in m.fits.values()) for pol, m in ds.models.items()}
    L.append("- worst Ieff residual of the joint fits over every W x L and fitted temperature: "
             + ", ".join(f"{ds.models[k].device} {100 * v:.2f} %" for k, v in worst.items()))
    L += ["", "### Playback in ngspice (behavioural sources beside the transistor)", "",
          "The model states Ieff = (IH + IL)/2 at every supply of the grid, at its fitted lengths. Gated: that "
          "Ieff on every point the fit never saw that the model is offered at (limits.heldout_worst_rel), and in "
          "sample (entry_checks.playback_ieff_in_sample_rel). Reported only, not offered by the model: IDSAT "
          "(|VGS| = |VDS| = VDD), the whole Id-Vg sweep (|VGS| from VT + 0.2 V), IH and IL alone. Nor is it "
          "offered between its fitted lengths: those points (\"not offered\") measure the interpolation in 1/L "
          "it would have needed. UNMET.md lists both.", "",
          "| device | W x L (um) | T (C) | held out of the fit | worst IDSAT | worst Ieff | worst Id | worst IH "
          "| worst IL |",
          "|---|---|---|---|---|---|---|---|---|"]
    for p in ds.playback:
        held = (p.held_out or "none") + ("" if p.offered else " (not offered)")
        L.append(f"| {p.device} | {p.w_um:g} x {p.l_um:g} | {p.temperature_c:g} | {held} | "
                 f"{100 * p.worst_idsat_rel:.1f} % | {100 * p.worst_ieff_rel:.1f} % | {100 * p.worst_id_rel:.1f} % | "
                 f"{100 * p.worst_ih_rel:.1f} % | {100 * p.worst_il_rel:.1f} % |")
    from .playback import unoffered_points, unseen_gates, unseen_points
    for dev in sorted({p.device for p in ds.playback}):
        ho = [p for p in unseen_points(ds.playback) if p.device == dev]
        if ho:
            L.append(f"- {dev}, points the fit never saw: worst IDSAT {100 * max(p.worst_idsat_rel for p in ho):.1f} %, "
                     f"worst Ieff {100 * max(p.worst_ieff_rel for p in ho):.1f} %, worst Id "
                     f"{100 * max(p.worst_id_rel for p in ho):.1f} % (reported)")
        no = [p for p in unoffered_points(ds.playback) if p.device == dev]
        if no:
            L.append(f"- {dev}, not offered (between the fitted lengths): worst IDSAT "
                     f"{100 * max(p.worst_idsat_rel for p in no):.1f} %, worst Ieff "
                     f"{100 * max(p.worst_ieff_rel for p in no):.1f} %")
    if ds.playback:
        L += [f"- {g.line()}" for g in unseen_gates(cfg, ds.playback)]
    if ds.surfaces:
        sizes = sorted({s.size.label for s in ds.surfaces})
        L += ["", f"Id(VGS, VDS) surfaces: {len(sizes)} transistor sizes of the cells x "
              f"{len({s.temperature_c for s in ds.surfaces})} temperatures ({', '.join(sizes)})."]
    return L + [""]


def _o(x):
    return "" if x is None else f"{x:g}"


def plots(cfg: Config, ds: DeviceSet, out_dir: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for pol, dev in (("n", cfg.nmos), ("p", cfg.pmos)):
        fig, axs = plt.subplots(1, 4, figsize=(12, 3), dpi=80)
        geos = sorted({(p.w_um, p.l_um) for p in ds.points if p.polarity == pol})
        for (w, l) in geos:
            pts = sorted((p for p in ds.points if p.polarity == pol and p.w_um == w and p.l_um == l),
                         key=lambda p: p.temperature_c)
            t = [p.temperature_c for p in pts]
            for ax, ys in zip(axs, ([p.vt_v for p in pts], [1e3 * p.ss_v_per_dec for p in pts],
                                    [p.fit_mu_cm2 for p in pts], [p.fit_vsat_cm_s for p in pts])):
                ax.plot(t, ys, ".-", lw=0.8, ms=3, label=f"{w:g}x{l:g}")
        for ax, title in zip(axs, ("VT (V)", "SS (mV/dec)", "mu (cm2/Vs)", "vsat (cm/s)")):
            ax.set_title(title, fontsize=9)
            ax.set_xlabel("T (C)", fontsize=8)
            ax.axvspan(cfg.model_temperature_range_c[1], max(cfg.device_grid.temperatures_c) + 5, color="0.9")
            ax.tick_params(labelsize=7)
        axs[3].set_yscale("log")
        axs[0].legend(fontsize=5, ncol=2)
        fig.suptitle(f"{dev}: per-temperature extraction, each W x L (um)", fontsize=9)
        fig.tight_layout()
        p = out_dir / f"devices_{pol}mos_vs_t.png"
        fig.savefig(p)
        plt.close(fig)
        paths.append(p)
    fig, axs = plt.subplots(1, 2, figsize=(9, 3.2), dpi=80)
    v = np.array(cfg.device_grid.supplies_v)
    vv = np.linspace(v.min(), v.max(), 60)
    for ax, pol in zip(axs, ("n", "p")):
        m = ds.models[pol]
        for t in cfg.device_grid.temperatures_c:
            pt = ds.point(pol, m.reference_w_um, m.reference_l_um, t)
            line = ax.plot(v, [1e6 * pt.ieff_at(x) for x in v], "o", ms=3)[0]
            ax.plot(vv, 1e6 * m.ieff(vv, t), "-", lw=0.8, color=line.get_color(), label=f"{t:g} C")
        ax.set_title(f"{m.device} {m.reference_w_um:g}x{m.reference_l_um:g} um: Ieff (dots), model (lines)",
                     fontsize=8)
        ax.set_xlabel("VDD (V)", fontsize=8)
        ax.set_ylabel("Ieff (uA/um)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.legend(fontsize=6)
    fig.tight_layout()
    p = out_dir / "devices_ieff_vs_vdd.png"
    fig.savefig(p)
    plt.close(fig)
    paths.append(p)
    if ds.playback:
        fig, ax = plt.subplots(figsize=(9, 3), dpi=80)
        labels = [f"{p.device[-4:]} {p.w_um:g}x{p.l_um:g} {p.temperature_c:g}C{'*' if p.held_out else ''}"
                  for p in ds.playback]
        x = np.arange(len(labels))
        ax.bar(x - 0.2, [100 * p.worst_ieff_rel for p in ds.playback], 0.4, label="worst Ieff")
        ax.bar(x + 0.2, [100 * p.worst_id_rel for p in ds.playback], 0.4, label="worst Id (Vov >= 0.2 V)")
        ax.set_xticks(x, labels, rotation=70, fontsize=6)
        ax.set_ylabel("|model/transistor - 1| (%)", fontsize=8)
        ax.set_title("Playback in ngspice (* = held out of the fit or extrapolated)", fontsize=9)
        ax.legend(fontsize=7)
        fig.tight_layout()
        p = out_dir / "devices_playback.png"
        fig.savefig(p)
        plt.close(fig)
        paths.append(p)
    return paths
