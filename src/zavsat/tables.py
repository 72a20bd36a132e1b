"""The data every stage passes on: an operating point and one arc's tables."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Point:
    vdd_v: float
    temperature_c: float


@dataclass
class ArcTable:
    """One timing arc on the slew x load grid; values in ns, at one (VDD, T)."""
    cell: str
    related_pin: str
    pin: str
    timing_type: str          # "rising_edge" or "combinational"
    timing_sense: str
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    cell_rise: np.ndarray
    cell_fall: np.ndarray
    rise_transition: np.ndarray
    fall_transition: np.ndarray
    when: str = ""            # the Liberty condition of the group (a scan flop's two data paths)
    sdf_cond: str = ""

    KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

    def table(self, kind: str) -> np.ndarray:
        return getattr(self, kind)

    @property
    def label(self) -> str:
        """The arc's name in reports and UNMET.md: "cell related->pin [when cond]"."""
        return f"{self.cell} {self.related_pin}->{self.pin}" + (f" when {self.when}" if self.when else "")


def slew_share(slews_ns, values) -> np.ndarray:
    """The share of each load's value at the last input slew that the input slew carries:
    (v(s_last) - v0) / v(s_last), v0 the value at zero slew on the straight line through the
    first two slews (a table is piecewise linear in its indices). values: (slews, loads).
    A table with fewer than two slews, slews not rising, or a value that is not finite and
    positive is refused (ValueError)."""
    s = np.asarray(slews_ns, float)
    v = np.asarray(values, float)
    if s.ndim != 1 or len(s) < 2 or v.ndim != 2 or v.shape[0] != len(s):
        raise ValueError(f"slew_share: a {v.shape} table on {s.size} slews (two at least)")
    if np.any(np.diff(s) <= 0) or s[0] < 0:
        raise ValueError(f"slew_share: the slews {s.tolist()} are not rising from zero or above")
    if not np.all(np.isfinite(v)) or np.any(v <= 0):
        raise ValueError(f"slew_share: values must be finite and positive, got {v.tolist()}")
    v0 = v[0] - s[0] * (v[1] - v[0]) / (s[1] - s[0])
    return (v[-1] - v0) / v[-1]
