"""Sign-off gates on what flow/run_flow.sh leaves in its build folder.

- DRC: a KLayout report database (.lyrdb) from the kit's run_drc.py; every
  <item> under <items> is one violation marker.
- LVS: the log of the kit's run_lvs.py (run_flow.sh keeps its output as
  lvs.log). run_lvs.py exits 0 on a mismatch, so the verdict is read from the
  text: the layout log's "Congratulations! Netlists match." or "ERROR : Netlists
  don't match", and the "| Status | PASS/FAIL |" row of its summary table.
- Fixture: the routed 6_final.v and 6_final.spef against the committed
  tests/cases/path/zavsat_path.{v,spef}, line by line, except the SPEF's *DATE
  line.

Each function raises SignoffError with a one-line message naming the file when
that file is missing, unreadable or not of the expected kind.
"""
from __future__ import annotations

import difflib
import re
import xml.etree.ElementTree as ET
from pathlib import Path

FIXTURE_V = "zavsat_path.v"
FIXTURE_SPEF = "zavsat_path.spef"
MAX_DIFFS_PER_FILE = 10   # differences listed per file before "... and N more"

_LVS_STATUS = re.compile(r"\|\s*Status\s*\|\s*(\S+)\s*\|")
_LVS_MATCH = "Congratulations! Netlists match."
_LVS_MISMATCH = "Netlists don't match"
_LVS_OUTCOME_PASS = "Comparison mode: PASS (netlists match)."


class SignoffError(RuntimeError):
    """A sign-off input file is missing, unreadable or not what it should be."""


def _read_text(path: Path, what: str) -> str:
    path = Path(path)
    if not path.exists():
        raise SignoffError(f"{what} {path} is missing")
    if not path.is_file():
        raise SignoffError(f"{what} {path} is not a file")
    try:
        return path.read_text(encoding="utf-8", errors="replace")
    except OSError as e:
        raise SignoffError(f"{what} {path} is unreadable: {e.strerror or e}") from None


def drc_violations(path: str | Path) -> int:
    """Number of violation markers (<item> elements) in a KLayout .lyrdb file."""
    path = Path(path)
    text = _read_text(path, "DRC report")
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise SignoffError(f"DRC report {path} is not valid XML: {e}") from None
    if root.tag != "report-database":
        raise SignoffError(f"DRC report {path} is not a KLayout report database (root <{root.tag}>)")
    items = root.find("items")
    if items is None:
        raise SignoffError(f"DRC report {path} has no <items> section")
    return len(items.findall("item"))


def lvs_matches(path: str | Path) -> bool:
    """True when the run_lvs.py log says the layout and schematic netlists match.

    A match needs no "Netlists don't match" line, a "Status | PASS" summary row
    if the log has a summary, and a positive sign (the "Congratulations!" line
    or the summary's PASS outcome). A log with no verdict at all is an error.
    """
    path = Path(path)
    text = _read_text(path, "LVS report")
    statuses = _LVS_STATUS.findall(text)
    status = statuses[-1].upper() if statuses else None
    mismatch = _LVS_MISMATCH in text
    match = _LVS_MATCH in text or _LVS_OUTCOME_PASS in text
    if status is None and not match and not mismatch:
        raise SignoffError(f"LVS report {path} has no verdict (no 'Netlists match', "
                           "'Netlists don't match' or 'Status' line)")
    if mismatch:
        return False
    if status is not None and status != "PASS":
        return False
    return match


def _lines(path: Path, what: str) -> list[str]:
    return _read_text(path, what).splitlines()


def _mask_date(lines: list[str]) -> list[str]:
    # Keep a placeholder so that a missing *DATE line still shows as a difference.
    return ["*DATE <ignored>" if ln.lstrip().startswith("*DATE") else ln for ln in lines]


def _differences(name: str, fixture: list[str], routed: list[str]) -> list[str]:
    out: list[str] = []
    sm = difflib.SequenceMatcher(None, fixture, routed, autojunk=False)
    for tag, i1, i2, j1, j2 in sm.get_opcodes():
        if tag == "equal":
            continue
        n = max(i2 - i1, j2 - j1)
        for k in range(n):
            f = fixture[i1 + k] if i1 + k < i2 else None
            r = routed[j1 + k] if j1 + k < j2 else None
            line = i1 + k + 1 if f is not None else i2 + 1
            if f is not None and r is not None:
                out.append(f"{name} line {line}: fixture {f!r}, routed {r!r}")
            elif f is not None:
                out.append(f"{name} line {line}: fixture {f!r}, missing in routed")
            else:
                out.append(f"{name} after line {i2}: routed has extra {r!r}")
    if len(out) > MAX_DIFFS_PER_FILE:
        out = out[:MAX_DIFFS_PER_FILE] + [f"{name}: ... and {len(out) - MAX_DIFFS_PER_FILE} more differences"]
    return out


def fixture_differences(routed_v: str | Path, routed_spef: str | Path,
                        case_dir: str | Path) -> list[str]:
    """Differences between the routed netlist/SPEF and the committed fixture in
    case_dir (zavsat_path.v, zavsat_path.spef); empty when they are equal apart
    from the SPEF's *DATE line. Each entry names the fixture file and line."""
    case_dir = Path(case_dir)
    fix_v = _lines(case_dir / FIXTURE_V, "fixture netlist")
    fix_spef = _lines(case_dir / FIXTURE_SPEF, "fixture SPEF")
    got_v = _lines(Path(routed_v), "routed netlist")
    got_spef = _lines(Path(routed_spef), "routed SPEF")
    return (_differences(FIXTURE_V, fix_v, got_v)
            + _differences(FIXTURE_SPEF, _mask_date(fix_spef), _mask_date(got_spef)))
