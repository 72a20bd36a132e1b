"""The kit's process-spec tables (shared/kit_spec, copied to tests/fixtures/kit_spec):
every parameter whose geometry is in the extraction grid, measured at its own
condition (meas_cond.csv) and gated inside min..max."""
from __future__ import annotations

import csv
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import gates
from ..config import Config
from ..kit import Kit
from ..sim.runner import render_deck, run_many
from . import physics
from .extraction import DevicePoint

_NUM = re.compile(r"[-+]?\d+(?:\.\d+)?")
_GEO = re.compile(r"WxL\s*=\s*([0-9.]+)\s*x\s*([0-9.]+)")


class SpecError(ValueError):
    """The kit spec tables are missing or unreadable."""


def _cell_value(s: str) -> float | None:
    m = _NUM.search(s or "")
    return float(m.group(0)) if m else None


def read_spec_table(path: Path) -> dict[str, dict]:
    """name -> {unit, min, target, max, cond, geometry (w, l) or None} from a kit_spec CSV."""
    if not Path(path).is_file():
        raise SpecError(f"kit spec table {path} is missing")
    out = {}
    with open(path, newline="") as f:
        for row in csv.reader(f):
            if len(row) < 7:
                continue
            g = _GEO.search(row[7]) if len(row) > 7 else None
            out[row[1].strip()] = {"unit": " ".join(row[2].split()), "min": _cell_value(row[3]),
                                   "target": _cell_value(row[4]), "max": _cell_value(row[5]),
                                   "cond": row[6].strip(),
                                   "geometry": (float(g.group(1)), float(g.group(2))) if g else None}
    return out


def default_kit_spec_dir() -> Path:
    cand = Path(__file__).resolve().parents[3] / "tests" / "fixtures" / "kit_spec"
    if cand.is_dir():
        return cand
    raise SpecError("kit spec tables not found: pass --kit-spec DIR (shared/kit_spec)")


def oxide_nm(kit_spec: Path, polarity: str) -> float:
    """Gate oxide thickness: TGOXPW (p-well, the nMOS) or TGOXNW (n-well, the pMOS)."""
    t = read_spec_table(Path(kit_spec) / "layer_thick_params.csv")
    name = "TGOXPW" if polarity == "n" else "TGOXNW"
    if name not in t or t[name]["target"] is None:
        raise SpecError(f"{kit_spec}/layer_thick_params.csv has no {name}")
    return float(t[name]["target"])


@dataclass(frozen=True)
class SpecRow:
    name: str
    unit: str
    measured: float
    lo: float | None
    target: float | None
    hi: float | None
    condition: str
    geometry: tuple[float, float]
    note: str = ""

    @property
    def inside(self) -> bool:
        return bool(np.isfinite(self.measured)) and (self.lo is None or self.measured >= self.lo) and \
            (self.hi is None or self.measured <= self.hi)

    @property
    def deviation(self) -> float | None:
        return None if self.target in (None, 0) else (self.measured - self.target) / abs(self.target)

    def gate(self) -> gates.Gate:
        lo = "-inf" if self.lo is None else f"{self.lo:g}"
        hi = "inf" if self.hi is None else f"{self.hi:g}"
        return gates.inside_range(self.measured, self.lo, self.hi,
                                  f"kit spec {self.name} ({self.condition}, {self.geometry[0]:g} x "
                                  f"{self.geometry[1]:g} um) in {lo}..{hi} {self.unit}")


# ----------------------------------------------------------------- sessions beyond the grid

def spec_sessions(cfg: Config) -> list[tuple[str, str, float, float]]:
    """(device, polarity, W, L) of the kit-spec sessions at 27 C: LEFF's lengths (A.g1)
    and WEFF's widths (A.h1) at the spec geometries, and the breakdown device (A.f1)."""
    ds = cfg.device_sweep
    geos = {(10.0, l) for l in ds.leff_lengths_um} | {(w, l) for w, l in cfg.device_grid.spec_geometries_um
                                                      if l == min(ds.leff_lengths_um)}
    return [(dev, pol, w, l) for dev, pol in ((cfg.nmos, "n"), (cfg.pmos, "p")) for w, l in sorted(geos)]


def run_spec_sessions(cfg: Config, kit: Kit) -> dict[tuple[str, float, float], dict]:
    ds = cfg.device_sweep
    keys, jobs = [], []
    for dev, pol, w, l in spec_sessions(cfg):
        s = 1.0 if pol == "n" else -1.0
        deck = render_deck("device_spec.sp", {
            "device": dev, "w_um": w, "l_um": l, "temp_c": ds.spec_temperature_c,
            "model_lib": cfg.model_lib, "process": cfg.process,
            "vds_lin": s * cfg.vt_vds_v, "vds_lin_abs": cfg.vt_vds_v,
            "vgs_stop": s * ds.spec_vgs_max_v, "vgs_stop_abs": ds.spec_vgs_max_v, "vgs_step": s * ds.vgs_step_v,
            "vds_bv_stop": s * ds.bv_vds_max_v, "vds_bv_stop_abs": ds.bv_vds_max_v,
            "vds_bv_step": s * ds.bv_vds_step_v})
        keys.append((pol, w, l))
        jobs.append((deck, kit, {"outputs": ["spec_lin.dat", "spec_bv.dat"],
                                 "name": f"spec-{dev}-{w:g}x{l:g}"}))
    out = {}
    for k, r in zip(keys, run_many(jobs)):
        lin, bv = np.abs(r.data("spec_lin.dat")), np.abs(r.data("spec_bv.dat"))
        out[k] = {"vgs": lin[:, 0], "id_lin": lin[:, 1], "vds": bv[:, 0], "id_bv": bv[:, 1], "folder": str(r.folder)}
    return out


# ----------------------------------------------------------------- methods (plain functions)

def beta0(vgs, ids, vds, vt, vgseff_1, vgseff_2) -> float:
    """1/beta extrapolated to VGSeff = 0 from two working points (Suciu), returned as beta0:
    ID = beta (VGSeff - VDS/2) VDS with 1/beta linear in VGSeff."""
    inv = []
    for ve in (vgseff_1, vgseff_2):
        i = float(np.interp(vt + ve, vgs, ids))
        inv.append((ve - vds / 2) * vds / i)
    slope = (inv[1] - inv[0]) / (vgseff_2 - vgseff_1)
    return 1.0 / (inv[0] - slope * vgseff_1)


def effective_length(lengths_um, inv_beta0) -> float:
    """Delta L: where the line 1/beta0(L) = (L - dL)/(W mu0 Cox) crosses zero."""
    c = np.polyfit(np.asarray(lengths_um, float), np.asarray(inv_beta0, float), 1)
    return float(-c[1] / c[0])


def effective_width(widths_um, beta0s) -> float:
    """Delta W: where the line beta0(W) = (W - dW) mu0 Cox / L crosses zero."""
    c = np.polyfit(np.asarray(widths_um, float), np.asarray(beta0s, float), 1)
    return float(-c[1] / c[0])


def breakdown_v(vds, ids, target_a) -> float:
    """First |VDS| where |ID| reaches target_a (log interpolation); nan when never."""
    try:
        return physics.vgs_at_current(vds, ids, target_a)
    except ValueError:
        return float("nan")


# ----------------------------------------------------------------- the comparison

def compare_with_spec(cfg: Config, points: list[DevicePoint], sessions: dict, kit_spec: Path) -> list[SpecRow]:
    t_spec = cfg.device_sweep.spec_temperature_c
    rows = []
    for pol, fname, pre in (("n", "nmos_params.csv", "N"), ("p", "pmos_params.csv", "P")):
        spec = read_spec_table(Path(kit_spec) / fname)
        sg = 1.0 if pol == "n" else -1.0

        def point(w, l):
            for p in points:
                if p.polarity == pol and p.w_um == w and p.l_um == l and p.temperature_c == t_spec:
                    return p
            raise SpecError(f"no {pol}MOS point at {w:g} x {l:g} um, {t_spec:g} C for the kit spec")

        measured: dict[str, tuple[float, str]] = {}
        for name, s in spec.items():
            g = s["geometry"]
            if g is None or g not in set(cfg.device_grid.spec_geometries_um):
                continue
            if name.startswith(f"VT{pre}"):
                measured[name] = (sg * point(*g).vt_v, "")
            elif name.startswith(f"IDS{pre}"):
                measured[name] = (sg * point(*g).idsat_a_per_um * 1e6, "")
            elif name.startswith(f"IOFF{pre}"):
                measured[name] = (point(*g).ioff_log10_a_per_um, "")
            elif name.startswith(f"DIBL{pre}"):
                measured[name] = (point(*g).dibl_v_per_v * 1e3, "")
            elif name.startswith(f"SS{pre}"):
                measured[name] = (sg * point(*g).ss_spec_v_per_dec * 1e3, "")
            elif name.startswith(f"BVDSS{pre}"):
                ses = sessions[(pol, *g)]
                bv = breakdown_v(ses["vds"], ses["id_bv"], 10e-9 * g[0])
                note = "" if np.isfinite(bv) else f"not reached by {cfg.device_sweep.bv_vds_max_v:g} V"
                measured[name] = (sg * bv, note)
            elif name.startswith(f"LEFF{pre}"):
                ls = cfg.device_sweep.leff_lengths_um
                inv = [1.0 / _beta0_of(sessions[(pol, g[0], l)], cfg.vt_vds_v, 0.9, 1.5) for l in ls]
                measured[name] = (g[1] - effective_length(ls, inv),
                                  f"lengths {', '.join(f'{l:g}' for l in ls)} um (A.g1 names 0.13 and 0.18)")
            elif name.startswith(f"WEFF{pre}"):
                ws = (g[0], 10.0)
                b = [_beta0_of(sessions[(pol, w, g[1])], cfg.vt_vds_v, 1.0, 1.5) for w in ws]
                measured[name] = (g[0] - effective_width(ws, b), "widths 0.15 and 10 um (A.h1)")
            else:
                continue
            v, note = measured[name]
            lo, hi = s["min"], s["max"]
            if lo is not None and hi is not None and lo > hi:
                lo, hi = hi, lo
            rows.append(SpecRow(name, s["unit"], float(v), lo, s["target"], hi, s["cond"], g, note))
    return rows


def _beta0_of(ses: dict, vds: float, ve1: float, ve2: float) -> float:
    vt = physics.vt_extract(ses["vgs"], ses["id_lin"], vds)
    return beta0(ses["vgs"], ses["id_lin"], vds, vt, ve1, ve2)
