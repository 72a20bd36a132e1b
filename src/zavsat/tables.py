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
