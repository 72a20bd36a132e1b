import numpy as np
import pytest

from zavsat.sim import measure

pytestmark = pytest.mark.unit


def test_crossings_linear():
    t = np.linspace(0, 10, 11)
    v = np.clip(t - 2, 0, 5)          # rises from t=2 to t=7
    assert measure.nth_crossing(t, v, 2.5, "rise") == pytest.approx(4.5)
    assert measure.transition(t, v, 1.0, 4.0, "rise") == pytest.approx(3.0)


def test_delay_edges_and_missing_crossing():
    t = np.linspace(0, 10, 1001)
    vin = (t > 1).astype(float)
    vout = 1 - (t > 3).astype(float)
    assert measure.delay(t, vin, vout, 0.5, 0.5, "rise", "fall") == pytest.approx(2.0, abs=0.02)
    with pytest.raises(measure.MeasureError):
        measure.delay(t, vin, vout, 0.5, 0.5, "rise", "rise")
