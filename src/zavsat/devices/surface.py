"""Id(VGS, VDS) surfaces of every transistor size that the characterised cells use,
with the cell netlist's own ng, ad, as, pd and ps: what a table-based calculator reads."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..config import Config
from ..kit import Kit
from ..sim.runner import render_deck, run_many

_INST = re.compile(r"^[XM]\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
_KV = re.compile(r"(\w+)\s*=\s*([^\s]+)")
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _num(s: str) -> float:
    s = s.strip().lower()
    m = re.match(r"^([-+0-9.e]+?)([fpnum]?)$", s)
    if not m:
        raise ValueError(f"cannot read the number {s!r}")
    return float(m.group(1)) * _SI.get(m.group(2), 1.0)


@dataclass(frozen=True)
class TransistorSize:
    device: str
    w_um: float
    l_um: float
    ng: int
    ad: float
    as_: float
    pd: float
    ps: float

    @property
    def label(self) -> str:
        return f"{self.device}_w{self.w_um:g}_l{self.l_um:g}_ng{self.ng}"


def cell_transistor_sizes(kit: Kit, cells) -> dict[TransistorSize, list[str]]:
    """Each distinct transistor size of the cells -> the cells that use it."""
    out: dict[TransistorSize, list[str]] = {}
    for cell in cells:
        for line in kit.cell_subckt(cell).splitlines()[1:]:
            m = _INST.match(line.strip())
            if not m:
                continue
            kv = {k.lower(): v for k, v in _KV.findall(m.group(2))}
            size = TransistorSize(m.group(1), round(_num(kv["w"]) * 1e6, 6), round(_num(kv["l"]) * 1e6, 6),
                                  int(float(kv.get("ng", "1"))), _num(kv.get("ad", "0")), _num(kv.get("as", "0")),
                                  _num(kv.get("pd", "0")), _num(kv.get("ps", "0")))
            users = out.setdefault(size, [])
            if cell not in users:
                users.append(cell)
    if not out:
        raise ValueError(f"no sg13_lv transistors found in the cells {list(cells)}")
    return out


@dataclass
class Surface:
    size: TransistorSize
    temperature_c: float
    v: np.ndarray              # the grid of |VGS| and |VDS| (V)
    id_a: np.ndarray           # |ID|[vgs index, vds index] (A)

    def current(self, vgs_v, vds_v):
        """|ID| (A) at |VGS|, |VDS| (V): bilinear between the four grid points around each
        (scipy's RegularGridInterpolator, method "linear"). Beyond the grid
        0..surface_max_v it is a ValueError naming the size, the temperature and the
        voltage asked, never the nearest edge nor an extrapolation."""
        from scipy.interpolate import RegularGridInterpolator
        vgs, vds = np.asarray(vgs_v, float), np.asarray(vds_v, float)
        lo_v, hi_v = float(self.v[0]), float(self.v[-1])
        for name, x in (("|VGS|", vgs), ("|VDS|", vds)):
            out = x[(x < lo_v) | (x > hi_v)]
            if out.size:
                raise ValueError(f"surface {self.size.label} at {self.temperature_c:g} C: {name} = "
                                 f"{float(out.flat[0]):g} V lies outside its grid {lo_v:g}..{hi_v:g} V")
        f = RegularGridInterpolator((self.v, self.v), self.id_a, method="linear", bounds_error=True)
        return f(np.column_stack([np.ravel(vgs), np.ravel(vds)])).reshape(np.shape(vgs))

    def ieff(self, vdd_v):
        vdd = np.asarray(vdd_v, float)
        return 0.5 * (self.current(vdd, vdd / 2) + self.current(vdd / 2, vdd))


def run_surfaces(cfg: Config, kit: Kit, temperatures=None) -> list[Surface]:
    ds = cfg.device_sweep
    temps = cfg.device_grid.temperatures_c if temperatures is None else temperatures
    sizes = sorted(cell_transistor_sizes(kit, cfg.sequential_cells), key=lambda s: (s.device, s.w_um, s.ng))
    keys, jobs = [], []
    for size in sizes:
        sgn = 1.0 if "nmos" in size.device else -1.0
        for t in temps:
            deck = render_deck("device_surface.sp", {
                "device": size.device, "size_label": size.label, "w_um": size.w_um, "l_um": size.l_um,
                "ng": size.ng, "ad": f"{size.ad:.6g}", "as": f"{size.as_:.6g}", "pd": f"{size.pd:.6g}",
                "ps": f"{size.ps:.6g}", "temp_c": t, "model_lib": cfg.model_lib, "process": cfg.process,
                "v_stop": f"{sgn * ds.surface_max_v:.6g}", "v_step": f"{sgn * ds.surface_step_v:.6g}"})
            keys.append((size, t))
            jobs.append((deck, kit, {"outputs": ["surface.dat"], "name": f"surface-{size.label}-{t:g}C"}))
    n = int(round(ds.surface_max_v / ds.surface_step_v)) + 1
    out = []
    for (size, t), r in zip(keys, run_many(jobs)):
        d = np.abs(r.data("surface.dat"))
        if d.shape[0] != n * n:
            raise ValueError(f"surface {size.label} at {t:g} C has {d.shape[0]} rows, not {n}x{n} "
                             f"(folder {r.folder})")
        out.append(Surface(size, t, d[:n, 0], d[:, 1].reshape(n, n)))
    return out


def save_surfaces(path: Path, surfaces: list[Surface]) -> Path:
    """One compressed .npz: per surface its grid and currents, named by size and T."""
    arrays = {}
    for s in surfaces:
        key = f"{s.size.label}_T{s.temperature_c:g}".replace(".", "p").replace("-", "m")
        arrays[f"{key}__id_a"] = s.id_a
        arrays[f"{key}__v"] = s.v
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **arrays)
    return path
