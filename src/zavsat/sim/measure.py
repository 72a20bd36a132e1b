"""Waveform measurements on numpy arrays (the independent checks' own code path)."""
from __future__ import annotations

import numpy as np


class MeasureError(ValueError):
    pass


def value_at(t, v, at):
    """v at the times `at`, linear between the two samples around each; a time before the
    first sample or after the last is a MeasureError (np.interp alone would return the
    end's value)."""
    t, at = np.asarray(t, float), np.asarray(at, float)
    out = at[(at < t[0]) | (at > t[-1])]
    if out.size:
        raise MeasureError(f"waveform asked at {float(out.flat[0]):g} s: its samples span "
                           f"{t[0]:g}..{t[-1]:g} s")
    return np.interp(at, t, np.asarray(v, float))


def crossings(t, v, level, direction: str):
    """Times where v crosses level going 'rise' or 'fall', by linear interpolation between
    the two samples around each crossing (never beyond the waveform's first and last)."""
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
