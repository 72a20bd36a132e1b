"""The device model the calculator draws on: the drive model's parameters continuous in
temperature (their fitted coefficients) and in width (linear in 1/W between the fitted
widths), at the fitted lengths only.

No model is offered between the fitted lengths: the threshold's roll-off and DIBL move
with L in a way linear interpolation in 1/L does not follow (played back at a held-out
length of 0.26 um between 0.13 and 1 um it missed Ieff by 10 to 14 %, UNMET.md), and a
length between them is a GeometryError naming the fitted lengths. The calculator's cells
all sit at L = 0.13 um, a fitted length. `unoffered_params` keeps the interpolation in 1/L
for the playback alone, which measures by how much it would miss.

What the model states is Ieff = (IH + IL)/2 at the grid's supplies (`ieff`), the quantity it
is fitted to and the calculator draws on, and its parameters (`params`: VT(T) for the
calculator's threshold terms). It offers no current at another bias: played back, IDSAT
(|VGS| = |VDS| = VDD) misses by up to 15 % on the pMOS (devices/playback.py, UNMET.md)."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import physics, tempco
from .extraction import DevicePoint

DRIVE = ("vt_v", "mu_cm2", "vsat_cm_s", "theta_per_v", "eta", "n")
LOG_INTERP = ("mu_cm2", "vsat_cm_s")


class GeometryError(ValueError):
    """A W x L outside the fitted geometries."""


GEOMETRY_TOL_UM = 1e-9       # a W or L this close to the ends of the fitted sizes is taken as inside


@dataclass
class DeviceModel:
    device: str
    polarity: str
    cox_f_per_cm2: float
    widths_um: tuple[float, ...]
    lengths_um: tuple[float, ...]
    fits: dict[tuple[float, float], physics.JointFit]     # per fitted W x L
    fit_temperatures_c: tuple[float, ...]
    reference_w_um: float
    reference_l_um: float

    def offers(self, w_um: float, l_um: float) -> bool:
        """Whether the model is offered at W x L: a width within the fitted widths, a length
        equal to a fitted length (within GEOMETRY_TOL_UM)."""
        return (min(self.widths_um) - GEOMETRY_TOL_UM <= w_um <= max(self.widths_um) + GEOMETRY_TOL_UM
                and any(abs(l_um - x) <= GEOMETRY_TOL_UM for x in self.lengths_um))

    def _at(self, w_um: float, l_um: float, temperature_c: float) -> dict[str, float]:
        """The drive parameters at W x L: linear in 1/W between the two fitted widths around
        it (mu and vsat in their logarithm), at a fitted length, each fit at temperature_c.
        A W beyond the fitted widths, or an L that is not a fitted length, is a
        GeometryError."""
        if not any(abs(l_um - x) <= GEOMETRY_TOL_UM for x in self.lengths_um):
            raise GeometryError(f"{self.device}: L = {l_um:g} um is not a fitted length; the model is offered at "
                                f"L = {', '.join(f'{x:g}' for x in self.lengths_um)} um only (none between them)")
        return self._blend(w_um, l_um, temperature_c)

    def unoffered_params(self, temperature_c: float, w_um: float, l_um: float) -> physics.DriveParams:
        """The drive parameters bilinear in 1/W and 1/L between the four fitted geometries
        around W x L, a length between the fitted ones included: what the model is not
        offered as. Only the playback calls it, to measure by how much it would miss."""
        v = self._blend(w_um, l_um, temperature_c)
        return physics.DriveParams(v["vt_v"], v["mu_cm2"], v["vsat_cm_s"], v["theta_per_v"], v["eta"], v["n"],
                                   temperature_c)

    def _blend(self, w_um: float, l_um: float, temperature_c: float) -> dict[str, float]:
        """Bilinear in 1/W and 1/L between the four fitted geometries around W x L (mu and
        vsat in their logarithm). A W or L beyond the fitted sizes is a GeometryError."""
        if not (min(self.widths_um) - GEOMETRY_TOL_UM <= w_um <= max(self.widths_um) + GEOMETRY_TOL_UM
                and min(self.lengths_um) - GEOMETRY_TOL_UM <= l_um <= max(self.lengths_um) + GEOMETRY_TOL_UM):
            raise GeometryError(f"{self.device}: W x L = {w_um:g} x {l_um:g} um lies outside the fitted "
                                f"{min(self.widths_um):g}..{max(self.widths_um):g} x "
                                f"{min(self.lengths_um):g}..{max(self.lengths_um):g} um")
        iw, fw = _bracket(self.widths_um, w_um)
        il, fl = _bracket(self.lengths_um, l_um)
        corners = {}
        for a in (0, 1):
            for b in (0, 1):
                g = (self.widths_um[min(iw + a, len(self.widths_um) - 1)],
                     self.lengths_um[min(il + b, len(self.lengths_um) - 1)])
                p = self.fits[g].model.params(temperature_c)
                corners[a, b] = {n: (np.log(getattr(p, n)) if n in LOG_INTERP else getattr(p, n)) for n in DRIVE}
        out = {}
        for name in DRIVE:
            v = ((1 - fw) * (1 - fl) * corners[0, 0][name] + fw * (1 - fl) * corners[1, 0][name]
                 + (1 - fw) * fl * corners[0, 1][name] + fw * fl * corners[1, 1][name])
            out[name] = float(np.exp(v) if name in LOG_INTERP else v)
        return out

    def params(self, temperature_c: float, w_um: float | None = None, l_um: float | None = None
               ) -> physics.DriveParams:
        w = self.reference_w_um if w_um is None else w_um
        l = self.reference_l_um if l_um is None else l_um
        v = self._at(w, l, temperature_c)
        return physics.DriveParams(v["vt_v"], v["mu_cm2"], v["vsat_cm_s"], v["theta_per_v"], v["eta"], v["n"],
                                   temperature_c)

    def ieff(self, vdd_v, temperature_c: float, w_um: float | None = None, l_um: float | None = None):
        """Effective drive current per um of width (A/um), (IH + IL)/2."""
        w = self.reference_w_um if w_um is None else w_um
        l = self.reference_l_um if l_um is None else l_um
        return physics.drive_ieff(vdd_v, w, l, self.cox_f_per_cm2, self.params(temperature_c, w, l)) / w

    def coefficients(self, w_um: float | None = None, l_um: float | None = None) -> dict[str, float]:
        """The joint fit's temperature coefficients at a fitted geometry."""
        g = (self.reference_w_um if w_um is None else w_um, self.reference_l_um if l_um is None else l_um)
        if g not in self.fits:
            raise GeometryError(f"{self.device}: {g[0]:g} x {g[1]:g} um is not a fitted geometry")
        f = self.fits[g]
        return {**f.model.coef, "n": f.model.n_ref, "dn_dt_per_k": f.model.dn_dt_per_k}


def _bracket(xs: tuple[float, ...], x: float) -> tuple[int, float]:
    """Index of the lower neighbour and the fraction between neighbours, linear in 1/x.

    x must lie within the fitted sizes xs (ascending), up to GEOMETRY_TOL_UM for rounding
    (a size that close to an end takes its end's interval, with a fraction a hair outside
    0..1); beyond them it is a GeometryError, never the nearest fitted size. A single
    fitted size serves x equal to it only."""
    xs = list(xs)
    if not xs[0] - GEOMETRY_TOL_UM <= x <= xs[-1] + GEOMETRY_TOL_UM:
        raise GeometryError(f"{x:g} um lies outside the fitted sizes {xs[0]:g}..{xs[-1]:g} um")
    if len(xs) == 1:
        return 0, 0.0
    # the interval holding x (the first or the last one for x within the tolerance of an end)
    k = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    a, b = 1.0 / xs[k], 1.0 / xs[k + 1]
    return k, float((1.0 / x - a) / (b - a))


def build_model(points: list[DevicePoint], fit_range_c: tuple[float, float], reference_um: tuple[float, float],
                exclude_w_um: tuple[float, ...] = (), exclude_l_um: tuple[float, ...] = (),
                exclude_t_c: tuple[float, ...] = ()) -> DeviceModel:
    """The model of one device from its points: at each fitted W x L a joint fit over
    every temperature of the fit range, started from the per-temperature fits'
    coefficients. The excluded widths, lengths and temperatures are left out (the
    playback holds them out)."""
    devs = {(p.device, p.polarity) for p in points}
    if len(devs) != 1:
        raise ValueError(f"build_model takes one device, got {sorted(devs)}")
    use = [p for p in points if p.w_um not in exclude_w_um and p.l_um not in exclude_l_um
           and fit_range_c[0] <= p.temperature_c <= fit_range_c[1] and p.temperature_c not in exclude_t_c]
    if not use:
        raise ValueError("build_model: no points left to fit")
    widths = tuple(sorted({p.w_um for p in use}))
    lengths = tuple(sorted({p.l_um for p in use}))
    jobs = []
    for w in widths:
        for l in lengths:
            pts = sorted((p for p in use if p.w_um == w and p.l_um == l), key=lambda p: p.temperature_c)
            if not pts:
                raise ValueError(f"{use[0].device}: no points at {w:g} x {l:g} um: the geometry grid has a hole")
            jobs.append((pts, w, l, fit_range_c))
    from ..sim.runner import map_local
    fits = dict(zip([(w, l) for _, w, l, _ in jobs], map_local(_joint_fit, jobs)))
    p0 = use[0]
    temps = tuple(sorted({p.temperature_c for p in use}))
    return DeviceModel(p0.device, p0.polarity, p0.cox_f_per_cm2, widths, lengths, fits, temps, *reference_um)


def _joint_fit(args) -> physics.JointFit:
    """The joint fit over every temperature at one W x L, started from the per-temperature
    fits' coefficients."""
    pts, w, l, fit_range_c = args
    co = {name: tempco.coefficient(pts, name, *_spec(name), fit_range_c) for name in INIT}
    init = {"vt_v": co["fit_vt_v"].value_ref, "dvt_dt_v_per_k": co["fit_vt_v"].coefficient,
            "mu_cm2": co["mu_cm2_per_vs"].value_ref, "mu_exp": co["mu_cm2_per_vs"].coefficient,
            "vsat_cm_s": co["vsat_cm_per_s"].value_ref,
            "dvsat_dt_cm_s_per_k": co["vsat_cm_per_s"].coefficient,
            "theta_per_v": co["theta_per_v"].value_ref, "dtheta_dt_per_v_k": co["theta_per_v"].coefficient,
            "eta": co["eta"].value_ref, "deta_dt_per_k": co["eta"].coefficient}
    data = [(p.temperature_c, p.supplies_v, np.array(p.ih_a_per_um) * w, np.array(p.il_a_per_um) * w)
            for p in pts]
    try:
        return physics.fit_drive_joint(data, w, l, pts[0].cox_f_per_cm2, co["n"].value_ref,
                                       co["n"].coefficient, init)
    except (ValueError, RuntimeError) as exc:
        raise ValueError(f"{pts[0].device} {w:g} x {l:g} um: {exc}") from None


INIT = ("fit_vt_v", "mu_cm2_per_vs", "vsat_cm_per_s", "theta_per_v", "eta", "n")


def _spec(name):
    form, unit, get = tempco.PARAMETERS[name]
    return form, unit, get
