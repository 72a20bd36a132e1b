"""The transient step is chosen by convergence: on a fixed sample (slow and fast corners,
every table point) the delays at the configured step agree with a step refine times
finer within convergence_delay_rel."""
import dataclasses

import numpy as np

from zavsat.characterise import arcs
from zavsat.tables import Point
from zavsat.cells import cell_info
from zavsat.libheader import read_header


def test_step_agrees_with_a_finer_one(cfg, kit):
    header = read_header(kit.liberty(cfg.shipped_liberty))
    info = cell_info(cfg.lead_flop)
    pts = [Point(v, t) for v, t in cfg.convergence_points]
    fine_cfg = dataclasses.replace(cfg, max_step_ps=cfg.max_step_ps / cfg.convergence_refine)
    coarse = arcs.run_flop_tables(cfg, kit, header, info, pts)
    fine = arcs.run_flop_tables(fine_cfg, kit, header, info, pts)
    worst = 0.0
    for p in pts:
        for kind in ("cell_rise", "cell_fall"):
            rel = np.abs(coarse[p].table(kind) / fine[p].table(kind) - 1.0)
            worst = max(worst, float(rel.max()))
    print(f"step {cfg.max_step_ps} ps against {fine_cfg.max_step_ps} ps: worst delay difference {100 * worst:.4f} %")
    assert worst <= cfg.convergence_delay_rel
