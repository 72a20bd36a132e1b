"""Yosys maps a small design (a few gates and a flop with an asynchronous active-low
reset) onto a written library alone."""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from ..liberty.reader import read_liberty
from ..sim.runner import render

# ABC's own note on a purely combinational network, not a warning about the library,
# and read_slang's summary line when it found nothing to warn of.
_BENIGN = ('ABC: Warning: The network is combinational', 'Build succeeded: 0 errors, 0 warnings')


class YosysError(RuntimeError):
    pass


@dataclass(frozen=True)
class MapResult:
    cells: dict[str, int]
    netlist: Path
    log: Path


def map_design(liberty: Path, workdir: Path, top: str = "zavsat_map_check") -> MapResult:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    design = resources.files("zavsat").joinpath("data/yosys/zavsat_map_check.v")
    script = render(resources.files("zavsat").joinpath("data/yosys/map.ys.tpl").read_text(),
                    {"design": str(design), "liberty": str(Path(liberty).resolve()), "top": top,
                     "netlist": "mapped.v"})
    (workdir / "map.ys").write_text(script)
    env = dict(os.environ, TMPDIR="/tmp")
    proc = subprocess.run(["yosys", "-q", "-l", "yosys.log", "map.ys"], cwd=workdir, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = (workdir / "yosys.log").read_text(errors="replace") if (workdir / "yosys.log").exists() else ""
    if proc.returncode != 0:
        raise YosysError(f"yosys exited {proc.returncode} on {liberty}:\n"
                         + "\n".join((log + proc.stderr).splitlines()[-20:]))
    warns = [l for l in log.splitlines() if re.search(r"warning", l, re.I) and not l.startswith(_BENIGN[0])
             and l.strip() != _BENIGN[1]]
    if warns:
        raise YosysError(f"yosys warned on {liberty}: {warns[:5]}")
    text = (workdir / "mapped.v").read_text()
    cells: dict[str, int] = {}
    for m in re.finditer(r"^\s*([A-Za-z_\\$][\w$]*)\s+(\\?[\w$.\[\]]+)\s*\($", text, re.M):
        kind = m.group(1)
        if kind == "module":
            continue
        cells[kind] = cells.get(kind, 0) + 1
    lib_cells = {g.name for g in read_liberty(liberty).find("cell")}
    foreign = sorted(set(cells) - lib_cells)
    if foreign:
        raise YosysError(f"mapped netlist uses cells not in {Path(liberty).name}: {foreign}")
    return MapResult(cells, workdir / "mapped.v", workdir / "yosys.log")
