"""The register-to-register path in ngspice against OpenSTA.

OpenSTA's write_path_spice writes the worst path from_pin -> to_pin (clock network,
launch flop, gates, the SPEF's RC) as an ngspice deck; this module completes that
deck (temperature, a capture flop loading to_pin, a launch-data stimulus that makes
exactly one to_pin transition of each kind, the .control section with the measure
of the path delay) and runs it through zavsat.runner.run_deck. The result per
to_pin edge is compared with OpenSTA's own path delay (sta.path_arrival).

The kit's cell netlist cannot be given to write_path_spice as it is: after each X
line its scanner takes the last token ("m=1") as a cell name and stops with error
1605. It gets a copy in the work folder in which each X line is followed by a
comment line ending in the name of the cell being defined.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import gates
from ..config import Config, Corner
from ..kit import Kit
from ..sim.runner import SimulationError, run_many
from . import sta

SUPPLY_TOL_V = 1e-3
D_RAMP_NS = 0.05          # launch flop's D ramp, far from any clock edge
STOP_AFTER_EDGE_NS = 3.0  # simulate this long after the launching clock edge


class PathError(RuntimeError):
    """The written path deck is not what this module expects."""


@dataclass(frozen=True)
class PathResult:
    edge: str          # rise or fall at to_pin
    sta_ns: float      # OpenSTA: arrival(to_pin) - arrival(from_pin), max path
    spice_ns: float    # ngspice: from_pin 50 % -> to_pin 50 %
    rel_err: float     # (spice - sta) / sta  (signed; the gate takes |.|)


@dataclass(frozen=True)
class WrittenPath:
    edge: str
    spice: str         # the deck OpenSTA wrote
    subckts: str       # the subcircuits OpenSTA picked from the netlist copy
    folder: Path


# ------------------------------------------------------------------ netlist copy

def lib_subckt_copy(netlist_text: str) -> str:
    """The cell netlist with a '* <cell>' line after every X line (see module doc)."""
    out: list[str] = []
    cell = pending = None
    for line in netlist_text.splitlines():
        if pending and not line.startswith("+"):   # after the X line and its continuations
            out.append(f"* {pending}")
            pending = None
        m = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if m:
            cell = m.group(1)
        out.append(line)
        if re.match(r"\s*\.ends\b", line, re.I):
            cell = None
        elif re.match(r"\s*[xX]", line):
            if cell is None:
                raise PathError(f"X line outside a subcircuit in the cell netlist: {line!r}")
            pending = cell
    if pending:
        out.append(f"* {pending}")
    return "\n".join(out) + "\n"


def model_text(model_lib: str, process: str) -> str:
    return f".lib {model_lib} {process}\n"


# ------------------------------------------------------------------ writing

def write_path_spice(liberties, verilog, top, spef, sdc, workdir: Path, kit: Kit, *,
                     edge: str, process: str, model_lib: str = "cornerMOSlv.lib",
                     from_pin: str = "ff1/CLK", to_pin: str = "ff2/D", power: str = "VDD",
                     ground: str = "VSS", propagated_clock: bool = True) -> WrittenPath:
    """OpenSTA's write_path_spice for the max path from_pin -> to_pin ending `edge`."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "cells.sp").write_text(lib_subckt_copy(kit.cell_netlist.read_text()))
    (workdir / "model.sp").write_text(model_text(model_lib, process))
    for old in workdir.glob("path_*"):
        old.unlink()
    v = sta.design_vars(liberties, verilog, top, spef, sdc, None, propagated_clock)
    v.update(from_pin=from_pin, to_pin=to_pin, edge=edge, spice_file="path",
             lib_subckt_file="cells.sp", model_file="model.sp", power=power, ground=ground)
    sta.run_sta("path_spice.tcl", v, workdir)
    decks = sorted(workdir.glob("path_*.sp"))
    subs = sorted(workdir.glob("path_*.subckt"))
    if len(decks) != 1 or len(subs) != 1:
        raise PathError(f"write_path_spice wrote {[p.name for p in decks + subs]} in {workdir}, "
                        f"expected one deck and one subckt file")
    return WrittenPath(edge, decks[0].read_text(), subs[0].read_text(), workdir)


# ------------------------------------------------------------------ completing

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _clock_source(deck: str) -> tuple[str, list[tuple[float, float]]]:
    """The input source's node and its PWL points (time s, volt)."""
    m = re.search(r"^v1\s+(\S+)\s+0\s+pwl\(\s*\n((?:\+.*\n)+)", deck, re.M | re.I)
    if not m:
        raise PathError("the written deck has no 'v1 <node> 0 pwl(' input source")
    pts = []
    for line in m.group(2).splitlines():
        nums = re.findall(_NUM, line[1:])
        if len(nums) == 2:
            pts.append((float(nums[0]), float(nums[1])))
    if len(pts) < 4:
        raise PathError("the written input source has too few PWL points")
    return m.group(1), pts


def _rising_mid_times(pts, vdd: float) -> list[float]:
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if v0 < vdd / 2 <= v1:
            out.append(t0 + (t1 - t0) * (vdd / 2 - v0) / (v1 - v0))
    return out


def _supplies(deck: str, power: str) -> list[float]:
    return [float(m.group(1)) for m in
            re.finditer(rf"^v\d+\s+\S+/{re.escape(power)}\s+0\s+({_NUM})\s*$", deck, re.M | re.I)]


def _subckt_pins(subckts: str, cell: str) -> list[str] | None:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", subckts, re.M | re.I)
    return m.group(1).split() if m else None


def complete_deck(written: WrittenPath, kit: Kit, *, vdd_v: float, temperature_c: float,
                  model_lib: str, process: str, from_pin: str = "ff1/CLK",
                  to_pin: str = "ff2/D", launch_data_pin: str = "D",
                  capture_cell: str = "sg13g2_dfrbp_1",
                  capture_ties: dict[str, str] | None = None, power: str = "VDD",
                  max_step_ps: float = 1.0) -> str:
    """The deck OpenSTA wrote, made runnable and measurable.

    - the model and subcircuit includes are inlined (the run folder holds the deck alone);
    - .temp from the corner; the supply is the Liberty's (written by OpenSTA) and
      must equal the corner's;
    - the launch flop's D (tied by OpenSTA to the value that makes the path's edge)
      starts at the other value and switches between the first two clock edges, so
      the second launching edge makes exactly the wanted transition at to_pin,
      whatever state the flop starts in;
    - a capture flop (capture_cell) whose D is to_pin's node, CLK low, RESET_B high;
    - a .control section: one thread, tran, the measure path_delay.
    """
    deck = written.spice
    edge = written.edge
    ties = {"CLK": "0", "RESET_B": "vdd"} if capture_ties is None else dict(capture_ties)
    if re.search(r"^\s*\.(temp|control)\b", deck, re.M | re.I):
        raise PathError("the written deck already has a .temp or .control section")

    supplies = _supplies(deck, power)
    if not supplies:
        raise PathError(f"the written deck has no {power} source")
    for v in supplies:
        if abs(v - vdd_v) > SUPPLY_TOL_V:
            raise PathError(f"the Liberty's supply {v} V (written by OpenSTA) differs from the "
                            f"corner's {vdd_v} V: pass the Liberty of this corner")
    clk_node, pts = _clock_source(deck)
    vmax = max(v for _, v in pts)
    if abs(vmax - vdd_v) > SUPPLY_TOL_V:
        raise PathError(f"the written clock swings to {vmax} V, the corner's supply is {vdd_v} V")
    edges = _rising_mid_times(pts, vdd_v)
    if len(edges) < 2:
        raise PathError(f"the written clock source on {clk_node} has fewer than two rising edges")
    t1, t2 = edges[0], edges[1]
    t_sw = 0.5 * (t1 + t2)
    stop = t2 + STOP_AFTER_EDGE_NS * 1e-9

    # launch flop's D: from the other value to the tied one between the first two edges
    inst = from_pin.rsplit("/", 1)[0]
    d_node = f"{inst}/{launch_data_pin}"
    pat = re.compile(rf"^(v\d+)\s+{re.escape(d_node)}\s+0\s+({_NUM})\s*$", re.M | re.I)
    found = pat.findall(deck)
    if len(found) != 1:
        raise PathError(f"expected one source tying {d_node} in the written deck, found {len(found)}")
    name, val = found[0]
    final = float(val)
    first = 0.0 if final > vdd_v / 2 else vdd_v
    pwl = (f"{name} {d_node} 0 pwl(0 {first:.6g} {t_sw:.6e} {first:.6g} "
           f"{t_sw + D_RAMP_NS * 1e-9:.6e} {final:.6g})")
    deck = pat.sub(pwl, deck)

    # the files OpenSTA included, inlined
    inc_model = re.compile(r'^\.include\s+"?model\.sp"?\s*$', re.M)
    inc_sub = re.compile(r'^\.include\s+"?path_\d+\.subckt"?\s*$', re.M)
    if len(inc_model.findall(deck)) != 1 or len(inc_sub.findall(deck)) != 1:
        raise PathError("the written deck does not include model.sp and its subckt file once each")
    subckts = written.subckts
    cap_pins = _subckt_pins(subckts, capture_cell)
    if cap_pins is None:
        text = kit.cell_subckt(capture_cell)
        subckts += "\n" + lib_subckt_copy(text)
        cap_pins = _subckt_pins(subckts, capture_cell)
    deck = inc_model.sub(lambda _: model_text(model_lib, process).strip(), deck)
    deck = inc_sub.sub(lambda _: "* subcircuits written by OpenSTA\n" + subckts.strip(), deck)
    # the analysis and the print list OpenSTA wrote give way to the .control section
    deck = re.sub(r"^\.tran\b.*$", "", deck, flags=re.M | re.I)
    deck = re.sub(r"^\.print\b.*$", "", deck, flags=re.M | re.I)

    # the capture flop on to_pin
    if to_pin not in deck.split():
        raise PathError(f"node {to_pin} is not in the written deck")
    cap_inst, cap_data = to_pin.rsplit("/", 1)
    conns = []
    for pin in cap_pins:
        if pin == cap_data:
            conns.append(to_pin)
        elif pin == power or ties.get(pin) == "vdd":
            conns.append("zv_vdd")
        elif pin in ties:
            conns.append(ties[pin])
        elif pin.upper() in ("VSS", "GND"):
            conns.append("0")
        else:
            conns.append(f"zv_cap_{pin.lower()}")
    measured_node = {"rise": "RISE", "fall": "FALL"}[edge]
    v50 = vdd_v / 2
    tail = f"""
* ---- completed by zavsat.path ----
.temp {temperature_c:g}
vzv_vdd zv_vdd 0 {vdd_v:.6g}
* capture flop: the real {capture_cell} load on {to_pin} ({cap_inst})
xzv_capture {' '.join(conns)} {capture_cell}
* probes (unit-gain, no load) of {from_pin} and {to_pin}
ezv_from zv_from 0 {from_pin} 0 1
ezv_to zv_to 0 {to_pin} 0 1
.control
set num_threads=1
option numdgt=10
tran 1p {stop:.6e} 0 {max_step_ps:g}p
meas tran path_delay TRIG v(zv_from) VAL={v50:.6g} RISE=1 TD={t_sw:.6e} TARG v(zv_to) VAL={v50:.6g} {measured_node}=1 TD={t_sw:.6e}
quit
.endc
"""
    body, end = re.subn(r"^\.end\s*$", tail + ".end", deck, count=1, flags=re.M | re.I)
    if end != 1:
        raise PathError("the written deck has no .end line")
    return body


# ------------------------------------------------------------------ comparing

def compare_path(liberties, verilog, top, spef, sdc, corner: Corner, kit: Kit, workdir: Path, *,
                 model_lib: str = "cornerMOSlv.lib", from_pin: str = "ff1/CLK",
                 to_pin: str = "ff2/D", capture_cell: str = "sg13g2_dfrbp_1",
                 max_step_ps: float = 1.0, propagated_clock: bool = True,
                 cache: Path | None = None) -> list[PathResult]:
    """ngspice path delay per to_pin edge against OpenSTA's (max paths).

    The Liberty must be that of `corner` (its supply is checked against the deck
    OpenSTA writes from it); .temp and the model section come from the corner.
    """
    workdir = Path(workdir)
    arrivals = sta.path_arrival(liberties, verilog, top, spef, sdc, workdir / "arrival",
                                from_pin=from_pin, to_pin=to_pin, propagated_clock=propagated_clock)
    sta_ns = sta_path_delays(arrivals, from_pin)
    jobs = []
    for edge in PATH_EDGES:
        w = write_path_spice(liberties, verilog, top, spef, sdc, workdir / f"write_{edge}", kit,
                             edge=edge, process=corner.process, model_lib=model_lib,
                             from_pin=from_pin, to_pin=to_pin, propagated_clock=propagated_clock)
        deck = complete_deck(w, kit, vdd_v=corner.vdd_v, temperature_c=corner.temperature_c,
                             model_lib=model_lib, process=corner.process, from_pin=from_pin,
                             to_pin=to_pin, capture_cell=capture_cell, max_step_ps=max_step_ps)
        (w.folder / "deck_completed.sp").write_text(deck)
        jobs.append((deck, kit, {"measures": ["path_delay"], "name": f"path-{edge}",
                                 "cache": cache}))
    runs = run_many(jobs)
    out = []
    for edge, run in zip(PATH_EDGES, runs):
        spice = run.measures["path_delay"] * 1e9
        if not spice > 0:
            raise SimulationError(f"path {edge}: ngspice path delay {spice} ns is not positive "
                                  f"(run folder {run.folder})")
        out.append(PathResult(edge, sta_ns[edge], spice, (spice - sta_ns[edge]) / sta_ns[edge]))
    return out


PATH_EDGES = ("rise", "fall")     # the edges at to_pin the path is compared on


def sta_path_delays(arrivals, from_pin: str = "ff1/CLK") -> dict[str, float]:
    """OpenSTA's max path delay (ns) per to_pin edge from the parsed report_checks
    sections (sta.parse_arrivals). A missing max section raises StaError; a path that
    launches on a falling from_pin edge raises PathError (the measure triggers on rise)."""
    out = {}
    for edge in PATH_EDGES:
        a = sta.arrival_of(arrivals, "max", edge)
        if a.from_edge != "rise":
            raise PathError(f"{from_pin} launches on a {a.from_edge} edge; the measure expects rise")
        out[edge] = a.delay_ns
    return out


def path_gate(results, rel: float, name: str) -> gates.Gate:
    """The path verdict: the worst |ngspice - OpenSTA| / OpenSTA over the path's edges
    (gates.worst_rel against rel, cfg.limits.path_worst_rel), with the edge it is on.

    It fails, never passes, when an edge of PATH_EDGES is missing or comes twice, when a
    delay is not a positive finite number, and when gates.py refuses the numbers
    (ValueError)."""
    results = list(results)
    edges = [p.edge for p in results]
    problems = [f"edge {e} missing" for e in PATH_EDGES if e not in edges]
    problems += [f"edge {e} given {edges.count(e)} times" for e in PATH_EDGES if edges.count(e) > 1]
    problems += [f"edge {e} not in {PATH_EDGES}" for e in edges if e not in PATH_EDGES]
    problems += [f"{p.edge}: ngspice {p.spice_ns} ns, OpenSTA {p.sta_ns} ns is not a positive delay"
                 for p in results if not (math.isfinite(p.spice_ns) and math.isfinite(p.sta_ns)
                                          and p.spice_ns > 0 and p.sta_ns > 0)]
    try:
        g = gates.worst_rel([p.spice_ns for p in results], [p.sta_ns for p in results], rel, name)
    except ValueError as exc:
        return gates.Gate(name, float("nan"), rel, False,
                          f"(cannot be judged: {exc}" + "".join(f"; {x}" for x in problems) + ")")
    errs = [abs(p.spice_ns - p.sta_ns) / abs(p.sta_ns) if p.sta_ns else math.inf for p in results]
    k = next((i for i, e in enumerate(errs) if math.isnan(e)), None)
    if k is None:
        k = max(range(len(errs)), key=errs.__getitem__)
    w = results[k]
    detail = f"(worst on the {w.edge} edge: ngspice {w.spice_ns:.6g} ns, OpenSTA {w.sta_ns:.6g} ns"
    if problems:
        return gates.Gate(g.name, g.measured, g.limit, False, detail + "; " + "; ".join(problems) + ")")
    return gates.Gate(g.name, g.measured, g.limit, g.ok, detail + ")")


CASE_DIR = Path(__file__).resolve().parents[3] / "tests" / "cases" / "path"


def run_path(cfg: Config, kit: Kit, liberties, corner: Corner, workdir: Path, *,
             case_dir: Path | None = None, top: str = "zavsat_path",
             propagated_clock: bool = True, cache: Path | None = None) -> list[PathResult]:
    """compare_path on the routed fixture (zavsat_path.v/.spef/.sdc in case_dir) with
    the configuration's model library and step limit. The caller applies the gate
    (path_gate against cfg.limits.path_worst_rel)."""
    d = Path(case_dir) if case_dir is not None else CASE_DIR
    return compare_path(liberties, d / f"{top}.v", top, d / f"{top}.spef", d / f"{top}.sdc", corner,
                        kit, workdir, model_lib=cfg.model_lib, max_step_ps=cfg.max_step_ps,
                        propagated_clock=propagated_clock, cache=cache)
