"""Effective currents of the cells' own transistors at any (VDD, T): Ieff = (IH + IL)/2
read from their Id(VGS, VDS) surfaces at the sweep temperatures, and between those
temperatures interpolated in ln Ieff with the drive model's own curvature in T (so the
fitted VT(T), mu(T) and vsat(T) carry the temperature between and beyond the sweeps)."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .model import GEOMETRY_TOL_UM, DeviceModel, GeometryError
from .surface import Surface, TransistorSize


@dataclass
class IeffTable:
    """Ieff (A, the whole transistor) of one size against VDD at each sweep temperature."""
    size: TransistorSize
    vdd_v: np.ndarray
    ieff_a: dict[float, np.ndarray]       # temperature (C) -> Ieff at vdd_v

    def at(self, temperature_c: float, vdd_v):
        """Ieff (A) at vdd_v at one sweep temperature: linear in VDD between the two
        supplies of the table around it. A supply beyond the table's first or last is a
        ValueError (np.interp alone would return the end's value)."""
        vdd = np.asarray(vdd_v, float)
        lo_v, hi_v = float(self.vdd_v[0]), float(self.vdd_v[-1])
        out = vdd[(vdd < lo_v) | (vdd > hi_v)]
        if out.size:
            raise ValueError(f"Ieff of {self.size.label} at {temperature_c:g} C asked at VDD = "
                             f"{float(out.flat[0]):g} V: its table holds {lo_v:g}..{hi_v:g} V")
        return np.interp(vdd, self.vdd_v, self.ieff_a[temperature_c])


@dataclass
class CellCurrents:
    tables: dict[TransistorSize, IeffTable]
    models: dict[str, DeviceModel]        # "n", "p"

    @classmethod
    def from_surfaces(cls, surfaces: list[Surface], models: dict[str, DeviceModel],
                      vdd_v: np.ndarray | None = None) -> "CellCurrents":
        tables: dict[TransistorSize, IeffTable] = {}
        for s in surfaces:
            v = s.v[(s.v >= 0.2)] if vdd_v is None else np.asarray(vdd_v, float)
            t = tables.setdefault(s.size, IeffTable(s.size, v, {}))
            t.ieff_a[s.temperature_c] = np.asarray(s.ieff(v), float)
        return cls(tables, models)

    def size(self, device: str, w_um: float, l_um: float, ng: int = 1) -> TransistorSize:
        for z in self.tables:
            if z.device == device and abs(z.w_um - w_um) < 1e-9 and abs(z.l_um - l_um) < 1e-9 and z.ng == ng:
                return z
        raise KeyError(f"no surface of {device} {w_um:g} x {l_um:g} um ng={ng}: not a size of the cells swept")

    def model(self, size: TransistorSize) -> DeviceModel:
        return self.models["n" if "nmos" in size.device else "p"]

    def model_width(self, size: TransistorSize) -> float:
        """The width (um) at which the drive model is read for this size: the width of one
        finger, W / ng. A finger width beyond the model's fitted widths is a GeometryError
        naming both (the model is never read at its nearest fitted width instead)."""
        m = self.model(size)
        w_um = size.w_um / size.ng
        if not min(m.widths_um) - GEOMETRY_TOL_UM <= w_um <= max(m.widths_um) + GEOMETRY_TOL_UM:
            raise GeometryError(f"{size.label}: its finger width {w_um:g} um lies outside the {m.device} "
                                f"model's fitted widths {min(m.widths_um):g}..{max(m.widths_um):g} um")
        return float(w_um)

    def _model_ln_ieff(self, size: TransistorSize, vdd_v, temperature_c: float):
        return np.log(self.model(size).ieff(vdd_v, temperature_c, self.model_width(size), size.l_um))

    def ieff(self, size: TransistorSize, vdd_v, temperature_c: float):
        """Ieff (A) of one transistor of this size (its whole width) at vdd_v (within its
        table's supplies, IeffTable.at) and temperature_c.

        At a sweep temperature: the table. Between two sweep temperatures T1 < T < T2, with
        f = (T - T1)/(T2 - T1): ln Ieff = (1 - f) ln I(T1) + f ln I(T2) plus the drive
        model's own curvature, ln M(T) - ((1 - f) ln M(T1) + f ln M(T2)), M the model's Ieff
        at the size's finger width and length. Beyond the sweep temperatures it
        extrapolates with the model (a stated extrapolation, not a clamp):
        Ieff(T) = I(T0) M(T) / M(T0), T0 the nearest sweep temperature."""
        tab = self.tables[size]
        temps = sorted(tab.ieff_a)
        vdd = np.asarray(vdd_v, float)
        for t in temps:
            if abs(t - temperature_c) < 1e-9:
                return tab.at(t, vdd)
        if temperature_c < temps[0] or temperature_c > temps[-1]:
            t0 = temps[0] if temperature_c < temps[0] else temps[-1]
            return tab.at(t0, vdd) * np.exp(self._model_ln_ieff(size, vdd, temperature_c)
                                            - self._model_ln_ieff(size, vdd, t0))
        k = int(np.searchsorted(temps, temperature_c)) - 1
        t1, t2 = temps[k], temps[k + 1]
        f = (temperature_c - t1) / (t2 - t1)
        ln1, ln2 = np.log(tab.at(t1, vdd)), np.log(tab.at(t2, vdd))
        m1, m2, mt = (self._model_ln_ieff(size, vdd, t) for t in (t1, t2, temperature_c))
        return np.exp((1 - f) * ln1 + f * ln2 + (mt - ((1 - f) * m1 + f * m2)))

    def threshold(self, size: TransistorSize, temperature_c: float) -> float:
        """The drive model's VT (V, at VDS = 0) of this size at temperature_c."""
        return self.model(size).params(temperature_c, self.model_width(size), size.l_um).vt_v
