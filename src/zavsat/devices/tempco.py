"""Temperature coefficients of every extracted parameter, per device and W x L:
least squares over every temperature inside the models' range, with residuals, and
the error of their prediction at the temperatures outside it (150 C)."""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field

import numpy as np

from .extraction import DevicePoint
from .physics import T0_K

T_REF_C = 27.0

# name -> (form, unit, getter). "linear": p(T) = p_ref + c (T - T_ref);
# "power": p(T) = p_ref (T / T_ref)^(-c), temperatures in kelvin.
PARAMETERS = {
    "vt_v": ("linear", "V", lambda p: p.vt_v),
    "ss_mv_per_dec": ("linear", "mV/dec", lambda p: 1e3 * p.ss_v_per_dec),
    "idsat_ua_per_um": ("linear", "uA/um", lambda p: 1e6 * p.idsat_a_per_um),
    "fit_vt_v": ("linear", "V", lambda p: p.fit_vt_v),
    "mu_cm2_per_vs": ("power", "cm2/Vs", lambda p: p.fit_mu_cm2),
    "vsat_cm_per_s": ("linear", "cm/s", lambda p: p.fit_vsat_cm_s),
    "ec_v_per_um": ("linear", "V/um", lambda p: p.fit_ec_v_per_um),
    "theta_per_v": ("linear", "1/V", lambda p: p.fit_theta_per_v),
    "eta": ("linear", "V/V", lambda p: p.fit_eta),
    "n": ("linear", "", lambda p: p.fit_n),
}


def ieff_name(vdd_v: float) -> str:
    return f"ieff_ua_per_um_{vdd_v:.2f}".replace(".", "p")


@dataclass(frozen=True)
class TempCoefficient:
    device: str
    polarity: str
    w_um: float
    l_um: float
    name: str
    unit: str
    form: str                   # "linear" or "power"
    t_ref_c: float
    value_ref: float            # the fitted value at t_ref_c
    coefficient: float          # per K (linear) or the exponent (power)
    relative_per_k: float       # d ln p / dT at t_ref_c (1/K)
    temperatures_c: tuple[float, ...]
    rms_residual: float         # in the parameter's unit
    worst_residual: float
    worst_residual_rel: float
    outside: dict = field(default_factory=dict)   # T (C) -> {"predicted", "measured", "error_rel"}

    def value(self, temperature_c: float) -> float:
        if self.form == "linear":
            return self.value_ref + self.coefficient * (temperature_c - self.t_ref_c)
        return self.value_ref * ((temperature_c + T0_K) / (self.t_ref_c + T0_K)) ** (-self.coefficient)

    @property
    def coefficient_unit(self) -> str:
        return "exponent of T" if self.form == "power" else f"{self.unit}/K"


def fit_coefficient(ts, ys, form: str, t_ref_c: float = T_REF_C):
    """(value at t_ref, coefficient) by least squares; power-law fits in log-log."""
    ts, ys = np.asarray(ts, float), np.asarray(ys, float)
    if ts.size < 3:
        raise ValueError(f"a temperature coefficient needs three temperatures or more, got {ts.size}: "
                         "a fit exactly through two points is not a result")
    if form == "linear":
        c, b = np.polyfit(ts - t_ref_c, ys, 1)
        return float(b), float(c)
    if form == "power":
        if np.any(ys <= 0):
            raise ValueError("a power-law coefficient needs positive values")
        c, b = np.polyfit(np.log((ts + T0_K) / (t_ref_c + T0_K)), np.log(ys), 1)
        return float(math.exp(b)), float(-c)
    raise ValueError(f"unknown form {form!r}")


def coefficient(points: list[DevicePoint], name: str, form: str, unit: str, getter,
                fit_range_c: tuple[float, float], exclude_c: tuple[float, ...] = ()) -> TempCoefficient:
    pts = sorted(points, key=lambda p: p.temperature_c)
    inside = [p for p in pts if fit_range_c[0] <= p.temperature_c <= fit_range_c[1]
              and p.temperature_c not in exclude_c]
    ts = [p.temperature_c for p in inside]
    ys = np.array([getter(p) for p in inside])
    p0 = pts[0]
    ref, c = fit_coefficient(ts, ys, form)
    tc = TempCoefficient(p0.device, p0.polarity, p0.w_um, p0.l_um, name, unit, form, T_REF_C, ref, c, 0.0,
                         tuple(ts), 0.0, 0.0, 0.0)
    fitted = np.array([tc.value(t) for t in ts])
    res = ys - fitted
    rel_k = c / ref if form == "linear" else -c / (T_REF_C + T0_K)
    outside = {}
    for p in pts:
        if p not in inside:
            pred, meas = tc.value(p.temperature_c), getter(p)
            outside[p.temperature_c] = {"predicted": pred, "measured": meas,
                                        "error_rel": (pred - meas) / abs(meas) if meas else float("nan")}
    return TempCoefficient(p0.device, p0.polarity, p0.w_um, p0.l_um, name, unit, form, T_REF_C, ref, c, rel_k,
                           tuple(ts), float(np.sqrt(np.mean(res ** 2))), float(np.max(np.abs(res))),
                           float(np.max(np.abs(res / ys))), outside)


def geometry_coefficients(points: list[DevicePoint], fit_range_c: tuple[float, float],
                          exclude_c: tuple[float, ...] = ()) -> dict[str, TempCoefficient]:
    """Every parameter's coefficient for the points of one device and W x L."""
    geos = {(p.device, p.w_um, p.l_um) for p in points}
    if len(geos) != 1:
        raise ValueError(f"geometry_coefficients takes one device and W x L, got {sorted(geos)}")
    out = {name: coefficient(points, name, form, unit, get, fit_range_c, exclude_c)
           for name, (form, unit, get) in PARAMETERS.items()}
    for k, v in enumerate(points[0].supplies_v):
        name = ieff_name(v)
        out[name] = coefficient(points, name, "linear", "uA/um", lambda p, k=k: 1e6 * p.ieff_a_per_um[k],
                                fit_range_c, exclude_c)
    return out


def all_coefficients(points: list[DevicePoint], fit_range_c: tuple[float, float],
                     exclude_c: tuple[float, ...] = ()) -> list[TempCoefficient]:
    groups: dict[tuple, list[DevicePoint]] = {}
    for p in points:
        groups.setdefault((p.device, p.w_um, p.l_um), []).append(p)
    out = []
    for key in sorted(groups):
        out += list(geometry_coefficients(groups[key], fit_range_c, exclude_c).values())
    return out


def to_dict(tc: TempCoefficient) -> dict:
    d = asdict(tc)
    d["outside"] = {f"{k:g}": v for k, v in tc.outside.items()}
    return d
