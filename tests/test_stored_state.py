"""Stored-state edges: the decks as rendered (the settle's stimulus is the full deck's, in
its order; every stimulus time and gap off the step grid; the state read before each
measured edge, after the stimulus that precedes it, and imposed on every node of the cell
once), the period that must hold the ramps, the mapping of a session's numbered measures to
table entries, and the gate of the stored-state tables against the full stimulus (each
limit just past on each side, refused input, one entry off among many); and, with ngspice,
that gate on the fixed sample: one arc of each kind of direct deck at the held-out grid's
slowest and fastest corners, the configured slews and loads and the largest slew of the
shipped 7x7 tables."""
import dataclasses
import re

import numpy as np
import pytest

from zavsat.characterise import arcs
from zavsat import bench
from zavsat.sim import stored_state as ss
from zavsat.cells import cell_info
from zavsat.config import ConfigError
from zavsat.libheader import read_header
from zavsat.liberty.reader import read_liberty, table_values
from zavsat.sim.runner import RunResult
from zavsat.signoff.shipped import shipped_group
from zavsat.tables import ArcTable, Point

FLOP = "sg13g2_dfrbp_1"
EPS = 1e-6


@pytest.fixture(scope="module")
def header(kit, cfg):
    return read_header(kit.liberty(cfg.shipped_liberty))


def largest_shipped_slew_ns(kit, cfg) -> float:
    """The largest input slew of the shipped 7x7 tables (the lead flop's CLK->Q)."""
    lib = read_liberty(kit.liberty(cfg.shipped_liberty))
    return float(max(table_values(shipped_group(lib, FLOP, "Q", "CLK").one("cell_rise"))[0]))


def long_period_ns(cfg, header, slew_ns: float) -> float:
    """The smallest multiple of the configured period that holds the ramp of slew_ns
    (arcs.check_period)."""
    need = arcs.PERIOD_RAMPS * arcs.ramp_ns(header, slew_ns) + 2 * ss.LEAD_NS
    return (int(need // cfg.period_ns) + 1) * cfg.period_ns


# ------------------------------------------------------------------ decks as rendered

def _decks(cfg, kit, header, kind: str, slew_ns: float, p=Point(0.9, -40.0)):
    """(stored-state deck, [full deck per load]) of one arc of the sample."""
    loads = list(cfg.load_pf)
    if kind == "flop":
        info = cell_info(FLOP)
        return (arcs.flop_state_deck(cfg, kit, header, info, "Q", p, slew_ns, loads),
                [arcs.flop_deck(cfg, kit, header, info, "Q", p, slew_ns, c) for c in loads])
    if kind == "flop_qn":
        info = cell_info(FLOP)
        return (arcs.flop_state_deck(cfg, kit, header, info, "Q_N", p, slew_ns, loads),
                [arcs.flop_deck(cfg, kit, header, info, "Q_N", p, slew_ns, c) for c in loads])
    if kind in ("latch", "latch_low"):
        info = cell_info("sg13g2_dlhq_1" if kind == "latch" else "sg13g2_dllrq_1")
        return (arcs.latch_state_deck(cfg, kit, header, info, "Q", p, slew_ns, loads),
                [arcs.latch_deck(cfg, kit, header, info, "Q", p, slew_ns, c) for c in loads])
    info = cell_info({"clock_gate": "sg13g2_slgcp_1", "combinational": "sg13g2_nand2_1"}[kind])
    spec = arcs.level_arcs(info)[0] if kind == "clock_gate" else None
    pin, side, sense = (spec.related, dict(spec.side), spec.sense) if spec else ("A", None, None)
    out = spec.out if spec else "Y"
    return (arcs.comb_state_deck(cfg, kit, header, info, pin, out, p, slew_ns, loads, side, sense),
            [arcs.comb_deck(cfg, kit, header, info, pin, out, p, slew_ns, c, side, sense) for c in loads])


KINDS = ("flop", "flop_qn", "latch", "latch_low", "clock_gate", "combinational")


def _block(deck: str, start: str, end: str) -> list[str]:
    body = deck.split(start, 1)[1].split(end, 1)[0]
    return [ln for ln in body.splitlines() if ln.strip() and not ln.startswith("*")]


def _sources(lines: list[str]) -> list[str]:
    return [ln for ln in lines if re.match(r"V(CK|D|R|EN|IN) ", ln)]


def _times_ns(line: str) -> list[float]:
    """Every time (a number followed by n) of a source line."""
    return [float(x) for x in re.findall(r"([0-9.]+)n\b", line)]


def _corners(line: str) -> list[float]:
    """The times (ns) where a PULSE or PWL source line changes its slope, over two pulses."""
    if "PULSE(" in line:
        w = [float(x.rstrip("n")) for x in line.split("PULSE(")[1].rstrip(")").split()[2:]]
        delay, tr, tf, pw, per = w
        return [delay + k * per + x for k in (0, 1) for x in (0, tr, tr + pw, tr + pw + tf)]
    return _times_ns(line)


def _off_grid(t_ns: float, step_ps: float) -> bool:
    k = t_ns * 1e3 / step_ps
    return abs(k - round(k)) > 0.05


def _control(deck: str) -> list[str]:
    return [ln.strip() for ln in _block(deck, ".control", ".endc")]


@pytest.mark.unit
@pytest.mark.parametrize("kind", KINDS)
def test_the_settle_is_the_full_stimulus_in_its_order(cfg, kit, header, kind):
    for slew in cfg.input_slew_ns:
        state, full = _decks(cfg, kit, header, kind, slew)
        settle = _sources(_block(state, ".if (edge == 0)", ".else"))
        assert settle == _sources(full[0].split(".control")[0].splitlines()), kind
        assert settle, kind


@pytest.mark.unit
@pytest.mark.parametrize("kind", KINDS)
def test_every_stimulus_time_and_gap_is_off_the_step_grid(cfg, kit, header, kind):
    step = cfg.max_step_ps
    for slew in cfg.input_slew_ns:
        state, _ = _decks(cfg, kit, header, kind, slew)
        edge = _sources(_block(state, ".else", ".endif"))
        corners = sorted({t for ln in edge for t in _times_ns(ln)})
        assert len(corners) == 2, edge
        gaps = np.diff(corners)
        assert all(_off_grid(t, step) for t in corners), corners
        assert all(_off_grid(g, step) for g in gaps), gaps
        # the settle's corners (its gaps are the full deck's: a pulse's width may be round)
        settle = sorted({t for ln in _sources(_block(state, ".if (edge == 0)", ".else")) for t in _corners(ln)})
        assert len(settle) > 4 and all(_off_grid(t, step) for t in settle if t > 0), settle
        stops = [float(ln.split()[2].rstrip("n")) for ln in _control(state) if ln.startswith("tran ")]
        assert len(stops) == 3 and all(_off_grid(t, step) for t in stops), stops


@pytest.mark.unit
@pytest.mark.parametrize("kind", KINDS)
def test_the_edge_ramp_is_the_settle_ramp(cfg, kit, header, kind):
    for slew in cfg.input_slew_ns:
        state, _ = _decks(cfg, kit, header, kind, slew)
        edge = _sources(_block(state, ".else", ".endif"))
        t0, t1 = sorted({t for ln in edge for t in _times_ns(ln)})
        assert t1 - t0 == pytest.approx(arcs.ramp_ns(header, slew) + arcs.RAMP_OFFSET_NS, abs=1e-9)
        assert t0 == pytest.approx(ss.LEAD_NS + arcs.GRID_OFFSET_NS, abs=1e-9)


def _reads(state: str) -> list[float]:
    return [float(m) for m in re.findall(r"FIND v\(\$n\) AT=([0-9.]+)n", state)]


@pytest.mark.unit
@pytest.mark.parametrize("kind", KINDS)
def test_the_state_is_read_before_each_measured_edge_after_what_precedes_it(cfg, kit, header, kind):
    """Each read is the lead plus the offset before a ramp of the settle's driving source
    (its clock, enable or input), after the data's last change before that ramp, and before
    the settle's end; the edge runs measure from the same source's edge."""
    for slew in cfg.input_slew_ns:
        state, _ = _decks(cfg, kit, header, kind, slew)
        reads = sorted(_reads(state))
        assert len(reads) == 2 and reads[0] < reads[1], reads
        settle = _sources(_block(state, ".if (edge == 0)", ".else"))
        drive = settle[0]
        lead = ss.LEAD_NS + arcs.GRID_OFFSET_NS
        r = arcs.ramp_ns(header, slew) + arcs.RAMP_OFFSET_NS
        if drive.startswith("VCK") or drive.startswith("VIN"):
            w = drive.split("PULSE(")[1].rstrip(")").split()
            delay, width = float(w[2].rstrip("n")), float(w[5].rstrip("n"))
            per = float(w[6].rstrip("n"))
            starts = [delay, delay + per] if drive.startswith("VCK") else [delay, delay + r + width]
        else:                                   # the latch's enable: its openings, its 2nd and 4th ramps
            pwl = _times_ns(drive)
            starts = [pwl[3], pwl[7]]
        assert reads == pytest.approx([s - lead for s in starts], abs=2e-6), (reads, starts)
        stop = float(next(ln for ln in _control(state) if ln.startswith("tran ")).split()[2].rstrip("n"))
        assert reads[1] < stop
        data = [ln for ln in settle if ln.startswith("VD ")]
        for ln in data:                          # every data corner lies before its read or after its edge
            for t in _times_ns(ln):
                assert not any(rd < t < s + r for rd, s in zip(reads, starts)), (t, reads)


@pytest.mark.unit
@pytest.mark.parametrize("kind", KINDS)
def test_every_state_node_is_imposed_once_in_the_order_it_is_read(cfg, kit, header, kind):
    state, _ = _decks(cfg, kit, header, kind, cfg.input_slew_ns[0])
    ic = re.findall(r"v\(([^)]+)\)=\{s(\d+)\}", "\n".join(ln for ln in state.splitlines() if ln.startswith(".ic")))
    nodes = [n for n, _ in ic]
    assert [int(k) for _, k in ic] == list(range(1, len(ic) + 1))
    assert len(set(nodes)) == len(nodes) and len(nodes) >= 2
    params = next(ln for ln in state.splitlines() if ln.startswith(".param s1="))
    assert params.split()[1:] == [f"s{k}=0" for k in range(1, len(nodes) + 1)]
    lists = [ln.split()[2:] for ln in _control(state) if ln.startswith("foreach n ")]
    assert lists == [nodes, nodes]
    # no node a source drives; every internal node of the cell
    driven = {"ck", "d", "rb", "en", "in", "vdd", "vss"} | {n for n in nodes if n.startswith("s_")}
    assert not driven & set(nodes)
    cell = re.search(r"^X1 .* (\S+)$", state, re.M).group(1)
    assert {f"x1.{n}" for n in ss.internal_nodes(kit.cell_subckt(cell))} <= set(nodes)


@pytest.mark.unit
@pytest.mark.parametrize("kind", KINDS)
def test_the_measures_are_numbered_by_load_and_stop_past_the_transition(cfg, kit, header, kind):
    state, _ = _decks(cfg, kit, header, kind, cfg.input_slew_ns[0])
    loads = re.search(r"^set loads = \( (.*) \)$", state, re.M).group(1).split()
    assert [float(c.rstrip("p")) for c in loads] == list(cfg.load_pf)
    names = re.findall(r"^\s*meas tran (\w+)_\$j ", state, re.M)
    seq = kind.startswith(("flop", "latch"))
    base = arcs.FLOP_MEASURES if seq else arcs.COMB_MEASURES
    assert sorted(names) == sorted(base)
    # how far the output moved over the lead before each read
    rest = re.findall(r"meas tran out_then FIND v\((\w+)\) AT=([0-9.]+)n\n\s*meas tran out_now FIND v\((\w+)\) "
                      r"AT=([0-9.]+)n\n\s*let moved = out_now - out_then\n\s*echo (rest_[\w$]+) = \$&moved", state)
    rest = [(name, o1, t0, t1) for o1, t0, o2, t1, name in rest if o1 == o2]
    reads = _reads(state)
    out = re.search(r"^CL (\S+) 0 ", state, re.M).group(1)
    assert len(rest) == 2 and {r[1] for r in rest} == {out}
    assert out == {"flop_qn": "Q_N", "clock_gate": "GCLK", "combinational": "Y"}.get(kind, "Q")
    for (name, _, t0, t1), rd in zip(rest, reads):
        assert float(t1) == rd and float(t1) - float(t0) == pytest.approx(ss.LEAD_NS, abs=1e-9), name
    vdd = 0.9
    stops = re.findall(r"stop when v\(\w+\) ([<>]) (\S+)", state)
    assert re.search(r"^CL \S+ 0 (\S+)p$", state, re.M).group(1) == f"{max(cfg.load_pf):g}"   # the settle's
    assert sorted(stops) == sorted([(">", f"{0.9 * vdd:.6g}"), ("<", f"{0.1 * vdd:.6g}")])


@pytest.mark.unit
def test_the_internal_nodes_of_the_flop(kit):
    nodes = ss.internal_nodes(kit.cell_subckt(FLOP))
    assert set(nodes) == {f"net{k}" for k in range(1, 13)} | {"clkneg", "clkpos", "db"}


@pytest.mark.unit
def test_internal_nodes_join_continuations_and_drop_parameters():
    text = """.subckt cellx A Y VDD VSS
* a comment
XM1 n1 A VSS VSS sg13_lv_nmos w = 1u
+ l=0.13u
M2 Y n1 n2
+ VDD pmos_model w=1u $ a trailing comment
R1 n2 VDD 100
C1 Y VSS 1f
.ends"""
    assert ss.internal_nodes(text) == ["n1", "n2"]


@pytest.mark.unit
@pytest.mark.parametrize("line", ["Q1 c b e npn", "B1 n1 0 V=1"])
def test_internal_nodes_refuse_an_element_they_do_not_know(line):
    with pytest.raises(ValueError, match="do not know"):
        ss.internal_nodes(f".subckt cellx A Y VDD VSS\n{line}\n.ends")


@pytest.mark.unit
def test_state_nodes_of_the_flop_deck(kit):
    nodes = ss.state_nodes(kit, FLOP, {"CLK", "D", "RESET_B"}, {"Q": "Q"})
    assert nodes[:2] == ["q", "nc_q_n"]
    assert all(n.startswith("x1.") for n in nodes[2:]) and len(nodes) == 17
    # an input left without a source is a state node too
    assert "nc_reset_b" in ss.state_nodes(kit, FLOP, {"CLK", "D"}, {"Q": "Q"})


# ------------------------------------------------------------------ the period

@pytest.mark.unit
@pytest.mark.parametrize("kind", ["flop", "latch", "combinational"])
def test_the_period_must_hold_four_ramps_and_the_lead(cfg, kit, header, kind):
    slew = cfg.input_slew_ns[-1]
    need = arcs.PERIOD_RAMPS * arcs.ramp_ns(header, slew) + 2 * ss.LEAD_NS
    _decks(dataclasses.replace(cfg, period_ns=need + EPS), kit, header, kind, slew)
    with pytest.raises(ConfigError, match="cannot hold the ramp"):
        _decks(dataclasses.replace(cfg, period_ns=need - EPS), kit, header, kind, slew)


@pytest.mark.unit
def test_the_configured_period_cannot_hold_the_largest_shipped_slew(cfg, kit, header):
    slew = largest_shipped_slew_ns(kit, cfg)
    assert slew == pytest.approx(2.5074)
    with pytest.raises(ConfigError, match="cannot hold the ramp"):
        _decks(cfg, kit, header, "flop", slew)
    long = long_period_ns(cfg, header, slew)
    assert long == 20.0
    _decks(dataclasses.replace(cfg, period_ns=long), kit, header, "flop", slew)


# ------------------------------------------------------------------ measures to entries

FULL_MARK_S = 0.5e-12        # the stand-in's full-stimulus measures are this much above a session's


def _fake_runs(cfg, rest_v: float = 0.0, drop: str = "", calls: list | None = None):
    """run_many's stand-in: each measure of a flop deck a value that names its entry (delay
    kind k, slew i, load j: k ns + (10 i + j) ps, and FULL_MARK_S more from a full-stimulus
    deck), every rest_* measure rest_v, none named drop; each call's deck names to calls."""
    def fake(jobs, stage=None):
        out = []
        if calls is not None:
            calls.append([kw["name"] for _, _, kw in jobs])
        for deck, _, kw in jobs:
            i = cfg.input_slew_ns.index(float(re.search(r"input slew (\S+) ns", deck).group(1)))
            loads = [float(c) for c in re.search(r"loads? ([0-9., ]+) pF", deck).group(1).split(", ")]
            full = "stored-state" not in deck
            vals = {}
            for name in kw["measures"]:
                if name.startswith("rest_"):
                    vals[name] = rest_v
                    continue
                base, _, k = name.rpartition("_") if name[-1].isdigit() else (name, "", "1")
                j = cfg.load_pf.index(loads[int(k) - 1])
                vals[name] = (1 + arcs.FLOP_MEASURES.index(base)) * 1e-9 + (10 * i + j) * 1e-12 + full * FULL_MARK_S
            out.append(RunResult("k", "folder", {k: v for k, v in vals.items() if not k.startswith(drop or "~")}))
        return out
    return fake


@pytest.mark.unit
def test_a_session_whose_output_is_not_at_rest_runs_the_full_stimulus(cfg, kit, header, monkeypatch):
    """A session whose output moved more than REST_FRAC of VDD over the lead before a read (its
    stored state is the settle's, not the stimulus's) is run again with the full stimulus, its
    entries from those runs, counted in FALLBACKS: just past the limit on each side, and NaN;
    just inside keeps the session's; a session without its rest measures is refused."""
    from zavsat.sim.runner import SimulationError
    info, p = cell_info(FLOP), Point(0.9, -40.0)
    n, m = len(cfg.input_slew_ns), len(cfg.load_pf)
    want = np.array([[(10 * i + j) * 1e-3 for j in range(m)] for i in range(n)])
    limit = ss.REST_FRAC * p.vdd_v
    for v, full in ((limit * (1 - EPS), False), (-limit * (1 - EPS), False), (limit * (1 + EPS), True),
                    (-limit * (1 + EPS), True), (float("nan"), True)):
        calls, before = [], dict(ss.FALLBACKS)
        monkeypatch.setattr(arcs, "run_many", _fake_runs(cfg, v, calls=calls))
        t = arcs.run_flop_tables(cfg, kit, header, info, [p], stored_state=True)[p]
        assert t.cell_rise == pytest.approx(1 + want + full * FULL_MARK_S * 1e9), v
        assert len(calls) == 1 + full and all(c.endswith("-state") for c in calls[0])
        if full:
            assert len(calls[1]) == n * m and not any(c.endswith("-state") for c in calls[1])
        assert ss.FALLBACKS == {"sessions": before["sessions"] + full * n, "entries": before["entries"] + full * n * m}
    monkeypatch.setattr(arcs, "run_many", _fake_runs(cfg, 0.0, drop="rest_"))
    with pytest.raises(SimulationError, match="no rest_"):
        arcs.run_flop_tables(cfg, kit, header, info, [p], stored_state=True)
    # the full stimulus has no stored state to check
    monkeypatch.setattr(arcs, "run_many", _fake_runs(cfg, 1.0))
    t = arcs.run_flop_tables(cfg, kit, header, info, [p], stored_state=False)[p]
    assert t.cell_rise == pytest.approx(1 + want + FULL_MARK_S * 1e9)


@pytest.mark.unit
def test_a_combinational_sessions_fallback_keeps_each_arc_its_entries(cfg, kit, header, monkeypatch):
    """comb_tables maps each entry to its arc also when one arc's sessions run again."""
    info, p = cell_info("sg13g2_nand2_1"), Point(0.9, -40.0)

    def fake(jobs, stage=None):
        out = []
        for deck, _, kw in jobs:
            pin = re.search(r"sg13g2_nand2_1 (\w) -> Y", deck).group(1)
            i = cfg.input_slew_ns.index(float(re.search(r"input slew (\S+) ns", deck).group(1)))
            loads = [float(c) for c in re.search(r"loads? ([0-9., ]+) pF", deck).group(1).split(", ")]
            vals = {}
            for name in kw["measures"]:
                if name.startswith("rest_"):
                    vals[name] = 1.0 if pin == "B" else 0.0          # B's sessions are not at rest
                    continue
                k = int(name.rpartition("_")[2]) if name[-1].isdigit() else 1
                j = cfg.load_pf.index(loads[k - 1])
                vals[name] = (2 if pin == "B" else 1) * 1e-9 + (10 * i + j) * 1e-12
            out.append(RunResult("k", "folder", vals))
        return out

    monkeypatch.setattr(arcs, "run_many", fake)
    before = dict(ss.FALLBACKS)
    tabs = {t.related_pin: t for t in arcs.comb_tables(cfg, kit, header, info, p, stored_state=True)}
    n, m = len(cfg.input_slew_ns), len(cfg.load_pf)
    want = np.array([[(10 * i + j) * 1e-3 for j in range(m)] for i in range(n)])
    assert tabs["A"].cell_rise == pytest.approx(1 + want) and tabs["B"].cell_rise == pytest.approx(2 + want)
    assert ss.FALLBACKS["entries"] == before["entries"] + n * m


@pytest.mark.unit
def test_only_the_loads_not_at_rest_run_again():
    assert ss.loads_not_at_rest([], 3) == set()
    assert ss.loads_not_at_rest(["rest_in_fall_2"], 3) == {2}
    assert ss.loads_not_at_rest(["rest_in_fall_2", "rest_in_rise_3"], 3) == {2, 3}
    assert ss.loads_not_at_rest(["rest_rise"], 3) == {1, 2, 3}        # one settle for every load
    assert ss.at_rest({"rest_in_rise_1": 0.0, "rest_in_fall_1": 0.01, "d_in_rise_1": 5.0}, 0.9, "x") == \
        ["rest_in_fall_1"]


@pytest.mark.unit
def test_a_sessions_numbered_measures_go_to_their_entries(cfg, kit, header, monkeypatch):
    """Each load's number in a stored-state session names its table entry; the full-stimulus
    jobs' unnumbered measures likewise."""
    info = cell_info(FLOP)
    p = Point(0.9, -40.0)
    n, m = len(cfg.input_slew_ns), len(cfg.load_pf)

    monkeypatch.setattr(arcs, "run_many", _fake_runs(cfg))
    for stored in (True, False):
        t = arcs.run_flop_tables(cfg, kit, header, info, [p], stored_state=stored)[p]
        want = np.array([[(10 * i + j) * 1e-3 for j in range(m)] for i in range(n)])
        for k, kind in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
            assert getattr(t, kind) == pytest.approx(1 + k + want + (not stored) * FULL_MARK_S * 1e9), (stored, kind)
    # entries: only those named run, each in its own place
    t = arcs.run_flop_tables(cfg, kit, header, info, [p], entries={p: [(n - 1, m - 1)]}, stored_state=True)[p]
    assert np.isnan(t.cell_rise[0, 0]) and t.cell_rise[n - 1, m - 1] == pytest.approx(1 + want[n - 1, m - 1])


# ------------------------------------------------------------------ the gate

def _table(d=0.5, t=0.1, label=("cellx", "A", "Y"), slews=(0.1, 0.2), loads=(0.001, 0.01)):
    shape = (len(slews), len(loads))
    return ArcTable(*label, "combinational", "positive_unate", slews, loads, np.full(shape, d),
                    np.full(shape, d * 1.2), np.full(shape, t), np.full(shape, t * 0.9))


def _gates(full, stored):
    return ss.edge_gates(full, stored, "edges")


@pytest.mark.unit
def test_the_delay_limit_just_past_on_each_side():
    full = [_table()]
    for sign in (+1, -1):
        ok = _table(0.5 * (1 + sign * (ss.DELAY_REL_MAX - EPS)))
        bad = _table(0.5 * (1 + sign * (ss.DELAY_REL_MAX + EPS)))
        assert all(_gates(full, [ok]))
        d, t = _gates(full, [bad])
        assert not d and t


@pytest.mark.unit
def test_the_transition_limit_just_past_on_each_side():
    full = [_table()]
    for sign in (+1, -1):
        ok = _table(t=0.1 + sign * (ss.TRANSITION_ABS_MAX_NS - EPS / 100))
        bad = _table(t=0.1 + sign * (ss.TRANSITION_ABS_MAX_NS + EPS / 100))
        assert all(_gates(full, [ok]))
        d, t = _gates(full, [bad])
        assert d and not t


@pytest.mark.unit
@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_one_entry_off_among_many_fails(kind):
    full = [_table(), _table(label=("cellx", "B", "Y"))]
    stored = [_table(), _table(label=("cellx", "B", "Y"))]
    getattr(stored[1], kind)[1, 0] *= 1.01
    assert not all(_gates(full, stored))
    assert all(_gates(full, [_table(), _table(label=("cellx", "B", "Y"))]))


@pytest.mark.unit
def test_missing_or_garbled_input_is_refused():
    full = [_table()]
    gone = _table()
    gone.cell_rise[0, 1] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        _gates(full, [gone])
    with pytest.raises(ValueError, match="stored-state tables against"):
        _gates(full, [])
    with pytest.raises(ValueError, match="nothing to compare"):
        _gates([], [])
    with pytest.raises(ValueError, match="compared with"):
        _gates(full, [_table(label=("cellx", "B", "Y"))])
    with pytest.raises(ValueError, match="compared with"):
        _gates(full, [_table(loads=(0.001, 0.02))])
    zero = _table()
    zero.cell_fall[1, 1] = 0.0
    with pytest.raises(ValueError, match="zero"):
        _gates([zero], [_table()])


# ------------------------------------------------------------------ with ngspice: the fixed sample

@pytest.mark.parametrize("sample", bench.STORED_STATE_SAMPLE, ids=[s[0] for s in bench.STORED_STATE_SAMPLE])
def test_stored_state_edges_match_the_full_stimulus(cfg, kit, header, sample):
    """Every delay within 0.1 % and every transition within 0.15 ps of the full-stimulus run
    at the same step, at the held-out grid's slowest and fastest corners, on the configured
    slews and loads, and at the largest slew of the shipped 7x7 tables (both loads) with a
    period that holds its ramp."""
    kind, cell, related, out = sample
    points = bench.sample_corners(cfg)
    assert points == [Point(0.70, 150.0), Point(1.65, -40.0)]
    slew = largest_shipped_slew_ns(kit, cfg)
    long = dataclasses.replace(cfg, input_slew_ns=(slew,), period_ns=long_period_ns(cfg, header, slew))
    full, stored = [], []
    before = dict(ss.FALLBACKS)
    for c in (cfg, long):
        full += bench.sample_tables(c, kit, header, kind, cell, related, out, points, stored_state=False)
        stored += bench.sample_tables(c, kit, header, kind, cell, related, out, points, stored_state=True)
    assert ss.FALLBACKS == before, "a session of the sample ran the full stimulus again: nothing stored was compared"
    gates_ = ss.edge_gates(full, stored, f"stored-state {kind} {cell}")
    print("\n".join(g.line() for g in gates_))
    assert all(gates_), [g.line() for g in gates_]


@pytest.mark.unit
def test_every_cell_of_the_release_has_its_internal_nodes_read(kit):
    from zavsat.cells import load_cells
    for name, info in load_cells().items():
        nodes = ss.internal_nodes(kit.cell_subckt(name))
        pins = {p.lower() for p in kit.cell_pins(name)}
        assert not pins & set(nodes), name
        assert nodes or name == "sg13g2_inv_1", name        # an inverter has none


@pytest.mark.unit
def test_the_sample_corners_are_the_held_out_grids_slowest_and_fastest(cfg):
    assert bench.sample_corners(cfg) == [Point(0.70, 150.0), Point(1.65, -40.0)]
    kinds = [k for k, *_ in bench.STORED_STATE_SAMPLE]
    assert kinds == ["flop", "latch", "transparent", "clock_gate", "combinational"]
    assert {cell_info(c).kind for _, c, _, _ in bench.STORED_STATE_SAMPLE} == \
        {"flop", "latch", "clock_gate", "combinational"}
