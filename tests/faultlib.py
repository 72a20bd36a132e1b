"""Planting the deliberate test bugs of tests/faults/ on copies, and running a stage there.

A patch is applied with `git apply` to a copy of src/ in a temporary folder (a patch that no
longer applies fails its test); the copy runs as its own process with PYTHONPATH on it and
the same simulation cache, so it replays every run whose deck the bug does not change."""
from __future__ import annotations

import os
import pickle
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
FIRST_WORDS = "DELIBERATE TEST BUG"


def patched_tree(name: str, dest: Path) -> Path:
    """A copy of src/ (and of the fixtures it reads) with tests/faults/<name>.patch applied;
    its folder."""
    patch = FAULTS / f"{name}.patch"
    assert patch.read_text().startswith(FIRST_WORDS), f"{patch.name} must start with {FIRST_WORDS!r}"
    copy = Path(dest) / f"tree_{name}"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    shutil.copytree(ROOT / "tests" / "fixtures", copy / "tests" / "fixtures")      # the kit spec tables
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(copy.parent))
    r = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=copy, env=env, capture_output=True, text=True)
    assert r.returncode == 0, f"{patch.name} no longer applies to src/: {r.stderr.strip()}"
    return copy


def env_of(copy: Path) -> dict:
    shared = os.environ.get("ZAVSAT_SHARED", str(ROOT.parent / "shared"))
    return dict(os.environ, PYTHONPATH=str(Path(copy) / "src"), ZAVSAT_SHARED=shared, TMPDIR="/tmp")


def run_python(copy: Path, code: str, *args: str, timeout_s: int = 3600) -> subprocess.CompletedProcess:
    """python -c code args, importing zavsat from the copy (it prints the module it ran)."""
    code = "import zavsat, sys\nprint('ZAVSAT_FROM', zavsat.__file__)\n" + code
    r = subprocess.run([sys.executable, "-c", code, *args], cwd=copy, env=env_of(copy), capture_output=True,
                       text=True, timeout=timeout_s)
    if r.returncode == 0:
        assert f"ZAVSAT_FROM {Path(copy) / 'src' / 'zavsat' / '__init__.py'}" in r.stdout, r.stdout[:500]
    return r


def run_zavsat(copy: Path, *args: str, timeout_s: int = 3600) -> subprocess.CompletedProcess:
    """The zavsat command of the copy."""
    return run_python(copy, "from zavsat.cli import main\nsys.exit(main(sys.argv[1:]))", *args,
                      timeout_s=timeout_s)


WRITE = """import pickle
from zavsat.liberty.writer import write_liberty
content, header, kit = pickle.load(open(sys.argv[1], "rb"))
write_liberty(sys.argv[2], content, header, kit)
"""


def write_with(copy: Path, content, header, kit, out: Path) -> Path:
    """The copy's Liberty writer on content (a LibraryContent)."""
    blob = Path(out).with_suffix(".pickle")
    blob.write_bytes(pickle.dumps((content, header, kit)))
    r = run_python(copy, WRITE, str(blob), str(out))
    assert r.returncode == 0, r.stderr[-3000:]
    return Path(out)


def failed_by_value(gates, prefix: str) -> list:
    """The failed gates whose names start with prefix, each with a finite measured value."""
    import math
    return [g for g in gates if not g and g.name.startswith(prefix) and math.isfinite(g.measured)]
