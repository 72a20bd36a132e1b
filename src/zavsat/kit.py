"""The process kit on this machine, resolved from $PDK_ROOT. Nothing is copied from it."""
from __future__ import annotations

import functools
import os
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    """The kit is unknown, missing or incomplete."""


KNOWN_KITS = ("ihp-sg13g2",)


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def spiceinit(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def models_dir(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def osdi_dir(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "osdi"

    @property
    def stdcell_dir(self) -> Path:
        return self.root / "libs.ref" / "sg13g2_stdcell"

    @property
    def cell_netlist(self) -> Path:
        return self.stdcell_dir / "spice" / "sg13g2_stdcell.spice"

    @property
    def cell_cdl(self) -> Path:
        return self.stdcell_dir / "cdl" / "sg13g2_stdcell.cdl"

    def liberty(self, name: str) -> Path:
        p = self.stdcell_dir / "lib" / name
        if not p.is_file():
            raise KitError(f"kit {self.name}: shipped Liberty {name} not found at {p}")
        return p

    @property
    def source_path(self) -> tuple[Path, ...]:
        """Folders the kit's .spiceinit adds to ngspice's sourcepath."""
        return (self.models_dir, self.stdcell_dir / "spice")

    def env(self) -> dict[str, str]:
        """Environment for ngspice: the kit's .spiceinit reads $PDK_ROOT and $PDK."""
        e = dict(os.environ)
        e["PDK_ROOT"] = str(self.root.parent)
        e["PDK"] = self.name
        e["OMP_NUM_THREADS"] = "1"
        return e

    def cell_subckt(self, cell: str) -> str:
        """The cell's subcircuit text from the kit netlist (error when unknown)."""
        text = _netlist_text(self.cell_netlist)
        start = text.find(f".subckt {cell} ")
        if start < 0:
            raise KitError(f"kit {self.name}: unknown cell {cell!r} (not in {self.cell_netlist.name})")
        end = text.find(".ends", start)
        return text[start:end + len(".ends")]

    def cell_pins(self, cell: str) -> list[str]:
        return self.cell_subckt(cell).splitlines()[0].split()[2:]


@functools.lru_cache(maxsize=4)
def _netlist_text(path: Path) -> str:
    """The kit's cell netlist, read once per process (every deck asks for pin orders)."""
    return path.read_text()


def resolve_kit(name: str = "ihp-sg13g2", pdk_root: str | os.PathLike | None = None) -> Kit:
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit {name!r}: Zavsat knows {', '.join(KNOWN_KITS)}")
    root_env = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root_env:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    root = Path(root_env) / name
    kit = Kit(name, root)
    for p in (kit.spiceinit, kit.models_dir, kit.cell_netlist):
        if not p.exists():
            raise KitError(f"kit {name} at {root} is incomplete: {p} is missing")
    return kit
