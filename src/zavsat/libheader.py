"""The shipped Liberty file is read for its header only (thresholds, derate, units) and,
in the shipped-corner comparison, for its reference tables (signoff/shipped.py)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

HEADER_ATTRS = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Header:
    attrs: dict[str, str]   # attribute -> its text as written (e.g. '"1ns"', '50', '(1,pf)')

    def num(self, name: str) -> float:
        return float(self.attrs[name].strip('"'))

    @property
    def delay_frac(self) -> float:
        r, f = self.num("input_threshold_pct_rise"), self.num("output_threshold_pct_rise")
        if not r == f == self.num("input_threshold_pct_fall") == self.num("output_threshold_pct_fall"):
            raise LibertyError("Zavsat's decks assume one delay threshold for every edge")
        return r / 100.0

    @property
    def slew_fracs(self) -> tuple[float, float]:
        lo, hi = self.num("slew_lower_threshold_pct_rise"), self.num("slew_upper_threshold_pct_rise")
        if (lo, hi) != (self.num("slew_lower_threshold_pct_fall"), self.num("slew_upper_threshold_pct_fall")):
            raise LibertyError("Zavsat's decks assume the same slew thresholds for rise and fall")
        return lo / 100.0, hi / 100.0

    @property
    def slew_derate(self) -> float:
        return self.num("slew_derate_from_library")

    @property
    def time_unit_s(self) -> float:
        return _unit(self.attrs["time_unit"], "s")

    @property
    def cap_unit_f(self) -> float:
        m = re.match(r"\(\s*([0-9.eE+-]+)\s*,\s*(\w+)\s*\)", self.attrs["capacitive_load_unit"])
        if not m:
            raise LibertyError(f"cannot read capacitive_load_unit {self.attrs['capacitive_load_unit']}")
        return float(m.group(1)) * _PREFIX[m.group(2).lower()[:-1]]


_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _unit(text: str, base: str) -> float:
    m = re.match(r'"?\s*([0-9.]+)\s*([munpf]?)' + base + r'"?', text.strip())
    if not m:
        raise LibertyError(f"cannot read unit {text!r}")
    return float(m.group(1)) * _PREFIX[m.group(2)]


def read_header(path: Path) -> Header:
    """Library-level simple and complex attributes before the first group."""
    text = Path(path).read_text()
    start = text.find("library")
    if start < 0:
        raise LibertyError(f"{path}: no library group")
    attrs = {}
    body = text[text.index("{", start) + 1:]
    for line in body.splitlines():
        s = line.strip()
        if re.match(r"^\w+\s*\([^)]*\)\s*\{", s):   # first group: the header has ended
            break
        m = re.match(r"^(\w+)\s*:\s*(.+?)\s*;\s*$", s) or re.match(r"^(\w+)\s*(\([^)]*\))\s*;\s*$", s)
        if m:
            attrs[m.group(1)] = m.group(2)
    missing = [a for a in HEADER_ATTRS if a not in attrs]
    if missing:
        raise LibertyError(f"{path}: header lacks {missing}")
    return Header(attrs)
