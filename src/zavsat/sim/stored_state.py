"""Stored-state edges: what a characterisation deck needs to run its measured edges alone.

One ngspice session per (VDD, T, input slew): the full stimulus once at a variable step (the
settle), with every node of the cell read LEAD_NS before each measured edge; then each measured
edge alone at the characterisation's step, at every load, started from the state read before
it (`.ic` on every node, the deck's own `alterparam` and `reset`), and stopped once the output
has crossed STOP_FRAC of its swing. The decks (decks/*_state.sp) record and impose the state
themselves; this module gives them the nodes and the times.

The output must be at rest when a state is read: a session whose output still moves there
(the period does not hold its transition at that load) is run again with the full stimulus
(at_rest; arcs.run_entries counts them in FALLBACKS).

A DC start is not enough: nodes that no device drives at rest keep their history (a stack node
boosted above VDD by its gate's fall, say), and move the delay by tenths of a per cent. The
settle's tolerances (SETTLE_TRTOL, SETTLE_CHGTOL) are tighter than ngspice's defaults, whose
charge tolerance is coarse against the femtofarad nodes of a cell; the edges run with the
defaults, at the step of the full-stimulus decks.
"""
from __future__ import annotations

import re

from ..kit import Kit

LEAD_NS = 0.05             # the state is read this long before a measured edge's ramp starts
STOP_FRAC = 0.1            # an edge run ends when the output is within this fraction of its end rail
REST_FRAC = 0.001          # the output may move at most this fraction of VDD in the lead before a read
SETTLE_STEP_PS = 10.0      # the settle's tran step and its largest step
SETTLE_MAX_STEP_PS = 100.0
SETTLE_TRTOL = 0.2
SETTLE_CHGTOL = 1e-16
DEFAULT_TRTOL = 7.0        # ngspice's own, for the edges
DEFAULT_CHGTOL = 1e-14
IC_PER_LINE = 6

_NODES_OF = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2}


def _element_lines(subckt: str) -> list[list[str]]:
    """The element lines of a .subckt block, continuation lines joined, parameters (k=v) and
    comments dropped, each as its words."""
    joined: list[str] = []
    for ln in subckt.splitlines()[1:]:
        s = ln.split("$", 1)[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if joined:
                joined[-1] += " " + s[1:]
            continue
        joined.append(s)
    out = []
    for s in joined:
        if s.startswith("."):
            continue
        s = re.sub(r"\s*=\s*", "=", s)
        out.append([w for w in s.split() if "=" not in w])
    return out


def internal_nodes(subckt: str) -> list[str]:
    """The nodes of a cell's .subckt that are none of its pins, in the order they first
    appear (lower case, as ngspice names them)."""
    lines = subckt.splitlines()
    pins = {p.lower() for p in lines[0].split()[2:]}
    seen: dict[str, None] = {}
    for words in _element_lines(subckt):
        kind = words[0][0].lower()
        if kind == "x":
            nodes = words[1:-1]
        elif kind in _NODES_OF:
            nodes = words[1:1 + _NODES_OF[kind]]
        else:
            raise ValueError(f"{lines[0].split()[1]}: element {words[0]} is of a kind whose nodes "
                             "the stored-state decks do not know")
        for n in nodes:
            n = n.lower()
            if n not in pins and n not in ("0", "gnd") and n not in seen:
                seen[n] = None
    return list(seen)


def state_nodes(kit: Kit, cell: str, inputs, nets: dict[str, str], instance: str = "x1") -> list[str]:
    """Every node whose voltage is the state of the cell instance: the nets of its pins that
    no source drives (every pin but the supplies and the inputs: the load node, an open output
    on nc_<pin>, as instance_line names them) and its internal nodes."""
    inputs = set(inputs)
    out = [nets.get(p, f"nc_{p.lower()}").lower() for p in kit.cell_pins(cell)
           if p not in ("VDD", "VSS") and p not in inputs]
    return out + [f"{instance}.{n}" for n in internal_nodes(kit.cell_subckt(cell))]


def state_values(nodes: list[str]) -> dict[str, str]:
    """The deck's state placeholders: the parameters s1..sN, one `.ic` per node on them, and
    the node list the control block reads in the same order."""
    ic = [f"v({n})={{s{k}}}" for k, n in enumerate(nodes, 1)]
    return {
        "state_params": " ".join(f"s{k}=0" for k in range(1, len(nodes) + 1)),
        "state_ic": "\n".join(".ic " + " ".join(ic[i:i + IC_PER_LINE]) for i in range(0, len(ic), IC_PER_LINE)),
        "state_nodes": " ".join(nodes),
    }


def loads_values(loads_pf) -> dict[str, str]:
    """The loads one session runs, and their numbers (1-based, the measures' suffixes)."""
    loads_pf = list(loads_pf)
    if not loads_pf:
        raise ValueError("a stored-state deck needs at least one load")
    return {"loads": " ".join(f"{c:.9g}p" for c in loads_pf),
            "load_numbers": " ".join(str(k) for k in range(1, len(loads_pf) + 1)),
            "loads_pf": ", ".join(f"{c:g}" for c in loads_pf),
            "settle_load_pf": max(loads_pf)}


# stored-state sessions whose output was not at rest before a read, run again with the full stimulus
FALLBACKS = {"sessions": 0, "entries": 0}


def at_rest(measures: dict[str, float], vdd_v: float, where: str) -> list[str]:
    """The rest_* measures of a session whose output moved more than REST_FRAC of VDD in the
    lead before a state read (or is not a number): a state read there depends on the settle's
    steps, not on the stimulus alone (the period does not hold the output's transition at that
    load). A measure numbered by load (rest_in_rise_2) names one load, an unnumbered one every
    load of the session. A session without rest_* measures is refused (SimulationError): its
    states were never checked."""
    from .runner import SimulationError
    rest = {k: v for k, v in measures.items() if k.startswith("rest_")}
    if not rest:
        raise SimulationError(f"{where}: no rest_* measure: the stored state was not checked")
    return sorted(k for k, v in rest.items() if not abs(v) <= REST_FRAC * vdd_v)      # NaN is not at rest


def loads_not_at_rest(bad: list[str], n_loads: int) -> set[int]:
    """The load numbers (1-based) of a session that at_rest's measures bad leave without a
    valid state."""
    if any(not b[-1].isdigit() for b in bad):
        return set(range(1, n_loads + 1))
    return {int(b.rpartition("_")[2]) for b in bad}


# ------------------------------------------------------------------ accuracy against the full stimulus

DELAY_REL_MAX = 0.001            # every delay within 0.1 % of the full-stimulus run at the same step
TRANSITION_ABS_MAX_NS = 0.00015  # every transition within 0.15 ps of it
_DELAYS, _TRANSITIONS = ("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")


def _stacked(tables, kinds):
    import numpy as np
    return np.concatenate([np.asarray(getattr(t, k), float).ravel() for t in tables for k in kinds]) \
        if tables else np.zeros(0)


def edge_gates(full, stored, name: str) -> tuple:
    """Two gates of stored-state tables against the full-stimulus tables of the same arcs,
    points and step, entry by entry (lists of ArcTable in the same order): the worst delay
    error relative to the full run's (DELAY_REL_MAX), the worst transition error in ns
    (TRANSITION_ABS_MAX_NS). Tables of different arcs or indices, an entry missing (NaN) or a
    zero delay are refused (ValueError naming the gate), never passed."""
    import numpy as np

    from ..gates import Gate, _limit, _pairs, worst_rel
    full, stored = list(full), list(stored)
    if len(full) != len(stored):
        raise ValueError(f"{name}: {len(stored)} stored-state tables against {len(full)} full-stimulus ones")
    for a, b in zip(full, stored):
        if (a.label, a.timing_type) != (b.label, b.timing_type) or \
                not (np.array_equal(a.slews_ns, b.slews_ns) and np.array_equal(a.loads_pf, b.loads_pf)):
            raise ValueError(f"{name}: {b.label} ({b.timing_type}) is compared with {a.label} ({a.timing_type}) "
                             "or on other indices")
    delay = worst_rel(_stacked(stored, _DELAYS), _stacked(full, _DELAYS), DELAY_REL_MAX,
                      f"{name} delay")
    tname = f"{name} transition"
    limit = _limit(TRANSITION_ABS_MAX_NS, "absolute bound (ns)", tname)
    pred, ref = _pairs(_stacked(stored, _TRANSITIONS), _stacked(full, _TRANSITIONS), tname)
    err = float(np.max(np.abs(pred - ref)))
    return delay, Gate(tname, err, limit, bool(err <= limit), "(ns)")
