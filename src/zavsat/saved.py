"""Saved models (the calculators, devices.json): each file carries a checksum of its content
and the provenance it was built from, and is read only when the checksum matches, as the
simulation cache reads its entries (runner._load_entry).

The checksum is sha256 over a canonical serialisation of everything in the file but the
checksum itself: JSON with sorted keys and no spaces, of the content as read back from the
file (floats keep their shortest round-trip form). A file re-indented or with its keys in
another order reads the same; any changed number, name or key does not."""
from __future__ import annotations

import functools
import hashlib
import json
import os
from pathlib import Path

CHECKSUM = "content_sha256"
FORMAT = "format"
PROVENANCE = "provenance"
ROOT = Path(__file__).resolve().parents[2]


class SavedModelError(ValueError):
    """A saved model file is unreadable, damaged or edited since it was written."""


def canonical(d: dict) -> bytes:
    """The bytes the checksum is taken over: everything but the checksum, keys sorted."""
    body = {k: v for k, v in d.items() if k != CHECKSUM}
    return json.dumps(body, sort_keys=True, separators=(",", ":"), allow_nan=True).encode()


def content_sha256(d: dict) -> str:
    return hashlib.sha256(canonical(d)).hexdigest()


@functools.lru_cache(maxsize=1)
def commit() -> str:
    """The source's commit (12 digits), "+ uncommitted changes" when its tracked files
    differ from it; "none" outside a git checkout. Read-only: git takes no lock."""
    import subprocess
    env = dict(os.environ, GIT_OPTIONAL_LOCKS="0")
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=12", "HEAD"], capture_output=True,
                              text=True, timeout=30, env=env)
        if head.returncode != 0:
            return "none (not a git checkout)"
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, timeout=30, env=env)
    except (OSError, subprocess.SubprocessError):
        return "unknown (git did not run)"
    return head.stdout.strip() + (" + uncommitted changes" if dirty.stdout.strip() else "")


def version() -> str:
    from importlib.metadata import PackageNotFoundError
    from importlib.metadata import version as _version
    try:
        return _version("zavsat")
    except PackageNotFoundError:
        return "unknown"


def config_sha256(cfg) -> str:
    """sha256 of a configuration's content (its TOML as read, keys sorted)."""
    return hashlib.sha256(json.dumps(cfg.raw, sort_keys=True, separators=(",", ":"), default=str).encode()).hexdigest()


def provenance(*, kit=None, cfg=None, cells: tuple[str, ...] = (), **extra) -> dict:
    """What a saved model was built from: the commit and version of the code, and when
    given the kit's name, the netlist file and its subcircuit's sha256 of each cell
    (Kit.netlist_digest, as characterised), and the configuration's sha256."""
    p = {"commit": commit(), "zavsat_version": version()}
    if kit is not None:
        p["kit"] = kit.name
        p["netlists"] = {c: {"file": str(kit.netlist_of(c)), "sha256": kit.netlist_digest(c)} for c in cells}
    if cfg is not None:
        p["config_sha256"] = config_sha256(cfg)
    p.update(extra)
    return p


def write(path: Path, kind: str, content: dict, prov: dict, indent: int | None = None) -> Path:
    """Write content (a dict of JSON values; numpy floats are written as floats) as a saved
    model of kind, with its provenance and checksum. The file is replaced whole: a reader
    never sees it half written."""
    path = Path(path)
    clash = {FORMAT, PROVENANCE, CHECKSUM} & set(content)
    if clash:
        raise ValueError(f"a saved model's content may not hold the key {sorted(clash)[0]!r}")
    d = json.loads(json.dumps({FORMAT: kind, PROVENANCE: prov, **content}, default=float))
    d = {FORMAT: d[FORMAT], CHECKSUM: content_sha256(d), **{k: v for k, v in d.items() if k != FORMAT}}
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(f".{path.name}.{os.getpid()}.part")
    try:
        part.write_text(json.dumps(d, indent=indent))
        os.replace(part, path)
    finally:
        part.unlink(missing_ok=True)
    return path


def read(path: Path, kind: str, what: str, remedy: str = "rebuild it") -> dict:
    """The content of a saved model of kind (what: its name in an error, e.g. "saved
    calculator"; remedy: how to make it anew), checked: a file that cannot be read, is not
    JSON, has no checksum, does not match its checksum or holds another kind is a
    SavedModelError naming the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise SavedModelError(f"{what} {path} cannot be read: {exc.strerror or exc}") from None
    except UnicodeDecodeError:
        raise SavedModelError(f"{what} {path} is damaged: not text; {remedy}") from None
    try:
        d = json.loads(text)
    except ValueError as exc:
        raise SavedModelError(f"{what} {path} is damaged: not JSON ({exc}); {remedy}") from None
    if not isinstance(d, dict):
        raise SavedModelError(f"{what} {path} is damaged: not a JSON object; {remedy}")
    if CHECKSUM not in d:
        raise SavedModelError(f"{what} {path} has no checksum ({CHECKSUM}): written by an older zavsat or "
                              f"edited; {remedy}")
    if d[CHECKSUM] != content_sha256(d):
        raise SavedModelError(f"{what} {path} does not match its checksum: edited or damaged since it was "
                              f"written; {remedy}")
    if d.get(FORMAT) != kind:
        raise SavedModelError(f"{what} {path} holds {d.get(FORMAT)!r}, not {kind!r}")
    return d
