"""The devices' report (devices/report.py) on made-up figures (no simulator): the worst
playback of the points the model is not offered at, over more than one such point wherever
the worst lies; and the plots' reach, the extrapolated band from the fit range's top to past
the highest temperature and the model's Ieff drawn over the grid's whole supply range, on
grids not in ascending order."""
import dataclasses
from types import SimpleNamespace

import matplotlib
import numpy as np
import pytest

from zavsat.devices import DeviceSet
from zavsat.devices import report as device_report
from zavsat.devices.playback import Playback

pytestmark = pytest.mark.unit


def _pb(device, l_um, t, held, worst_id, worst_ieff, worst_idsat, offered):
    return Playback(device, 10.0, l_um, t, held, worst_id, worst_ieff, 0.001, 0.002, worst_idsat, offered)


# two points between the fitted lengths: the worst IDSAT at one, the worst Ieff at the other
NOT_OFFERED = [_pb("nokit_nmos", 0.26, 27.0, "L", 0.30, 0.10, 0.25, False),
               _pb("nokit_nmos", 0.5, 85.0, "L and T", 0.05, 0.30, 0.08, False)]


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_the_not_offered_line_gives_the_worst_of_every_such_point(cfg, order):
    pts = NOT_OFFERED if order == "as listed" else NOT_OFFERED[::-1]
    unseen = _pb("nokit_nmos", 0.13, 85.0, "T", 0.02, 0.01, 0.03, True)
    lines = device_report.tables(cfg, DeviceSet([], [], {}, {}, [], [pts[0], unseen, pts[1]]))
    assert "- nokit_nmos, not offered (between the fitted lengths): worst IDSAT 25.0 %, worst Ieff 30.0 %" \
        in lines, lines


# ------------------------------------------------------------------ the plots

SUPPLIES_V = (1.08, 1.65, 0.7, 1.2, 0.9)
TEMPERATURES_C = (27.0, 150.0, -40.0, 85.0)


class _Model:
    """The model's stand-in: records the supplies its Ieff is drawn over."""

    def __init__(self, pol):
        self.device, self.reference_w_um, self.reference_l_um = f"nokit_{pol}mos", 10.0, 0.13
        self.drawn_over = []

    def ieff(self, vdd_v, temperature_c):
        self.drawn_over.append(np.array(vdd_v, float))
        return 1e-4 * np.asarray(vdd_v, float)


def _point(pol, t):
    return SimpleNamespace(polarity=pol, w_um=10.0, l_um=0.13, temperature_c=t, vt_v=0.4, ss_v_per_dec=0.08,
                           fit_mu_cm2=300.0, fit_vsat_cm_s=8e6, ieff_at=lambda v: 1e-4 * v)


@pytest.fixture
def plotted(cfg, tmp_path, monkeypatch):
    """(config, models, the figures plots() drew) on grids out of order."""
    import matplotlib.pyplot as plt
    c = dataclasses.replace(cfg, device_grid=dataclasses.replace(cfg.device_grid, supplies_v=SUPPLIES_V,
                                                                 temperatures_c=TEMPERATURES_C))
    models = {pol: _Model(pol) for pol in ("n", "p")}
    points = [_point(pol, t) for pol in ("n", "p") for t in TEMPERATURES_C]
    figures, close = [], plt.close

    def keep(fig=None):
        figures.append(fig)
        close(fig)
    monkeypatch.setattr(plt, "close", keep)
    paths = device_report.plots(c, DeviceSet(points, [], models, models, [], []), tmp_path)
    assert [p.name for p in paths] == ["devices_nmos_vs_t.png", "devices_pmos_vs_t.png", "devices_ieff_vs_vdd.png"]
    assert all(p.is_file() for p in paths)
    return c, models, figures


def test_the_extrapolated_band_runs_from_the_fit_range_to_past_the_highest_temperature(plotted):
    c, _, figures = plotted
    top_c = c.model_temperature_range_c[1]
    for fig in figures[:2]:
        for ax in fig.axes:
            bands = [p for p in ax.patches if isinstance(p, matplotlib.patches.Rectangle)]
            assert len(bands) == 1, ax.get_title()
            b = bands[0]
            assert sorted([b.get_x(), b.get_x() + b.get_width()]) == pytest.approx([top_c, 150.0 + 5])


def test_the_models_ieff_is_drawn_over_the_whole_supply_range(plotted):
    _, models, figures = plotted
    for m in models.values():
        assert len(m.drawn_over) == len(TEMPERATURES_C)
        for vv in m.drawn_over:
            assert vv[0] == pytest.approx(0.7) and vv[-1] == pytest.approx(1.65) and np.all(np.diff(vv) > 0)
    for ax in figures[2].axes:
        model_lines = [ln for ln in ax.get_lines() if ln.get_linestyle() == "-"]
        assert len(model_lines) == len(TEMPERATURES_C)
        for ln in model_lines:
            x = ln.get_xdata()
            assert (min(x), max(x)) == pytest.approx((0.7, 1.65))
