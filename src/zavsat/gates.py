"""The acceptance gates as plain functions. Each returns a Gate carrying what was
measured and the limit, so reports can print both; tests/test_gates.py puts every
gate just past its limit, on each side, and checks that it fails."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Gate:
    name: str
    measured: float
    limit: float
    ok: bool
    detail: str = ""

    def __bool__(self) -> bool:
        return self.ok

    def line(self) -> str:
        verdict = "PASS" if self.ok else "FAIL"
        return f"{verdict} {self.name}: measured {self.measured:.6g}, limit {self.limit:.6g} {self.detail}".rstrip()


def within_abs(value: float, target: float, tol: float) -> bool:
    return abs(float(value) - float(target)) <= tol


def within_rel(value: float, target: float, rel: float) -> bool:
    return abs(float(value) - float(target)) <= rel * abs(float(target))


def worst_error(pred, ref, rel: float, abs_ns: float, name: str = "heldout") -> Gate:
    """Worst error of pred against ref: each point may be off by max(rel*|ref|, abs).

    The measured figure is the worst ratio of the error to the point's allowance."""
    pred, ref = np.asarray(pred, float).ravel(), np.asarray(ref, float).ravel()
    if pred.size == 0 or pred.size != ref.size:
        raise ValueError(f"{name}: need matching, non-empty predictions and references")
    allow = np.maximum(rel * np.abs(ref), abs_ns)
    err = np.abs(pred - ref)
    ratio = err / allow
    k = int(np.argmax(ratio))
    worst_rel = float(np.max(np.abs(pred - ref) / np.abs(ref)))
    return Gate(name, float(ratio[k]), 1.0, bool(ratio[k] <= 1.0),
                f"(error/allowance; worst relative error {worst_rel:.4f}, worst absolute "
                f"{float(np.max(err)):.4g} ns; allowance max({rel}, {abs_ns} ns))")


def worst_rel(pred, ref, rel: float, name: str) -> Gate:
    pred, ref = np.asarray(pred, float).ravel(), np.asarray(ref, float).ravel()
    if pred.size == 0 or pred.size != ref.size:
        raise ValueError(f"{name}: need matching, non-empty predictions and references")
    r = np.abs(pred - ref) / np.abs(ref)
    return Gate(name, float(np.max(r)), rel, bool(np.max(r) <= rel))


def median_rel(pred, ref, rel: float, name: str) -> Gate:
    pred, ref = np.asarray(pred, float).ravel(), np.asarray(ref, float).ravel()
    r = np.abs(pred - ref) / np.abs(ref)
    m = float(np.median(r))
    return Gate(name, m, rel, bool(m <= rel))


def upper_ratio(value, bound, ratio: float, name: str) -> Gate:
    """No point of value above ratio * bound."""
    value, bound = np.asarray(value, float).ravel(), np.asarray(bound, float).ravel()
    q = float(np.max(value / bound))
    return Gate(name, q, ratio, bool(q <= ratio))


def inside_range(value: float, lo: float | None, hi: float | None, name: str) -> Gate:
    """value inside lo..hi (either side may be open). The measured figure is the value;
    the limit printed is the side it is nearest to."""
    v = float(value)
    ok = bool(np.isfinite(v)) and (lo is None or v >= lo) and (hi is None or v <= hi)
    near = lo if hi is None or (lo is not None and abs(v - lo) <= abs(v - hi)) else hi
    return Gate(name, v, float("nan") if near is None else float(near), ok)
