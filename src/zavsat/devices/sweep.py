"""Device sweeps in ngspice: one session per device, W x L and temperature, holding
its Id-Vg curves (|VDS| = the threshold bias, the spec's swing bias and every supply)
and Na et al.'s IH and IL over the supply. Results are cached by deck (sim/runner.py)."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..config import Config
from ..kit import Kit
from ..sim.runner import RunResult, render_deck, run_many


@dataclass(frozen=True)
class DeviceKey:
    """One swept transistor: device name, polarity ('n' or 'p'), W x L (um), T (C)."""
    device: str
    polarity: str
    w_um: float
    l_um: float
    temperature_c: float

    @property
    def label(self) -> str:
        return f"{self.device} {self.w_um:g}x{self.l_um:g} um {self.temperature_c:g} C"

    @property
    def geometry(self) -> tuple[float, float]:
        return (self.w_um, self.l_um)


@dataclass
class Sweep:
    """One session's curves as magnitudes (V, A), the pMOS's signs folded."""
    key: DeviceKey
    vgs_v: np.ndarray
    id_by_vds: dict[float, np.ndarray]      # |VDS| (V) -> |ID|(|VGS|)
    supply_v: np.ndarray                    # the supply sweep
    ih_a: np.ndarray                        # |ID| at VGS = VDD, VDS = VDD/2
    il_a: np.ndarray                        # |ID| at VGS = VDD/2, VDS = VDD
    folder: str = ""

    def idvg(self, vds_v: float) -> np.ndarray:
        for v, i in self.id_by_vds.items():
            if abs(v - vds_v) < 1e-9:
                return i
        raise KeyError(f"{self.key.label}: no Id-Vg curve at |VDS| = {vds_v} V (folder {self.folder})")

    def at_supply(self, vdd_v: float) -> tuple[float, float]:
        """(IH, IL) at one supply of the sweep."""
        k = int(np.argmin(np.abs(self.supply_v - vdd_v)))
        if abs(self.supply_v[k] - vdd_v) > 1e-6:
            raise KeyError(f"{self.key.label}: supply {vdd_v} V is not on the sweep (folder {self.folder})")
        return float(self.ih_a[k]), float(self.il_a[k])

    def ieff(self, vdd_v: float) -> float:
        ih, il = self.at_supply(vdd_v)
        return 0.5 * (ih + il)


def vds_list(cfg: Config) -> list[float]:
    """Every |VDS| of the Id-Vg curves: the threshold's, the spec's swing and IDSAT
    biases, and each supply of the grid."""
    ds = cfg.device_sweep
    vals = [cfg.vt_vds_v, ds.vds_ss_spec_v, ds.vds_sat_spec_v, *cfg.device_grid.supplies_v]
    out: list[float] = []
    for v in vals:
        if not any(abs(v - u) < 1e-9 for u in out):
            out.append(round(v, 6))
    return out


def _fname(vds: float) -> str:
    return f"idvg_{round(vds * 1000):d}mV.dat"


def grid_keys(cfg: Config, temperatures=None, geometries=None) -> list[DeviceKey]:
    g = cfg.device_grid
    temps = g.temperatures_c if temperatures is None else temperatures
    geos = [(w, l) for w in g.widths_um for l in g.lengths_um] if geometries is None else geometries
    return [DeviceKey(dev, pol, w, l, t) for dev, pol in ((cfg.nmos, "n"), (cfg.pmos, "p"))
            for (w, l) in geos for t in temps]


def session_deck(cfg: Config, key: DeviceKey) -> str:
    ds, g = cfg.device_sweep, cfg.device_grid
    s = 1.0 if key.polarity == "n" else -1.0
    lines = []
    for vds in vds_list(cfg):
        lines += [f"alter Vd dc={s * vds:.6g}", f"dc Vg 0 {s * ds.vgs_max_v:.6g} {s * ds.vgs_step_v:.6g}",
                  f"wrdata {_fname(vds)} i(Vd)"]
    lo, hi = min(g.supplies_v), max(g.supplies_v)
    if hi > ds.vgs_max_v + 1e-9:
        raise ValueError(f"supply {hi} V is above the sweeps' top {ds.vgs_max_v} V")
    return render_deck("device_sweep.sp", {
        "device": key.device, "w_um": key.w_um, "l_um": key.l_um, "temp_c": key.temperature_c,
        "model_lib": cfg.model_lib, "process": cfg.process, "idvg_sweeps": "\n".join(lines),
        "sup_start": f"{s * lo:.6g}", "sup_stop": f"{s * hi:.6g}", "sup_step": f"{s * ds.vgs_step_v:.6g}"})


def _curves(res: RunResult, name: str) -> tuple[np.ndarray, np.ndarray]:
    d = res.data(name)
    return np.abs(d[:, 0]), np.abs(d[:, 1:])


def parse_session(cfg: Config, key: DeviceKey, res: RunResult) -> Sweep:
    by_vds, vgs = {}, None
    for vds in vds_list(cfg):
        x, i = _curves(res, _fname(vds))
        vgs = x if vgs is None else vgs
        if x.shape != vgs.shape or not np.allclose(x, vgs):
            raise ValueError(f"{key.label}: the Id-Vg sweeps have different gate steps (folder {res.folder})")
        by_vds[vds] = i[:, 0]
    sup, ihl = _curves(res, "ieff.dat")
    sw = Sweep(key, vgs, by_vds, sup, ihl[:, 0], ihl[:, 1], str(res.folder))
    top = max(float(np.max(i)) for i in by_vds.values())
    if not np.isfinite(top) or top > 5e-3 * key.w_um or top <= 0:
        raise ValueError(f"{key.label}: unphysical drain current {top:.3g} A (folder {res.folder})")
    return sw


def run_sweeps(cfg: Config, kit: Kit, keys: list[DeviceKey]) -> list[Sweep]:
    outs = [_fname(v) for v in vds_list(cfg)] + ["ieff.dat"]
    jobs = [(session_deck(cfg, k), kit, {"outputs": outs,
                                         "name": f"dev-{k.device}-{k.w_um:g}x{k.l_um:g}-{k.temperature_c:g}C"})
            for k in keys]
    return [parse_session(cfg, k, r) for k, r in zip(keys, run_many(jobs))]
