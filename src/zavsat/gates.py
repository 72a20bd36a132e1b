"""The acceptance gates as plain functions. Each returns a Gate carrying what was
measured and the limit, so reports can print both; tests/test_gates.py puts every
gate just past its limit, on each side, and checks that it fails.

A gate over several values refuses (ValueError naming the gate) input it cannot judge:
none at all, values and references of different sizes, a value or reference that is not
finite, a zero reference where the error is relative to it, a limit that is not a
finite non-negative number. It never passes what it did not compare."""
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


def _limit(x: float, what: str, name: str) -> float:
    """A gate's limit as a float; refused unless finite and non-negative."""
    try:
        x = float(x)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: {what} {x!r} is not a number") from exc
    if not (np.isfinite(x) and x >= 0):
        raise ValueError(f"{name}: {what} {x!r} is not a finite non-negative number")
    return x


def _pairs(pred, ref, name: str, what: str = "reference") -> tuple[np.ndarray, np.ndarray]:
    """pred and ref as flat float arrays of one size, each value finite; refused
    (ValueError naming the gate) when empty, of different sizes or not finite."""
    try:
        pred, ref = np.asarray(pred, float).ravel(), np.asarray(ref, float).ravel()
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name}: values or {what}s are not arrays of numbers ({exc})") from exc
    if pred.size == 0 or ref.size == 0:
        raise ValueError(f"{name}: nothing to compare ({pred.size} values, {ref.size} {what}s)")
    if pred.size != ref.size:
        raise ValueError(f"{name}: {pred.size} values against {ref.size} {what}s")
    for label, x in (("value", pred), (what, ref)):
        bad = ~np.isfinite(x)
        if bad.any():
            raise ValueError(f"{name}: {int(bad.sum())} of {x.size} {label}s not finite, the first at "
                             f"item {int(np.argmax(bad))}")
    return pred, ref


def _nonzero(ref: np.ndarray, name: str, what: str = "reference") -> None:
    """Refuse a zero reference: an error relative to it has no value."""
    if (ref == 0).any():
        raise ValueError(f"{name}: {what} at item {int(np.argmax(ref == 0))} is zero; no relative error to it")


def worst_error(pred, ref, rel: float, abs_ns: float, name: str = "heldout") -> Gate:
    """Worst error of pred against ref: each point may be off by max(rel*|ref|, abs).

    The measured figure is the worst ratio of the error to the point's allowance."""
    rel, abs_ns = _limit(rel, "relative bound", name), _limit(abs_ns, "absolute bound (ns)", name)
    pred, ref = _pairs(pred, ref, name)
    allow = np.maximum(rel * np.abs(ref), abs_ns)
    if (allow == 0).any():
        raise ValueError(f"{name}: a zero allowance at item {int(np.argmax(allow == 0))} (zero reference, "
                         "no absolute bound)")
    err = np.abs(pred - ref)
    ratio = err / allow
    k = int(np.argmax(ratio))
    with np.errstate(divide="ignore", invalid="ignore"):      # a zero reference: no relative figure
        worst_rel = float(np.max(np.abs(pred - ref) / np.abs(ref)))
    return Gate(name, float(ratio[k]), 1.0, bool(ratio[k] <= 1.0),
                f"(error/allowance; worst relative error {worst_rel:.4f}, worst absolute "
                f"{float(np.max(err)):.4g} ns; allowance max({rel}, {abs_ns} ns))")


def worst_rel(pred, ref, rel: float, name: str) -> Gate:
    """Worst |pred - ref|/|ref| at most rel."""
    rel = _limit(rel, "relative bound", name)
    pred, ref = _pairs(pred, ref, name)
    _nonzero(ref, name)
    r = np.abs(pred - ref) / np.abs(ref)
    return Gate(name, float(np.max(r)), rel, bool(np.max(r) <= rel))


def median_rel(pred, ref, rel: float, name: str) -> Gate:
    """Median |pred - ref|/|ref| at most rel: one point far off alone does not fail it."""
    rel = _limit(rel, "relative bound", name)
    pred, ref = _pairs(pred, ref, name)
    _nonzero(ref, name)
    r = np.abs(pred - ref) / np.abs(ref)
    m = float(np.median(r))
    return Gate(name, m, rel, bool(m <= rel))


def upper_ratio(value, bound, ratio: float, name: str) -> Gate:
    """No point of value above ratio * bound (bounds positive). One-sided: a value far
    below its bound passes."""
    ratio = _limit(ratio, "ratio", name)
    value, bound = _pairs(value, bound, name, "bound")
    if (bound <= 0).any():
        raise ValueError(f"{name}: bound at item {int(np.argmax(bound <= 0))} is not positive")
    q = float(np.max(value / bound))
    return Gate(name, q, ratio, bool(q <= ratio))


def inside_range(value: float, lo: float | None, hi: float | None, name: str) -> Gate:
    """value inside lo..hi (either side may be open). The measured figure is the value;
    the limit printed is the side it is nearest to. A value that is not finite (not
    measured) fails; a bound that is not a number, or lo above hi, is refused (ValueError)."""
    for what, b in (("lower bound", lo), ("upper bound", hi)):
        if b is not None and np.isnan(float(b)):
            raise ValueError(f"{name}: {what} is not a number")
    if lo is not None and hi is not None and lo > hi:
        raise ValueError(f"{name}: lower bound {lo:g} above upper bound {hi:g}")
    v = float(value)
    ok = bool(np.isfinite(v)) and (lo is None or v >= lo) and (hi is None or v <= hi)
    near = lo if hi is None or (lo is not None and abs(v - lo) <= abs(v - hi)) else hi
    return Gate(name, v, float("nan") if near is None else float(near), ok)
