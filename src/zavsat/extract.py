"""Stage 3: device sweeps in ngspice and the extraction of VT, SS, gm/ID, IDSAT and the
velocity-saturated fit, with temperature coefficients; comparison with the kit spec."""
from __future__ import annotations

import csv
import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import device
from .config import Config
from .kit import Kit
from .runner import render_deck, run_many

T0_K = 273.15


@dataclass(frozen=True)
class DevicePoint:
    """One device at one temperature: extracted values (magnitudes, SI units)."""
    device: str
    polarity: str            # "n" or "p"
    temperature_c: float
    w_um: float
    l_um: float
    tox_nm: float
    vt_v: float              # max-gm threshold at |VDS| = vt_vds
    ss_v_per_dec: float      # steepest swing at |VDS| = vt_vds
    ss_spec_v_per_dec: float  # two-point swing at the spec's currents and |VDS|
    gm_over_id_max: float    # 1/V, weak-inversion plateau, central differences
    idsat_a_per_um: float    # |ID| at |VGS| = |VDS| = vds_sat
    ioff_log10_a_per_um: float
    dibl_v_per_v: float
    fit_vt_v: float
    fit_mu_cm2: float
    fit_vsat_cm_s: float
    fit_rms_rel: float


@dataclass(frozen=True)
class DeviceModel:
    """The fitted velocity-saturated model of one device, continuous in temperature:
    VT linear in T, mobility as (T/T0)^-m, vsat linear in T, from the sweep points."""
    device: str
    polarity: str
    w_um: float
    l_um: float
    cox_f_per_cm2: float
    t_ref_c: float
    vt_ref_v: float
    dvt_dt_v_per_k: float    # threshold temperature coefficient (of the fit's VT)
    mu_ref_cm2: float
    mu_exp: float            # mu(T) = mu_ref * (T/T_ref)^(-mu_exp)
    vsat_ref_cm_s: float
    dvsat_dt_cm_s_per_k: float

    def params(self, temperature_c: float) -> tuple[float, float, float]:
        dt = temperature_c - self.t_ref_c
        vt = self.vt_ref_v + self.dvt_dt_v_per_k * dt
        mu = self.mu_ref_cm2 * ((temperature_c + T0_K) / (self.t_ref_c + T0_K)) ** (-self.mu_exp)
        vsat = self.vsat_ref_cm_s + self.dvsat_dt_cm_s_per_k * dt
        return vt, mu, vsat

    def current(self, vov_or_vgs, temperature_c: float, *, vgs: bool = True, w_um=None):
        vt, mu, vsat = self.params(temperature_c)
        x = np.asarray(vov_or_vgs, float)
        vov = x - vt if vgs else x
        return device.idsat_vsat(vov, (w_um or self.w_um) * 1e-4, self.l_um * 1e-4,
                                 self.cox_f_per_cm2, mu, vsat)

    def ieff(self, vdd_v: float, temperature_c: float) -> float:
        """Effective drive current per um of width (A/um), (IH + IL)/2."""
        vt, mu, vsat = self.params(temperature_c)
        return float(device.ieff(vdd_v, vt, 1e-4, self.l_um * 1e-4, self.cox_f_per_cm2, mu, vsat))


# ----------------------------------------------------------------- kit spec tables

_NUM = re.compile(r"[-+]?\d+(?:\.\d+)?")


def _cell_value(s: str) -> float | None:
    m = _NUM.search(s or "")
    return float(m.group(0)) if m else None


def read_spec_table(path: Path) -> dict[str, dict]:
    """name -> {min, target, max, unit, cond, geometry} from a kit_spec CSV."""
    out = {}
    with open(path, newline="") as f:
        for row in csv.reader(f):
            if len(row) < 7:
                continue
            out[row[1].strip()] = {"unit": row[2].strip(), "min": _cell_value(row[3]),
                                   "target": _cell_value(row[4]), "max": _cell_value(row[5]),
                                   "cond": row[6].strip(), "geometry": row[7].strip() if len(row) > 7 else ""}
    return out


def default_kit_spec_dir() -> Path:
    here = Path(__file__).resolve()
    for cand in (here.parents[2] / "tests" / "fixtures" / "kit_spec",):
        if cand.is_dir():
            return cand
    raise FileNotFoundError("kit spec tables not found: pass --kit-spec DIR (shared/kit_spec)")


def oxide_nm(kit_spec: Path, polarity: str) -> float:
    """Gate oxide thickness: TGOXPW (p-well, the nMOS) or TGOXNW (n-well, the pMOS)."""
    t = read_spec_table(kit_spec / "layer_thick_params.csv")
    name = "TGOXPW" if polarity == "n" else "TGOXNW"
    return float(t[name]["target"])


# ----------------------------------------------------------------- sweeps

def sweep_jobs(cfg: Config, kit: Kit) -> list[tuple[str, str, float, str]]:
    ds = cfg.device_sweep
    jobs = []
    for dev, pol in ((cfg.nmos, "n"), (cfg.pmos, "p")):
        s = 1.0 if pol == "n" else -1.0
        for t in ds.temperatures_c:
            deck = render_deck("device_iv.sp", {
                "device": dev, "w_um": ds.w_um, "l_um": ds.l_um, "temp_c": t,
                "model_lib": cfg.model_lib, "process": cfg.process,
                "vds_lin": s * cfg.vt_vds_v, "vds_ss": s * ds.vds_ss_spec_v,
                "vds_sat": s * ds.vds_sat_v, "vgs_end": s * ds.vgs_max_v,
                "vgs_step": s * ds.vgs_step_v})
            jobs.append((dev, pol, t, deck))
    return jobs


def _curve(res, name):
    d = res.data(name)
    return np.abs(d[:, 0]), np.abs(d[:, 1])


def extract_point(cfg: Config, dev: str, pol: str, t: float, res, tox_nm: float) -> DevicePoint:
    ds = cfg.device_sweep
    w, l = ds.w_um, ds.l_um
    vg, i_lin = _curve(res, "idvg_lin.dat")
    _, i_ss = _curve(res, "idvg_ss.dat")
    _, i_sat = _curve(res, "idvg_sat.dat")
    _, i_eff = _curve(res, "idvg_eff.dat")
    if not (np.all(np.isfinite(i_sat)) and i_sat.max() < 1e-2 * w):
        raise ValueError(f"{dev} at {t} C: unphysical saturation current {i_sat.max():.3g} A")
    vt = device.vt_extract(vg, i_lin, cfg.vt_vds_v)
    sub = vg < vt
    ss = device.swing(vg[sub], i_lin[sub])
    gmid = device.gm_over_id(vg, i_lin)
    # kit spec A.e: currents JSS1*W/L and JSS2*W/L at |VDS| = 0.1 V
    j1, j2 = (0.5e-9, 5e-9) if pol == "n" else (0.1e-9, 1e-9)
    ss_spec = device.swing_two_point(vg, i_ss, j1 * w / l, j2 * w / l)
    # kit spec A.d1: DIBL between |VDS| = 0.1 and 1.2 V at JSS*W/L
    jd = 0.5e-9 if pol == "n" else 0.1e-9
    dibl = (device.vgs_at_current(vg, i_ss, jd * w / l) - device.vgs_at_current(vg, i_sat, jd * w / l)) \
        / (ds.vds_sat_v - ds.vds_ss_spec_v)
    k_full = int(np.argmin(np.abs(vg - ds.vds_sat_v)))
    cox = device.cox_f_per_cm2(tox_nm)
    # the calculator's model: fitted where the cells' drive is, on IH(VGS) at VDS = VGS/2
    fit = device.fit_vsat(vg, i_eff, w, l, cox, vt_guess=vt, vov_min=ds.fit_vov_min_v)
    return DevicePoint(dev, pol, t, w, l, tox_nm, vt, ss, ss_spec, float(np.max(gmid)),
                       float(i_sat[k_full] / w), float(math.log10(i_sat[0] / w)), float(dibl),
                       fit.vt_v, fit.mu_cm2, fit.vsat_cm_s, fit.rms_rel)


def build_model(points: list[DevicePoint]) -> DeviceModel:
    """Temperature coefficients from the sweep points (least squares over all of them)."""
    pts = sorted(points, key=lambda p: p.temperature_c)
    if len(pts) < 2:
        raise ValueError(f"{pts[0].device}: temperature coefficients need two temperatures")
    ref = min(pts, key=lambda p: abs(p.temperature_c - 27.0))
    t = np.array([p.temperature_c for p in pts])
    tk = t + T0_K
    vt_fit = np.polyfit(t, [p.fit_vt_v for p in pts], 1)
    mu_fit = np.polyfit(np.log(tk / (ref.temperature_c + T0_K)), np.log([p.fit_mu_cm2 for p in pts]), 1)
    vs_fit = np.polyfit(t, [p.fit_vsat_cm_s for p in pts], 1)
    tr = ref.temperature_c
    return DeviceModel(ref.device, ref.polarity, ref.w_um, ref.l_um, device.cox_f_per_cm2(ref.tox_nm), tr,
                       float(np.polyval(vt_fit, tr)), float(vt_fit[0]),
                       float(math.exp(mu_fit[1])), float(-mu_fit[0]),
                       float(np.polyval(vs_fit, tr)), float(vs_fit[0]))


def extract_devices(cfg: Config, kit: Kit, kit_spec: Path) -> tuple[list[DevicePoint], dict[str, DeviceModel], dict]:
    jobs = sweep_jobs(cfg, kit)
    results = run_many([(deck, kit, {"outputs": ["idvg_lin.dat", "idvg_ss.dat", "idvg_sat.dat", "idvg_eff.dat"],
                                     "name": f"dev-{dev}-{t:g}C"}) for dev, pol, t, deck in jobs])
    points = [extract_point(cfg, dev, pol, t, res, oxide_nm(kit_spec, pol))
              for (dev, pol, t, _), res in zip(jobs, results)]
    models = {pol: build_model([p for p in points if p.polarity == pol]) for pol in ("n", "p")}
    curves = {f"{dev}@{t:g}": res for (dev, pol, t, _), res in zip(jobs, results)}
    return points, models, curves


# ----------------------------------------------------------------- persistence

def save_models(path: Path, points: list[DevicePoint], models: dict[str, DeviceModel]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"points": [asdict(p) for p in points],
                                "models": {k: asdict(m) for k, m in models.items()}}, indent=1))


def load_models(path: Path) -> tuple[list[DevicePoint], dict[str, DeviceModel]]:
    d = json.loads(Path(path).read_text())
    return [DevicePoint(**p) for p in d["points"]], {k: DeviceModel(**m) for k, m in d["models"].items()}


# ----------------------------------------------------------------- kit spec comparison

@dataclass(frozen=True)
class SpecRow:
    name: str
    unit: str
    measured: float
    lo: float | None
    target: float | None
    hi: float | None

    @property
    def inside(self) -> bool:
        return (self.lo is None or self.measured >= self.lo) and (self.hi is None or self.measured <= self.hi)

    @property
    def deviation(self) -> float | None:
        return None if self.target in (None, 0) else (self.measured - self.target) / abs(self.target)


def compare_with_spec(points: list[DevicePoint], kit_spec: Path, spec_t_c: float) -> list[SpecRow]:
    """VT, IDSAT, SS, IOFF and DIBL of the 10 x 0.13 um devices at the spec temperature,
    in the spec's own signs and units."""
    rows = []
    for pol, fname, pre in (("n", "nmos_params.csv", "N"), ("p", "pmos_params.csv", "P")):
        spec = read_spec_table(kit_spec / fname)
        p = next(x for x in points if x.polarity == pol and x.temperature_c == spec_t_c)
        sg = 1.0 if pol == "n" else -1.0
        vals = {f"VT{pre}10x013": (sg * p.vt_v, "V"),
                f"IDS{pre}013": (sg * p.idsat_a_per_um * 1e6, "uA/um"),
                f"SS{pre}013": (sg * p.ss_spec_v_per_dec * 1e3, "mV/dec"),
                f"IOFF{pre}013": (p.ioff_log10_a_per_um, "log10(A/um)"),
                f"DIBL{pre}013": (p.dibl_v_per_v * 1e3, "mV/V")}
        for name, (v, unit) in vals.items():
            s = spec[name]
            lo, hi = s["min"], s["max"]
            if lo is not None and hi is not None and lo > hi:
                lo, hi = hi, lo
            rows.append(SpecRow(name, unit, v, lo, s["target"], hi))
    return rows
