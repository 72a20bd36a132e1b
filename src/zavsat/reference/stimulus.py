"""Netlist instances and stimuli of the independent reference: the cell's port order read off
its .subckt line, the shipped header's thresholds and the ramps built from them, the PWL
edge times off the simulator's step grid, a state sequence's deck text. Reads the kit's
netlist and the shipped header; returns deck text and values."""
from __future__ import annotations

import re

import numpy as np

from ..cells import CellInfo
from ..config import Config
from ..kit import Kit
from ..libheader import Header
from ..tables import ArcTable, Point


# Stimulus times sit off the simulator's step grid (ngspice 45 stops with "timestep too
# small" when a breakpoint or the stop time lands on a multiple of the maximum step),
# and the stop time a few steps past a round time.
OFF_GRID_NS = 0.000373
STOP_AFTER_NS = 0.0417


# ----------------------------------------------------------------- netlist and stimulus

def ports(kit: Kit, cell: str) -> list[str]:
    """The cell's port order, read off its .subckt line in the kit's netlist."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", kit.cell_netlist.read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"reference: no .subckt {cell} in {kit.cell_netlist}")
    return m.group(1).split()


def dut(kit: Kit, cell: str, nodes: dict[str, str]) -> str:
    """The device under test: supply ports to VDD/VSS, named nodes, other pins open."""
    conn = [p if p in ("VDD", "VSS") else nodes.get(p, f"nc_{p.lower()}") for p in ports(kit, cell)]
    return f"X1 {' '.join(conn)} {cell}"


def thresholds(header: Header) -> tuple[float, float, float]:
    """(delay, slew lower, slew upper) fractions of the supply, from the shipped header."""
    d = header.num("input_threshold_pct_rise") / 100.0
    return d, header.num("slew_lower_threshold_pct_rise") / 100.0, header.num("slew_upper_threshold_pct_rise") / 100.0


def full_ramp_ns(header: Header, slew_ns: float) -> float:
    """A linear 0..100 % ramp whose slew-threshold crossings are slew_ns apart."""
    _, lo, hi = thresholds(header)
    if header.num("slew_derate_from_library") != 1.0:
        raise ValueError("reference: slew_derate_from_library other than 1 is not supported")
    return slew_ns / (hi - lo)


def times(**t_ns) -> dict[str, str]:
    return {k: f"{v + OFF_GRID_NS:.7g}" for k, v in t_ns.items()}


def base_values(cfg: Config, info: CellInfo, p: Point, load_pf=None, step=True) -> dict:
    v = {"cell": info.name, "vdd_v": p.vdd_v, "temp_c": p.temperature_c, "model_lib": cfg.model_lib,
         "process": cfg.process}
    if step:
        v["step_ps"] = cfg.max_step_ps
    if load_pf is not None:
        v["load_pf"] = load_pf
    return v


def new_tables(cfg, info, related, out, ttype, sense):
    n, m = len(cfg.input_slew_ns), len(cfg.load_pf)
    return ArcTable(info.name, related, out, ttype, sense, cfg.input_slew_ns, cfg.load_pf,
                    *(np.full((n, m), np.nan) for _ in range(4)))


def sources(side: dict[str, int]) -> str:
    return "\n".join(f"Vside_{s} side_{s.lower()} 0 dc {'{supply}' if v else 0}" for s, v in side.items())


def sequence_text(cfg: Config, kit: Kit, info: CellInfo, p: Point, title: str, waves: dict[str, list[str]],
                   nodes: dict[str, str], outs: dict[str, str], length_ns: float) -> str:
    """A sequence deck: a PWL source per input (waves, pin -> PWL corners; pins in nodes are
    named there, the others in_<pin>), each output (outs, pin -> node) loaded by 1 fF and
    written out."""
    nodes = {**{pin: f"in_{pin.lower()}" for pin in waves}, **nodes, **outs}
    lines = [f"* Zavsat reference: {info.name} {title}, {p.vdd_v} V, {p.temperature_c} C",
             f".lib {cfg.model_lib} {cfg.process}", ".include sg13g2_stdcell.spice", f".temp {p.temperature_c}",
             f".param supply={p.vdd_v}", "Vsupply VDD 0 dc {supply}", "Vground VSS 0 dc 0"]
    lines += [f"V_{pin} {nodes[pin]} 0 PWL({' '.join(w)})" for pin, w in waves.items()]
    lines += [dut(kit, info.name, nodes)] + [f"C_{n} {n} 0 1f" for n in outs.values()]
    stop = length_ns + STOP_AFTER_NS + OFF_GRID_NS
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran {cfg.max_step_ps}p {stop:.7g}n 0 {cfg.max_step_ps}p",
              f"wrdata waves.dat {' '.join(f'v({n})' for n in outs.values())}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
