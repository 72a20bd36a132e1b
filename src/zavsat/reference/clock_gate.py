"""The clock gate in the independent reference: its statetable from a simulated gating
sequence. Reads a cell; returns the simulated states and the statetable's disagreements."""
from __future__ import annotations

import numpy as np

from ..cells import CellInfo
from ..config import Config
from ..kit import Kit
from ..sim.runner import run_many
from ..tables import Point
from .logic import evaluate
from .stimulus import OFF_GRID_NS, sequence_text


def clock_gate_steps(info: CellInfo) -> list[tuple[dict[str, int], dict[str, int]]]:
    """One clock period a step: (the inputs set while the clock is low, the inputs changed
    while it is high). The enable and the test enable at each combination, and the enable
    changing while the clock is high both ways."""
    g, se = info.enable, info.test
    return [({g: 0, se: 0}, {}), ({g: 1, se: 0}, {}), ({g: 0, se: 0}, {}), ({g: 0, se: 1}, {}),
            ({g: 1, se: 1}, {}), ({g: 0, se: 0}, {}),
            ({g: 1, se: 0}, {g: 0}),           # the enable falls while the clock is high
            ({g: 0, se: 0}, {g: 1}),           # the enable rises while the clock is high
            ({g: 1, se: 0}, {})]


def clock_gate_states(cfg: Config, kit: Kit, info: CellInfo, p: Point) -> list[dict]:
    """The gated clock in each step of clock_gate_steps: sampled while the clock is high
    (after a change of the enable there) and low, with the inputs at those times."""
    per = cfg.period_ns
    steps = clock_gate_steps(info)
    edge = 0.02 * per
    waves = {pin: [f"0 {'{supply}' if steps[0][0][pin] else 0}"] for pin in steps[0][0]}
    clk = ["0 0"]
    for k, (low, high) in enumerate(steps):
        t0 = k * per + OFF_GRID_NS
        for pin, val, at in [(a, b, 0.05) for a, b in low.items()] + [(a, b, 0.6) for a, b in high.items()]:
            prev = waves[pin][-1].split()[1]
            waves[pin] += [f"{t0 + at * per:.6g}n {prev}", f"{t0 + at * per + edge:.6g}n {'{supply}' if val else 0}"]
        clk += [f"{t0 + 0.4 * per:.6g}n 0", f"{t0 + 0.4 * per + edge:.6g}n {{supply}}",
                f"{t0 + 0.8 * per:.6g}n {{supply}}", f"{t0 + 0.8 * per + edge:.6g}n 0"]
    out = next(iter(info.outputs))
    deck = sequence_text(cfg, kit, info, p, "gating sequence", {info.clock: clk, **waves}, {info.clock: "clk"},
                          {out: "gclk"}, len(steps) * per)
    r = run_many([(deck, kit, {"outputs": ["waves.dat"], "name": f"state-{info.name}"})])[0]
    w = r.data("waves.dat")
    t, y = w[:, 0], w[:, 1]
    found, now = [], dict(steps[0][0])
    for k, (low, high) in enumerate(steps):
        now.update(low)
        at_high = {**now, **high}
        for frac, ins, clock in ((0.36, dict(now), 0), (0.55, dict(now), 1), (0.75, at_high, 1), (0.97, at_high, 0)):
            i = int(np.searchsorted(t, ((k + frac) * per + OFF_GRID_NS) * 1e-9))
            found.append({**ins, info.clock: clock, out: int(y[i] > p.vdd_v / 2)})
        now = at_high
    return found


def statetable_matches(table: dict, internal: str, functions: dict[str, str], states: list[dict]) -> list[str]:
    """Where a written statetable (its input names, internal node and rows "in... : state : next",
    with L, H, -, N) and the output's state_function disagree with the simulated samples, taken
    as events in time order; empty when they agree."""
    names = table["inputs"].split()
    rows = []
    for row in table["table"].replace("\\", "").split(","):
        parts = [x.split() for x in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(names):
            return [f"statetable row {row.strip()!r} does not read as {len(names)} inputs : state : next"]
        rows.append(parts)
    bad, state = [], None
    for k, s in enumerate(states):
        hits = [r for r in rows if all(x == "-" or (x == "H") == bool(s[n]) for x, n in zip(r[0], names))
                and (r[1][0] == "-" or state is None or (r[1][0] == "H") == bool(state))]
        if not hits:
            bad.append(f"sample {k} ({s}): no statetable row matches")
            state = None
            continue
        nxt = hits[0][2][0]
        if nxt in ("L", "H"):
            state = int(nxt == "H")
        elif nxt != "N":
            bad.append(f"sample {k}: statetable next state {nxt!r} is not L, H or N")
        if state is None:
            continue
        for pin, fn in functions.items():
            want = evaluate(fn, {**{n: s[n] for n in names}, internal: state})
            if want != s[pin]:
                bad.append(f"sample {k} ({ {n: s[n] for n in names} }): simulated {pin} = {s[pin]}, "
                           f"the written statetable and state_function say {want}")
    return bad
