"""Waveform measurements on numpy arrays (the independent checks' own code path)."""
from __future__ import annotations

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(t, v, level, direction: str):
    """Times where v crosses level going 'rise' or 'fall', by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    a, b = v[:-1] - level, v[1:] - level
    if direction == "rise":
        k = np.nonzero((a < 0) & (b >= 0))[0]
    elif direction == "fall":
        k = np.nonzero((a > 0) & (b <= 0))[0]
    else:
        raise ValueError(direction)
    return t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])


def nth_crossing(t, v, level, direction, n=1, after=-np.inf):
    c = crossings(t, v, level, direction)
    c = c[c > after]
    if c.size < n:
        raise MeasureError(f"only {c.size} {direction} crossings of {level:g} after {after:g}")
    return float(c[n - 1])


def delay(t, vin, vout, level_in, level_out, edge_in, edge_out, n_in=1):
    """From the n-th input crossing to the next output crossing."""
    t0 = nth_crossing(t, vin, level_in, edge_in, n_in)
    return nth_crossing(t, vout, level_out, edge_out, 1, after=t0) - t0


def transition(t, v, lo, hi, edge, after=-np.inf):
    """Time between the lo and hi thresholds on the first edge after `after`."""
    if edge == "rise":
        t_lo = nth_crossing(t, v, lo, "rise", 1, after)
        return nth_crossing(t, v, hi, "rise", 1, t_lo) - t_lo
    t_hi = nth_crossing(t, v, hi, "fall", 1, after)
    return nth_crossing(t, v, lo, "fall", 1, t_hi) - t_hi
