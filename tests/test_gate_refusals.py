"""A gate's refusal of values it cannot judge (gates.py) names where they are: how many of
them are not finite and the first such item, whichever item that is, in the values and in
the references alike."""
import numpy as np
import pytest

from zavsat import gates

pytestmark = pytest.mark.unit

N = 5


def _call(gate, pred, ref):
    return {"worst_error": lambda: gates.worst_error(pred, ref, 0.05, 0.001, "the gate"),
            "worst_rel": lambda: gates.worst_rel(pred, ref, 0.05, "the gate"),
            "median_rel": lambda: gates.median_rel(pred, ref, 0.05, "the gate"),
            "upper_ratio": lambda: gates.upper_ratio(pred, ref, 1.5, "the gate")}[gate]


@pytest.mark.parametrize("bad_items", [(0,), (2,), (N - 1,), (1, 3), (0, N - 1), tuple(range(N))])
@pytest.mark.parametrize("side", ["value", "reference"])
@pytest.mark.parametrize("gate", ["worst_error", "worst_rel", "median_rel", "upper_ratio"])
def test_a_refusal_names_the_first_item_not_finite(gate, side, bad_items):
    pred, ref = np.full(N, 1.0), np.full(N, 1.0)
    garbled = pred if side == "value" else ref
    for k, item in enumerate(bad_items):
        garbled[item] = (np.nan, np.inf, -np.inf)[k % 3]
    label = side if gate != "upper_ratio" or side == "value" else "bound"
    with pytest.raises(ValueError, match=f"^the gate: {len(bad_items)} of {N} {label}s not finite, "
                                         f"the first at item {min(bad_items)}$"):
        _call(gate, pred, ref)()


@pytest.mark.parametrize("gate", ["worst_error", "worst_rel", "median_rel", "upper_ratio"])
def test_finite_values_are_judged_not_refused(gate):
    assert _call(gate, np.full(N, 1.0), np.full(N, 1.0))()
