"""The fitted device model, which neither OpenSTA nor Yosys reads, played back in
ngspice as behavioural current sources beside the transistor under the same biases,
at geometries and temperatures that its fit did not use."""
from __future__ import annotations

from dataclasses import asdict, dataclass

import numpy as np

from ..config import Config
from ..kit import Kit
from ..runner import render_deck, run_many
from . import physics
from .model import DeviceModel
from .sweep import _fname


@dataclass(frozen=True)
class Playback:
    device: str
    w_um: float
    l_um: float
    temperature_c: float
    held_out: str                 # what of this point the fit did not see ("" when in-sample)
    worst_id_rel: float           # Id-Vg at |VDS| = each supply, |VGS| from VT + 0.2 V to VDD
    worst_ieff_rel: float         # (IH + IL)/2 at each supply of the grid
    worst_ih_rel: float
    worst_il_rel: float

    def to_dict(self) -> dict:
        return asdict(self)


def playback_deck(cfg: Config, model: DeviceModel, w_um: float, l_um: float, temperature_c: float) -> str:
    ds, g = cfg.device_sweep, cfg.device_grid
    p = model.params(temperature_c, w_um, l_um)
    s = 1.0 if model.polarity == "n" else -1.0
    lines = []
    for vds in g.supplies_v:
        lines += [f"alter Vd dc={s * vds:.6g}", f"dc Vg 0 {s * vds:.6g} {s * ds.vgs_step_v:.6g}",
                  f"wrdata pb_{_fname(vds)} i(Vat) i(Vam)"]
    return render_deck("device_playback.sp", {
        "device": model.device, "w_um": w_um, "l_um": l_um, "temp_c": temperature_c,
        "model_lib": cfg.model_lib, "process": cfg.process,
        "vt_v": f"{p.vt_v:.8g}", "mu_cm2": f"{p.mu_cm2:.8g}", "vsat_cm_s": f"{p.vsat_cm_s:.8g}",
        "theta_per_v": f"{p.theta_per_v:.8g}", "eta": f"{p.eta:.8g}",
        "a_v": f"{2 * p.n * physics.thermal_voltage(temperature_c):.8g}",
        "w_cox_f_per_cm": f"{w_um * 1e-4 * model.cox_f_per_cm2:.8g}", "l_cm": f"{l_um * 1e-4:.8g}",
        "sign": f"{s:g}", "idvg_sweeps": "\n".join(lines),
        "sup_start": f"{s * min(g.supplies_v):.6g}", "sup_stop": f"{s * max(g.supplies_v):.6g}",
        "sup_step": f"{s * ds.vgs_step_v:.6g}"})


def run_playback(cfg: Config, kit: Kit, cases: list[tuple[DeviceModel, float, float, float, str]]) -> list[Playback]:
    """cases: (model, W, L, T, what was held out)."""
    g = cfg.device_grid
    outs = [f"pb_{_fname(v)}" for v in g.supplies_v] + ["playback_ieff.dat"]
    jobs = [(playback_deck(cfg, m, w, l, t), kit, {"outputs": outs,
                                                   "name": f"playback-{m.device}-{w:g}x{l:g}-{t:g}C"})
            for m, w, l, t, _ in cases]
    out = []
    for (m, w, l, t, held), r in zip(cases, run_many(jobs)):
        figures = worst_figures(g.supplies_v, m.params(t, w, l).vt_v,
                                [r.data(f"pb_{_fname(v)}") for v in g.supplies_v], r.data("playback_ieff.dat"))
        out.append(Playback(m.device, w, l, t, held, *figures))
    return out


def worst_figures(supplies_v, vt_v: float, idvg: list, ieff) -> tuple[float, float, float, float]:
    """The worst |model/transistor - 1| of one playback: (Id-Vg, Ieff, IH, IL).

    idvg[k]: the Id-Vg sweep at |VDS| = supplies_v[k], columns VGS, transistor current,
    model current; only |VGS| >= VT + 0.2 V counts. ieff: the sweep over the supply,
    columns supply, IH transistor, IH model, IL transistor, IL model, read at the sample
    nearest each of supplies_v; Ieff = (IH + IL)/2. Signs are dropped (a pMOS sweeps
    negative). A figure that is not finite stays so (the gate fails it); no Id-Vg point
    above VT + 0.2 V at any supply, or an empty supply sweep, is refused (ValueError)."""
    if len(idvg) != len(supplies_v):
        raise ValueError(f"playback: {len(idvg)} Id-Vg sweeps for {len(supplies_v)} supplies")
    errs = []
    for v, d in zip(supplies_v, idvg):
        d = np.abs(np.asarray(d, float))
        vg, i_tr, i_m = d[:, 0], d[:, 1], d[:, 2]
        sel = vg >= vt_v + 0.2
        errs.append(np.abs(i_m[sel] / i_tr[sel] - 1.0))
    errs = np.concatenate(errs) if errs else np.array([])
    if errs.size == 0:
        raise ValueError(f"playback: no Id-Vg point at |VGS| >= VT + 0.2 V = {vt_v + 0.2:g} V at any supply")
    d = np.abs(np.asarray(ieff, float))
    if d.ndim != 2 or d.shape[0] == 0:
        raise ValueError("playback: the supply sweep (IH, IL) is empty")
    sup = d[:, 0]
    k = [int(np.argmin(np.abs(sup - v))) for v in supplies_v]
    ih_t, ih_m, il_t, il_m = d[k, 1], d[k, 2], d[k, 3], d[k, 4]
    ie_t, ie_m = 0.5 * (ih_t + il_t), 0.5 * (ih_m + il_m)
    return (float(np.max(errs)), float(np.max(np.abs(ie_m / ie_t - 1))),
            float(np.max(np.abs(ih_m / ih_t - 1))), float(np.max(np.abs(il_m / il_t - 1))))


def in_sample_gate(cfg: Config, playbacks: list[Playback]):
    """The drive model against the transistor where it was fitted (the reference device
    at every temperature of the models' range): worst error of Ieff = (IH + IL)/2. A
    point whose figure is not finite fails it."""
    from ..gates import Gate
    pts = [p for p in playbacks if not p.held_out]
    if not pts:
        raise ValueError("playback gate: no in-sample playback")

    def judged(p: Playback) -> float:
        """The point's error; one that is not a finite non-negative figure ranks worst of all."""
        x = p.worst_ieff_rel
        return float(x) if np.isfinite(x) and x >= 0 else float("inf")

    w = max(pts, key=judged)
    lim = cfg.playback_ieff_in_sample_rel
    return Gate(f"device playback in ngspice, model vs transistor Ieff, {len(pts)} in-sample points",
                w.worst_ieff_rel, lim, bool(judged(w) <= lim),
                f"(worst {w.device} {w.w_um:g} x {w.l_um:g} um at {w.temperature_c:g} C)")
