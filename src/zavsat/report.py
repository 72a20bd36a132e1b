"""Short reports: the figures of a run, each with its limit."""
from __future__ import annotations

from pathlib import Path

from .arcs import ArcTable


def spine_report(res, extra_gates=(), extra_lines=()) -> str:
    c = res.corner
    lines = [f"# Zavsat spine at {c.name} ({c.process}, {c.vdd_v} V, {c.temperature_c} C)", ""]
    if res.extrapolated:
        lines += ["**EXTRAPOLATED**: the temperature lies outside the models' range.", ""]
    lines += ["## Devices (W x L = 10 x 0.13 um), against the kit spec at 27 C", "",
              "| parameter | measured | unit | spec min | target | max | deviation from target | inside |",
              "|---|---|---|---|---|---|---|---|"]
    for r in res.spec_rows:
        dev = "" if r.deviation is None else f"{100 * r.deviation:+.1f} %"
        lines.append(f"| {r.name} | {r.measured:.4g} | {r.unit} | {r.lo} | {r.target} | {r.hi} | {dev} | "
                     f"{'yes' if r.inside else 'NO'} |")
    lines += ["", "| device | T (C) | VT max-gm (V) | SS (mV/dec) | gm/ID max (1/V) | IDSAT (uA/um) | "
              "fit VT (V) | fit mu (cm2/Vs) | fit vsat (cm/s) | fit rms |", "|---|---|---|---|---|---|---|---|---|---|"]
    for p in res.points:
        lines.append(f"| {p.device} | {p.temperature_c:g} | {p.vt_v:.4f} | {1e3 * p.ss_v_per_dec:.1f} | "
                     f"{p.gm_over_id_max:.1f} | {1e6 * p.idsat_a_per_um:.0f} | {p.fit_vt_v:.4f} | "
                     f"{p.fit_mu_cm2:.0f} | {p.fit_vsat_cm_s:.3g} | {100 * p.fit_rms_rel:.1f} % |")
    lines += ["", "Temperature coefficients (fit on IH at VDS = VGS/2, the calculator's model):", ""]
    for k, m in res.models.items():
        lines.append(f"- {m.device}: dVT/dT = {1e3 * m.dvt_dt_v_per_k:+.3f} mV/K, mu ~ T^-{m.mu_exp:.2f}, "
                     f"dvsat/dT = {m.dvsat_dt_cm_s_per_k:+.3g} cm/s/K")
    lines += ["", "Model playback in ngspice (behavioural source against the transistor, Vov >= 0.2 V):", ""]
    for pb in res.playback:
        lines.append(f"- {pb.device} at {pb.temperature_c:g} C: worst {100 * pb.worst_rel_above_vt:.1f} %, "
                     f"at the sweep top {100 * pb.at_vdd_rel:.1f} %")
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
