"""The device model on points its fit never saw: IDSAT and Ieff at every supply of the grid,
gated at limits.heldout_worst_rel on every held-out point the model is offered at; the points
between the fitted lengths are not offered (reported with their miss, never gated)."""
from __future__ import annotations

import numpy as np
import pytest

from zavsat.devices.playback import (Playback, unoffered_points, unseen_gates, unseen_points, worst_figures, worst_idsat)

from test_gates import _sweeps

EPS = 1e-6
pytestmark = pytest.mark.unit


def _pb(name, held, ieff=0.0, idsat=0.0, offered=True, t=27.0):
    return Playback(name, 0.74, 0.13, t, held, 0.0, ieff, 0.0, 0.0, idsat, offered)


def _points(cfg, lim):
    """Four unseen points and one in-sample point, every figure inside the limit, unequal."""
    return [_pb("w", "width 0.74 um", 0.2 * lim, 0.3 * lim), _pb("t", "temperature 85 C", 0.5 * lim, 0.1 * lim),
            _pb("wt", "width 0.74 um, temperature 85 C", 0.6 * lim, 0.7 * lim),
            _pb("x", "temperature 150 C (extrapolated)", 0.4 * lim, 0.2 * lim, t=150.0),
            _pb("in", "", 10 * lim, 10 * lim)]


@pytest.mark.parametrize("which", ["w", "t", "wt", "x"])
def test_one_unseen_point_just_past_the_limit_fails(cfg, which):
    """Each kind of held-out point in turn, each quantity in turn, just past and just inside
    the limit; the in-sample point far off is not in these gates (it has its own). The sign
    of the error is dropped before (worst_figures, worst_idsat), so both sides arrive as one
    figure: each side is tested on those functions (here and in tests/test_gates.py)."""
    lim = cfg.limits.heldout_worst_rel
    for e, ok in ((lim - EPS, True), (lim + EPS, False)):
        pts = _points(cfg, lim)
        k = [p.device for p in pts].index(which)
        p = pts[k]
        pts[k] = _pb(p.device, p.held_out, e, 10 * lim, t=p.temperature_c)     # IDSAT: not gated
        (g,) = unseen_gates(cfg, pts)
        assert bool(g) is ok and g.measured == pytest.approx(e), g.line()
        assert f"worst {which} " in g.detail and g.limit == lim and "Ieff" in g.name and "4 points" in g.name


@pytest.mark.parametrize("where", ["first", "last"])
def test_the_unseen_gates_take_the_greatest_wherever_it_lies(cfg, where):
    lim = cfg.limits.heldout_worst_rel
    pts = [_pb("a", "width 0.74 um", 1.3 * lim, 0.2 * lim), _pb("b", "temperature 85 C", 0.1 * lim, 0.1 * lim),
           _pb("c", "width 0.74 um, temperature 85 C", 0.4 * lim, 1.6 * lim)]
    if where == "last":
        pts = pts[::-1]
    (g,) = unseen_gates(cfg, pts)
    assert not g and g.measured == pytest.approx(1.3 * lim) and "worst a " in g.detail


@pytest.mark.parametrize("where", ["first", "last"])
def test_an_unseen_figure_not_finite_fails(cfg, where):
    pts = [_pb("a", "width 0.74 um", 0.01, 0.01), _pb("b", "temperature 85 C", float("nan"), 0.01)]
    if where == "last":
        pts = pts[::-1]
    (g,) = unseen_gates(cfg, pts)
    assert not g and np.isnan(g.measured)


def test_no_unseen_point_fails_both_gates(cfg):
    for pts in ([], [_pb("in", "", 0.0, 0.0)], [_pb("l", "length 0.26 um", 0.0, 0.0, offered=False)]):
        gs = unseen_gates(cfg, pts)
        assert len(gs) == 1 and not any(gs) and all(np.isnan(g.measured) for g in gs)


def test_a_point_the_model_is_not_offered_at_is_reported_not_gated(cfg):
    """The held-out length: its miss (here far past the limit) stays out of the gates and is
    listed among the points not offered."""
    lim = cfg.limits.heldout_worst_rel
    pts = _points(cfg, lim) + [_pb("l", "length 0.26 um", 3 * lim, 3 * lim, offered=False)]
    assert all(unseen_gates(cfg, pts))
    assert [p.device for p in unoffered_points(pts)] == ["l"]
    assert [p.device for p in unseen_points(pts)] == ["w", "t", "wt", "x"]


@pytest.mark.parametrize("supply", [0, -1])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("sign", [+1.0, -1.0])
def test_idsat_is_read_at_vgs_equal_to_the_supply(cfg, supply, side, sign):
    """The sample at |VGS| = |VDS| = the supply of each Id-Vg sweep, model above or below the
    transistor, at the first or the last supply, for an nMOS and a pMOS (negative currents); an
    error one step below the supply does not count."""
    sup = cfg.device_grid.supplies_v
    n = len(sup)
    k = supply % n
    idvg, _ = _sweeps(sup, idvg_err={(k, sup[k]): side * 0.03, (k, sup[k] - 0.01): 0.5}, sign=sign)
    assert worst_idsat(sup, idvg) == pytest.approx(0.03, rel=1e-9)
    idvg, _ = _sweeps(sup, sign=sign)
    assert worst_idsat(sup, idvg) == pytest.approx(0.0, abs=1e-12)


def test_idsat_refuses_a_sweep_short_of_the_supply_or_missing(cfg):
    sup = cfg.device_grid.supplies_v
    idvg, _ = _sweeps(sup)
    short = list(idvg)
    short[-1] = short[-1][:-3]
    with pytest.raises(ValueError, match="short of the supply"):
        worst_idsat(sup, short)
    with pytest.raises(ValueError, match="sweeps for"):
        worst_idsat(sup, idvg[:-1])
    empty = list(idvg)
    empty[0] = np.zeros((0, 3))
    with pytest.raises(ValueError, match="empty"):
        worst_idsat(sup, empty)


def test_the_figures_keep_their_order_in_the_record(cfg):
    """Playback's fields are read by name from devices.json: IDSAT and the offer flag come
    after the four older figures, with defaults for a record written before them."""
    sup = cfg.device_grid.supplies_v
    idvg, ieff = _sweeps(sup, ieff_err={0: 0.02})
    p = Playback("d", 0.74, 0.13, 27.0, "", *worst_figures(sup, 0.4, idvg, ieff))
    assert p.worst_ieff_rel == pytest.approx(0.02, rel=1e-6) and np.isnan(p.worst_idsat_rel) and p.offered
