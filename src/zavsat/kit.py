"""The process kit on this machine, resolved from $PDK_ROOT. Nothing is copied from it."""
from __future__ import annotations

import functools
import os
from dataclasses import dataclass, replace
from pathlib import Path


class KitError(RuntimeError):
    """The kit is unknown, missing or incomplete."""


KNOWN_KITS = ("ihp-sg13g2",)


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    # cells characterised from a netlist of the user's choosing (--netlist) in place of the
    # kit's: (cell, file) pairs. The independent reference always reads the kit's netlist.
    netlists: tuple[tuple[str, Path], ...] = ()

    def with_netlist(self, cell: str, path: Path) -> "Kit":
        """This kit with cell characterised from the .subckt of the same name in path."""
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as exc:
            raise KitError(f"netlist {path} for {cell} cannot be read: {exc.strerror}") from None
        _subckt(text, cell, str(path))
        self.cell_subckt(cell)            # a cell the kit does not have is an error too
        return replace(self, netlists=tuple((c, p) for c, p in self.netlists if c != cell) + ((cell, path.resolve()),))

    def netlist_of(self, cell: str) -> Path:
        """The file the cell is characterised from: the user's netlist, or the kit's."""
        return dict(self.netlists).get(cell, self.cell_netlist)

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
        """The cell's subcircuit text: from the user's netlist where one is given, else from
        the kit netlist (error when unknown)."""
        path = self.netlist_of(cell)
        if path != self.cell_netlist:
            return _subckt(_netlist_text(path), cell, str(path))
        text = _netlist_text(self.cell_netlist)
        start = text.find(f".subckt {cell} ")
        if start < 0:
            raise KitError(f"kit {self.name}: unknown cell {cell!r} (not in {self.cell_netlist.name})")
        end = text.find(".ends", start)
        return text[start:end + len(".ends")]

    def cell_pins(self, cell: str) -> list[str]:
        return self.cell_subckt(cell).splitlines()[0].split()[2:]

    def netlist_digest(self, cell: str) -> str:
        """sha256 of the cell's subcircuit as characterised (the kit's or the user's)."""
        import hashlib
        return hashlib.sha256(self.cell_subckt(cell).encode()).hexdigest()

    def netlist_digest_of_kit(self, cell: str) -> str:
        """sha256 of the cell's subcircuit in the kit's own netlist."""
        return replace(self, netlists=()).netlist_digest(cell)

    def instance(self, cell: str) -> tuple[str, str]:
        """(subcircuit name, its definition to put into the deck) of a cell: the kit's cell
        needs none (the deck includes the kit netlist); a user's netlist goes in under a name
        of its own, so that the deck, and so the cache key, carries it."""
        if self.netlist_of(cell) == self.cell_netlist:
            return cell, ""
        lines = self.cell_subckt(cell).splitlines()
        name = f"{cell}__netlist"
        return name, "\n".join([lines[0].replace(f"{cell} ", f"{name} ", 1)] + lines[1:])


def _subckt(text: str, cell: str, where: str) -> str:
    """The .subckt cell ... .ends block of a netlist's text."""
    import re
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise KitError(f"netlist {where} has no .subckt {cell}")
    return m.group(0)


@functools.lru_cache(maxsize=8)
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
