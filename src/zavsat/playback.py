"""The fitted device model, which neither OpenSTA nor Yosys reads, played back in
ngspice as a behavioural current source beside the transistor netlist."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .config import Config
from .extract import DeviceModel
from .kit import Kit
from .runner import render_deck, run_many


@dataclass(frozen=True)
class Playback:
    device: str
    temperature_c: float
    worst_rel_above_vt: float   # worst |model - transistor| / transistor for Vov >= 0.2 V
    at_vdd_rel: float           # at |VGS| = the sweep's top


def playback(cfg: Config, kit: Kit, models: dict[str, DeviceModel]) -> list[Playback]:
    ds = cfg.device_sweep
    jobs, keys = [], []
    for pol, m in models.items():
        dev = cfg.nmos if pol == "n" else cfg.pmos
        s = 1.0 if pol == "n" else -1.0
        for t in ds.temperatures_c:
            vt, mu, vsat = m.params(t)
            deck = render_deck("playback.sp", {
                "device": dev, "temp_c": t, "model_lib": cfg.model_lib, "process": cfg.process,
                "w_um": ds.w_um, "l_um": ds.l_um, "vt_v": f"{vt:.6g}",
                "w_cox": f"{ds.w_um * 1e-4 * m.cox_f_per_cm2:.6g}", "vsat_cm_s": f"{vsat:.6g}",
                "ec_l_v": f"{2 * vsat / mu * ds.l_um * 1e-4:.6g}",
                "vgs_end": s * ds.vgs_max_v, "vgs_step": s * ds.vgs_step_v})
            jobs.append((deck, kit, {"outputs": ["playback.dat"], "name": f"playback-{dev}-{t:g}C"}))
            keys.append((dev, t, vt))
    out = []
    for (dev, t, vt), r in zip(keys, run_many(jobs)):
        d = r.data("playback.dat")
        vg, i_tr, i_model = np.abs(d[:, 0]), np.abs(d[:, 1]), np.abs(d[:, 2])
        sel = vg - vt >= 0.2
        rel = np.abs(i_model[sel] - i_tr[sel]) / i_tr[sel]
        out.append(Playback(dev, t, float(rel.max()), float(rel[-1])))
    return out
