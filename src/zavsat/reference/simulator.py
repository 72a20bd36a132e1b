"""One arc's direct runs at any point, whatever its cell's kind (the temperature-inversion
sweep's simulator). Reads an arc; returns a function of points to ArcTables."""
from __future__ import annotations

from ..cells import CellInfo
from ..config import Config
from ..kit import Kit
from ..libheader import Header
from .combinational import transparent_runs
from .flops import flop_runs
from .latches import latch_runs, transparent_side


def arc_simulator(cfg: Config, kit: Kit, header: Header, info: CellInfo, related: str, out: str,
                  path: str | None = None):
    """simulate(list of (Point, i, j)) -> list of {kind: ns} of one arc, for the inversion's
    direct sweep (a flop's arc through its data pin path, the default data pin when None)."""
    if info.kind == "flop":
        return lambda reqs: flop_runs(cfg, kit, header, info,
                                      [(p, cfg.input_slew_ns[i], cfg.load_pf[j]) for p, i, j in reqs], out, path)
    side: dict = {}

    def simulate(reqs):
        if not side:
            side.update(transparent_side(cfg, kit, info, reqs[0][0]))
        r = [(p, cfg.input_slew_ns[i], cfg.load_pf[j]) for p, i, j in reqs]
        if info.kind == "latch" and related == info.enable:
            return latch_runs(cfg, kit, header, info, r, out, side[info.enable])
        return transparent_runs(cfg, kit, header, info, r, related, out,
                                {k: v for k, v in side.items() if k != related})
    return simulate
