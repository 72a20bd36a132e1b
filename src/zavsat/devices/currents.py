"""Effective currents of the cells' own transistors at any (VDD, T): Ieff = (IH + IL)/2
read from their Id(VGS, VDS) surfaces at the sweep temperatures; between those
temperatures the drive model carries ln Ieff (its fitted VT(T), mu(T) and vsat(T)) and the
surfaces' residual from it follows a cubic spline in T, and beyond them the model alone."""
from __future__ import annotations

from dataclasses import dataclass, field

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


def residual_spline(temps, resid):
    """The residual's cubic spline in T (not-a-knot) through resid[k] at temps[k] (rising),
    as a function of the temperature inside them: a parabola through three points, a line
    through two."""
    from scipy.interpolate import CubicSpline
    temps = np.asarray(temps, float)
    resid = np.asarray(resid, float)
    if len(temps) == 2:
        def line(temperature_c):
            f = (temperature_c - temps[0]) / (temps[1] - temps[0])
            return (1 - f) * resid[0] + f * resid[1]
        return line
    return CubicSpline(temps, resid, axis=0, bc_type="not-a-knot")


@dataclass
class CellCurrents:
    tables: dict[TransistorSize, IeffTable]
    models: dict[str, DeviceModel]        # "n", "p"
    # (size, VDD) -> the residual's spline in T at that one supply: a scan in the supply reads
    # each supply at several temperatures (the calculator's inversion, its terms)
    _splines: dict = field(default_factory=dict, repr=False, compare=False)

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

        At a sweep temperature: the table. Between the sweep temperatures the drive model M
        (at the size's finger width and length) carries the temperature, and what the
        sweeps hold beyond it, the residual r(T) = ln I(T) - ln M(T) at each sweep
        temperature, is a cubic spline in T through them (not-a-knot; a parabola through
        three, a line through two): ln Ieff = ln M(T) + r(T), smooth in T with its first two
        derivatives. (A residual linear between the sweeps would put a kink in
        d ln Ieff/dT at each sweep temperature, measured up to a quarter of its value at
        1.4 V, and the locus of temperature inversion sits at those temperatures.) Beyond
        the sweep temperatures it extrapolates with the model (a stated extrapolation, not
        a clamp): Ieff(T) = I(T0) M(T) / M(T0), T0 the nearest sweep temperature."""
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
        return np.exp(self._model_ln_ieff(size, vdd, temperature_c) + self._spline(size, vdd)(temperature_c))

    def _spline(self, size: TransistorSize, vdd):
        """The residual ln I - ln M of this size at vdd, through the sweep temperatures, as a
        function of T (residual_spline); kept per supply for a scalar vdd."""
        key = (size, float(vdd)) if np.ndim(vdd) == 0 else None
        if key is not None and key in self._splines:
            return self._splines[key]
        tab = self.tables[size]
        temps = sorted(tab.ieff_a)
        resid = np.array([np.log(tab.at(t, vdd)) - self._model_ln_ieff(size, vdd, t) for t in temps])
        spline = residual_spline(temps, resid)
        if key is not None:
            if len(self._splines) > 50_000:
                self._splines.clear()
            self._splines[key] = spline
        return spline

    def threshold(self, size: TransistorSize, temperature_c: float) -> float:
        """The drive model's VT (V, at VDS = 0) of this size at temperature_c."""
        return self.model(size).params(temperature_c, self.model_width(size), size.l_um).vt_v
