"""The device decks as rendered (no simulator): each sweep's start, stop and step and the
order of the stimuli, on the embedded configuration and on stand-ins whose supplies are
not in ascending order, and the playback's refusal of an Id-Vg sweep short of its supply;
and the reference's reading of a cell's response to its input edges (sense, and which edge
makes the output rise) on synthetic waveforms."""
import dataclasses
import re

import numpy as np
import pytest

from zavsat.sim import measure
from zavsat.reference import flops, latches
from zavsat.devices import physics
from zavsat.devices.model import DeviceModel
from zavsat.devices.playback import playback_deck, playback_params, worst_idsat
from zavsat.devices.sweep import DeviceKey, session_deck

pytestmark = pytest.mark.unit

# ------------------------------------------------------------------ configurations

# the supply grids of the stand-ins: descending (first and last swapped), and shuffled with
# the highest in the middle, the lowest neither first nor last, and the Id-Vg sweep's
# IDSAT bias (1.2 V) among them
SUPPLY_ORDERS = {
    "embedded": None,
    "descending": (1.65, 1.5, 1.32, 1.2, 1.08, 1.0, 0.9, 0.8, 0.7),
    "shuffled": (1.08, 1.2, 0.9, 1.65, 0.7, 1.32, 1.0),
}


def _with_supplies(cfg, supplies_v):
    if supplies_v is None:
        return cfg
    return dataclasses.replace(cfg, device_grid=dataclasses.replace(cfg.device_grid, supplies_v=supplies_v))


# ------------------------------------------------------------------ reading a deck


def _num(text: str) -> float:
    return float(text)


def _control_lines(deck: str) -> list[str]:
    body = deck.split(".control", 1)[1].split(".endc", 1)[0]
    return [ln.strip() for ln in body.splitlines() if ln.strip()]


def _sweeps(deck: str, source: str) -> list[tuple[float, float, float]]:
    """(start, stop, step) of every `dc SOURCE start stop step` line, in deck order."""
    out = []
    for ln in _control_lines(deck):
        w = ln.split()
        if w[:2] == ["dc", source]:
            assert len(w) == 5, ln
            out.append(tuple(_num(x) for x in w[2:]))
    return out


def _idvg_blocks(deck: str) -> list[tuple[float, tuple[float, float, float], str]]:
    """(drain bias, gate sweep, file written) of each Id-Vg sweep: an `alter Vd` line, the
    `dc Vg` line right after it and the `wrdata` line after that."""
    lines = _control_lines(deck)
    out = []
    for k, ln in enumerate(lines):
        m = re.fullmatch(r"alter Vd dc=(\S+)", ln)
        if not m:
            continue
        dc, wr = lines[k + 1].split(), lines[k + 2].split()
        assert dc[:2] == ["dc", "Vg"] and len(dc) == 5, lines[k + 1]
        assert wr[0] == "wrdata", lines[k + 2]
        out.append((_num(m.group(1)), tuple(_num(x) for x in dc[2:]), wr[1]))
    return out


def _approx_all(got, want):
    assert len(got) == len(want), (got, want)
    for g, w in zip(got, want):
        assert g == pytest.approx(w, rel=1e-9, abs=1e-12), (got, want)


def _on_the_sweep(values, start, stop, step):
    """Every value lies on start + k step, 0 <= k <= (stop - start)/step, within 1 uV."""
    n = (stop - start) / step
    assert n >= 0 and abs(n - round(n)) < 1e-6, (start, stop, step)
    for v in values:
        k = (v - start) / step
        assert abs(k - round(k)) < 1e-6 and -1e-6 <= k <= n + 1e-6, (v, start, stop, step)


# ------------------------------------------------------------------ the device sweep (sweep.py)


def _expected_drain_biases(cfg) -> list[float]:
    """The threshold's bias, the spec's swing and IDSAT biases, then each supply in the
    configuration's order, a bias already listed once not repeated."""
    ds = cfg.device_sweep
    out = []
    for v in (cfg.vt_vds_v, ds.vds_ss_spec_v, ds.vds_sat_spec_v, *cfg.device_grid.supplies_v):
        if all(abs(v - u) > 1e-9 for u in out):
            out.append(v)
    return out


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("order", list(SUPPLY_ORDERS))
def test_device_sweep_deck_sweeps_the_supply_from_lowest_to_highest(cfg, order, polarity):
    c = _with_supplies(cfg, SUPPLY_ORDERS[order])
    ds, sup = c.device_sweep, c.device_grid.supplies_v
    s = 1.0 if polarity == "n" else -1.0
    key = DeviceKey(c.nmos if polarity == "n" else c.pmos, polarity, 0.74, 0.13, 85.0)
    deck = session_deck(c, key)
    lowest, highest = sorted(sup)[0], sorted(sup)[-1]
    if order != "embedded":
        assert (sup[0], sup[-1]) != (lowest, highest), "the stand-in's supplies are not ascending"
    (start, stop, step), = _sweeps(deck, "Vsup")
    _approx_all([start, stop, step], [s * lowest, s * highest, s * ds.vgs_step_v])
    _on_the_sweep([s * v for v in sup], start, stop, step)
    # the Id-Vg sweeps: one per drain bias, in the configuration's order, each from 0 to the
    # sweeps' top, each written to its own file
    blocks = _idvg_blocks(deck)
    want = _expected_drain_biases(c)
    if order == "shuffled":
        assert len(want) == 3 + len(sup) - 1, "the IDSAT bias appears once though it is also a supply"
    _approx_all([b[0] for b in blocks], [s * v for v in want])
    for _, gate, _ in blocks:
        _approx_all(gate, [0.0, s * ds.vgs_max_v, s * ds.vgs_step_v])
    assert [b[2] for b in blocks] == [f"idvg_{round(v * 1000):d}mV.dat" for v in want]
    lines = _control_lines(deck)
    k = next(i for i, ln in enumerate(lines) if ln.startswith("dc Vsup "))
    assert lines[k + 1] == "wrdata ieff.dat i(VmH) i(VmL)"
    assert f"XM1 d g 0 0 {key.device} w=0.74u l=0.13u" in deck and ".temp 85" in deck


@pytest.mark.parametrize("where", ["first", "middle", "last"])
def test_device_sweep_deck_refuses_a_supply_above_the_sweeps_top(cfg, where):
    """The supply sweep must stay within the Id-Vg sweeps' top: the highest supply at the top
    passes, 10 mV above it fails, wherever it stands in the grid."""
    top = cfg.device_sweep.vgs_max_v
    key = DeviceKey(cfg.nmos, "n", 1.0, 0.13, 27.0)
    rest = [0.9, 0.7, 1.2]
    pos = {"first": 0, "middle": 1, "last": 3}[where]
    for high, ok in ((top, True), (top + 0.01, False)):
        sup = tuple(rest[:pos] + [high] + rest[pos:])
        c = _with_supplies(cfg, sup)
        if ok:
            (start, stop, _), = _sweeps(session_deck(c, key), "Vsup")
            _approx_all([start, stop], [0.7, top])
        else:
            with pytest.raises(ValueError, match="above the sweeps' top"):
                session_deck(c, key)


# ------------------------------------------------------------------ the playback (playback.py)

FIT_W_UM = (0.15, 1.0, 10.0)
FIT_L_UM = (0.13, 1.0)


def _fit(w_um: float, l_um: float) -> physics.JointFit:
    """A drive fit whose parameters differ with the geometry (no simulator)."""
    a, b = 1.0 / w_um, 1.0 / l_um
    coef = {"vt_v": 0.35 + 0.01 * a + 0.02 * b, "dvt_dt_v_per_k": -8e-4, "mu_cm2": 250.0 - 5.0 * b,
            "mu_exp": 1.5, "vsat_cm_s": 8e6, "dvsat_dt_cm_s_per_k": -1e4, "theta_per_v": 0.2 + 0.03 * b,
            "dtheta_dt_per_v_k": 0.0, "eta": 0.04 + 0.01 * b, "deta_dt_per_k": 0.0}
    return physics.JointFit(physics.DriveTemperatureModel(coef, 1.3 + 0.01 * a, 0.0), {}, 0.0, 0.0)


def _model(polarity: str) -> DeviceModel:
    fits = {(w, l): _fit(w, l) for w in FIT_W_UM for l in FIT_L_UM}
    return DeviceModel(f"nokit_{polarity}mos", polarity, 1.0e-6, FIT_W_UM, FIT_L_UM, fits,
                       (-40.0, 27.0, 125.0), 10.0, 0.13)


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("order", list(SUPPLY_ORDERS))
def test_playback_deck_sweeps_the_supply_from_lowest_to_highest(cfg, order, polarity):
    c = _with_supplies(cfg, SUPPLY_ORDERS[order])
    ds, sup = c.device_sweep, c.device_grid.supplies_v
    s = 1.0 if polarity == "n" else -1.0
    m = _model(polarity)
    w_um, l_um, t_c = 0.74, 0.13, 85.0
    deck = playback_deck(c, m, w_um, l_um, t_c)
    (start, stop, step), = _sweeps(deck, "Vsup")
    _approx_all([start, stop, step], [s * min(sup), s * max(sup), s * ds.vgs_step_v])
    if order != "embedded":
        assert (start, stop) != (s * sup[0], s * sup[-1])
    _on_the_sweep([s * v for v in sup], start, stop, step)
    # one Id-Vg sweep per supply, in the configuration's order: |VDS| = the supply and |VGS|
    # from 0 up to it
    blocks = _idvg_blocks(deck)
    _approx_all([b[0] for b in blocks], [s * v for v in sup])
    for v, (_, gate, _) in zip(sup, blocks):
        _approx_all(gate, [0.0, s * v, s * ds.vgs_step_v])
    assert [b[2] for b in blocks] == [f"pb_idvg_{round(v * 1000):d}mV.dat" for v in sup]
    # the behavioural source carries the model's parameters at this geometry and temperature
    p = playback_params(m, w_um, l_um, t_c)
    assert p == m.params(t_c, w_um, l_um)
    params = dict(re.findall(r"(\w+)=(\S+)", "\n".join(ln for ln in deck.splitlines() if ln.startswith(".param"))))
    for k, want in (("vt", p.vt_v), ("mu", p.mu_cm2), ("vsat", p.vsat_cm_s), ("theta", p.theta_per_v),
                    ("eta", p.eta), ("dsign", s)):      # written to 8 digits
        assert _num(params[k]) == pytest.approx(want, rel=1e-7), k
    assert _num(params["a"]) == pytest.approx(2 * p.n * physics.thermal_voltage(t_c), rel=1e-7)
    assert _num(params["lcm"]) == pytest.approx(l_um * 1e-4, rel=1e-7)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_playback_idsat_refusal_names_where_the_short_sweep_ends(sign):
    """A sweep that stops 30 mV short of its supply is refused, naming its last |VGS|."""
    sup = (0.7, 1.0)
    vg = [np.arange(0.0, v + 5e-4, 0.01) for v in sup]
    vg[1] = vg[1][:-3]
    idvg = [np.column_stack([sign * g, sign * 1e-4 * g, sign * 1e-4 * g]) for g in vg]
    with pytest.raises(ValueError, match=r"\|VDS\| = 1 V ends at \|VGS\| = 0\.97 V, short of the supply"):
        worst_idsat(sup, idvg)


# ------------------------------------------------------------------ the reference's reading of edges

VDD_V = 1.2
LV_V = 0.5 * VDD_V
DT_S = 10e-12
N = 120
DELAY = 5                       # samples from an input edge to the output's response
EDGE = {"first": (0, 60), "middle": (10, 60), "last": (10, N - 1)}   # samples where each rising edge lands


def _record(t0_s: float, where: str, response: tuple):
    """A record of N samples from t0_s: an input with two rising edges (each lands at the
    sample EDGE[where] names; "first" crosses at the first sample, "last" in the last
    interval) and a falling edge between them, and an output that answers each edge
    DELAY samples later by response[k] ("rise", "fall" or None)."""
    t = t0_s + DT_S * np.arange(N)
    e1, e2 = EDGE[where]
    x = np.zeros(N)
    x[e1:30] = VDD_V
    x[e2:] = VDD_V
    if where == "first":
        # below the threshold by 1e-12 of it: the crossing lies 1e-23 s after the first
        # sample, which rounds onto it when the record does not start at zero
        x[0] = LV_V * (1 - 1e-12)
    first = response[0] or response[1]
    q = np.full(N, 0.0 if first in ("rise", None) else VDD_V)
    for e, r in zip((e1, e2), response):
        if r is not None:
            assert e + DELAY < N, "no room for a response after the edge"
            q[e + DELAY:] = VDD_V if r == "rise" else 0.0
    return t, x, q


def _sense(response) -> str:
    edges = {r for r in response if r}
    return {frozenset({"rise"}): "positive_unate", frozenset({"fall"}): "negative_unate",
            frozenset({"rise", "fall"}): "non_unate"}.get(frozenset(edges), "none")


RESPONSES = [("rise", "fall"), ("fall", "rise"), ("rise", None), ("fall", None), (None, "rise"),
             (None, "fall"), (None, None)]
# the last edge of the record leaves no room for the output to answer it
CASES = [(where, r) for where in EDGE for r in RESPONSES if where != "last" or r[1] is None]
STARTS_S = [0.0, 2.5e-6]


def test_the_first_edge_of_a_late_record_crosses_at_its_first_sample():
    """The premise of the "first" cases: the crossing time is the first sample's (the index
    before it is then 0, which a record starting at zero never gives)."""
    t, x, _ = _record(2.5e-6, "first", ("rise", None))
    assert measure.nth_crossing(t, x, LV_V, "rise", 1) == t[0]
    assert int(np.searchsorted(t, t[0])) == 0
    assert measure.nth_crossing(t, VDD_V - x, LV_V, "fall", 1) == t[0]
    t, x, _ = _record(0.0, "first", ("rise", None))
    assert measure.nth_crossing(t, x, LV_V, "rise", 1) > t[0]


@pytest.mark.parametrize("t0_s", STARTS_S)
@pytest.mark.parametrize("where, response", CASES)
def test_edge_sense_of_a_flop_output(t0_s, where, response):
    t, ck, q = _record(t0_s, where, response)
    assert flops._edge_sense(t, ck, q, LV_V) == _sense(response)


@pytest.mark.parametrize("t0_s", STARTS_S)
@pytest.mark.parametrize("where, response", CASES)
def test_which_clock_edge_makes_the_output_rise(t0_s, where, response):
    t, ck, q = _record(t0_s, where, response)
    t1 = measure.nth_crossing(t, ck, LV_V, "rise", 1)
    t2 = measure.nth_crossing(t, ck, LV_V, "rise", 2)
    # the output stands high just before the second edge when the first made it rise, or
    # when it started high and the first edge left it there
    high_before_second = response[0] == "rise" or (response[0] is None and response[1] == "fall")
    assert flops.rises_on_first_edge(t, q, t1, t2, LV_V) is high_before_second


def test_which_clock_edge_reads_the_first_sample_when_none_lies_before():
    """The function's own contract, beyond what two crossings of one record can give: a
    reading time at or before the first sample reads the first sample, never the last."""
    t, _, q = _record(2.5e-6, "middle", ("rise", None))
    assert q[0] < LV_V < q[-1]
    for t2 in (t[0], t[0] - DT_S):
        assert flops.rises_on_first_edge(t, q, t2 - 2 * DT_S, t2, LV_V) is False
    t, _, q = _record(2.5e-6, "middle", ("fall", None))
    assert flops.rises_on_first_edge(t, q, t[0] - 2 * DT_S, t[0], LV_V) is True


@pytest.mark.parametrize("opening", ["rise", "fall"])
@pytest.mark.parametrize("t0_s", STARTS_S)
@pytest.mark.parametrize("where, response", CASES)
def test_opening_sense_of_a_latch_output(t0_s, where, response, opening):
    """The enable opens on its rising edges (transparent high) or, inverted, on its falling
    ones (transparent low); the output answers each opening."""
    t, x, q = _record(t0_s, where, response)
    en = x if opening == "rise" else VDD_V - x
    assert latches._opening_sense(t, en, q, LV_V, opening) == _sense(response)


def test_the_cases_hold_each_kind_of_response_at_each_place():
    """Each sense is met at the first edge of a late record, where only the clamp to the
    first sample reads the level before it."""
    senses = {(where, _sense(r)) for where, r in CASES}
    for kind in ("positive_unate", "negative_unate", "non_unate", "none"):
        assert ("first", kind) in senses and ("middle", kind) in senses
