"""The mission's planted faults, each applied to a copy of what it corrupts, so that a
test can show that a gate fails by value on the arc the fault touches."""
from __future__ import annotations

from dataclasses import replace

from .devices.model import DeviceModel


def flip_vt_tempco(models: dict[str, DeviceModel], polarities: tuple[str, ...] = ("n", "p")
                   ) -> dict[str, DeviceModel]:
    """The threshold's temperature coefficient with its sign flipped, in every fitted
    geometry of the named polarities ("n", "p" or both)."""
    unknown = set(polarities) - {"n", "p"}
    if unknown:
        raise ValueError(f"unknown polarity {sorted(unknown)}: 'n' or 'p'")
    out = dict(models)
    for pol in polarities:
        m = models[pol]
        fits = {g: replace(f, model=replace(f.model, coef={**f.model.coef,
                                                            "dvt_dt_v_per_k": -f.model.coef["dvt_dt_v_per_k"]}))
                for g, f in m.fits.items()}
        out[pol] = replace(m, fits=fits)
    return out
