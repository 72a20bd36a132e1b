"""The fitted device model, which neither OpenSTA nor Yosys reads, played back in
ngspice as behavioural current sources beside the transistor under the same biases,
at geometries and temperatures that its fit did not use.

What the model states, and what is gated: Ieff = (IH + IL)/2 at each supply of the grid
(DeviceModel.ieff, what the calculator draws on), at the fitted lengths. Reported, not
gated, since the model does not offer them: IDSAT (|VGS| = |VDS| = VDD), the whole Id-Vg
sweep (|VGS| from VT + 0.2 V up), IH and IL alone. The drive model is fitted to IH and IL
together; its only VDS dependence beyond velocity saturation is DIBL, and it misses IDSAT
of the pMOS by about 15 % even where it was fitted (UNMET.md)."""
from __future__ import annotations

from dataclasses import asdict, dataclass

import numpy as np

from ..config import Config
from ..kit import Kit
from ..sim.runner import render_deck, run_many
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
    worst_idsat_rel: float = float("nan")    # |VGS| = |VDS| = each supply of the grid
    offered: bool = True          # False: a geometry the model is not offered at (between its
                                  # fitted lengths), played back only to measure the miss

    def to_dict(self) -> dict:
        return asdict(self)


def playback_params(model: DeviceModel, w_um: float, l_um: float, temperature_c: float):
    """The model's parameters at W x L; where it is not offered (a length between its fitted
    ones), the interpolation it would have needed (DeviceModel.unoffered_params)."""
    if model.offers(w_um, l_um):
        return model.params(temperature_c, w_um, l_um)
    return model.unoffered_params(temperature_c, w_um, l_um)


def playback_deck(cfg: Config, model: DeviceModel, w_um: float, l_um: float, temperature_c: float) -> str:
    ds, g = cfg.device_sweep, cfg.device_grid
    p = playback_params(model, w_um, l_um, temperature_c)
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
        idvg = [r.data(f"pb_{_fname(v)}") for v in g.supplies_v]
        figures = worst_figures(g.supplies_v, playback_params(m, w, l, t).vt_v, idvg, r.data("playback_ieff.dat"))
        out.append(Playback(m.device, w, l, t, held, *figures, worst_idsat(g.supplies_v, idvg), m.offers(w, l)))
    return out


def worst_idsat(supplies_v, idvg: list) -> float:
    """The worst |model/transistor - 1| of IDSAT, |VGS| = |VDS| = each supply: the sample of
    each Id-Vg sweep (at |VDS| = supplies_v[k]) whose |VGS| lies nearest the supply, which
    must lie within 1 mV of it (the sweep's last step); otherwise refused (ValueError)."""
    if len(idvg) != len(supplies_v) or not len(idvg):
        raise ValueError(f"playback: {len(idvg)} Id-Vg sweeps for {len(supplies_v)} supplies")
    errs = []
    for v, d in zip(supplies_v, idvg):
        d = np.abs(np.asarray(d, float))
        if d.ndim != 2 or d.shape[0] == 0:
            raise ValueError(f"playback: the Id-Vg sweep at |VDS| = {v:g} V is empty")
        k = int(np.argmin(np.abs(d[:, 0] - v)))
        if abs(d[k, 0] - v) > 1e-3:
            raise ValueError(f"playback: the Id-Vg sweep at |VDS| = {v:g} V ends at |VGS| = {d[:, 0].max():g} V, "
                             f"short of the supply")
        errs.append(abs(d[k, 2] / d[k, 1] - 1.0))
    return float(np.max(errs))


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


UNSEEN_QUANTITIES = (("Ieff", "worst_ieff_rel"),)     # what the model states (IDSAT: not offered)


def unseen_points(playbacks: list[Playback]) -> list[Playback]:
    """The points the fit never saw that the model is offered at: a held-out width,
    temperature, their combination, and the temperatures beyond the fit range."""
    return [p for p in playbacks if p.held_out and p.offered]


def unoffered_points(playbacks: list[Playback]) -> list[Playback]:
    """The held-out points the model is not offered at (a length between its fitted ones):
    reported with their measured miss, never gated (UNMET.md names them)."""
    return [p for p in playbacks if p.held_out and not p.offered]


def unseen_gates(cfg: Config, playbacks: list[Playback]):
    """The model against the transistor on points its fit never saw (unseen_points): one
    gate per quantity the model states (UNSEEN_QUANTITIES: Ieff at every supply of the
    grid), the worst over every such point against limits.heldout_worst_rel, naming where.
    A point whose figure is not finite ranks worst and fails; no unseen point fails."""
    from ..gates import Gate
    pts = unseen_points(playbacks)
    lim = cfg.limits.heldout_worst_rel
    out = []
    for what, attr in UNSEEN_QUANTITIES:
        name = f"device playback in ngspice, model vs transistor {what} on points the fit never saw"
        if not pts:
            out.append(Gate(name, float("nan"), lim, False, "(no unseen point played back)"))
            continue

        def judged(p: Playback, attr=attr) -> float:
            x = getattr(p, attr)
            return float(x) if np.isfinite(x) and x >= 0 else float("inf")

        w = max(pts, key=judged)
        out.append(Gate(f"{name}, {len(pts)} points", getattr(w, attr), lim, bool(judged(w) <= lim),
                        f"(worst {w.device} {w.w_um:g} x {w.l_um:g} um at {w.temperature_c:g} C, "
                        f"held out: {w.held_out})"))
    return out