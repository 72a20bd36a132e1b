#!/usr/bin/env python3
"""Mutation check of the fast tier: does `pytest -m unit` fail when a worst value, a
least value or an interpolation weight is wrong?

Each mutant is ONE change to the source of one listed function:
  - generated with `ast`: within each function of FUNCTIONS, each occurrence, one at a
    time, of max <-> min, argmax <-> argmin, maximum <-> minimum, nanmax <-> nanmin and
    idxmax <-> idxmin, as a name (the builtins, `max(..., key=...)` among them) or as an
    attribute (np.max, a.max(), np.argmax, df.idxmax, ...);
  - written out in TEXTUAL: (file, function, old text, new text), the old text occurring
    exactly once in that function's source (the interpolation weights swapped, a table
    reversed, an interpolator's method changed).
With --every-site, the listed functions and TEXTUAL give way to every occurrence of those
names and attributes in every module of src/zavsat (every function, method, class body and
module level), one at a time, each mutant named by the innermost def or class around it
(module.Class.method, module.outer.inner) or module.<module>; their ids are E001, ... in
file and position order (M001, ... in the list mode).
A mutant is applied by replacing the bytes of that one occurrence (the rest of the file is
untouched, so line numbers stay). A listed function that does not exist, or a textual
mutant whose old text does not occur exactly once in its function, is bad input: the
script exits 2 with one line naming the entry before running anything.

The repository (src/, tests/ with tests/fixtures, pyproject.toml and the few files the
unit tests read: UNMET.md, .ci/, scripts/, flow/, samples/, reports/) is copied once to a snapshot,
so every run sees the same tree while others edit theirs. The unmutated snapshot runs
first: when it fails its own unit tier, no verdict would mean anything, and the script
exits 2. Then each mutant gets a throw-away copy of the snapshot and runs

    python -m pytest -q -x -m unit -p no:cacheprovider --basetemp=<copy>/basetemp tests

there with PYTHONPATH=<copy>/src (the rest of the environment passed through, with
ZAVSAT_JOBS=1: the copies run side by side already). Verdict by pytest's exit code:
1 killed, 0 survived, any other (2 interrupted, 3 internal error, 4 usage error, 5 no
tests) or a run past --timeout-s broken, reported apart from the killed.

The mutants run side by side, os.cpu_count() of them at once (ZAVSAT_JOBS overrides). One
line per mutant (id, function, change, verdict), then "run N, killed K, survived S,
broken B"; --out writes the same to a file. Exit 0 whatever the verdicts (it is a report),
2 on bad input, 130 on Ctrl-C.

usage: .venv/bin/python scripts/mutants.py [--every-site] [--out FILE] [--only ID|FUNCTION ...]
                                           [--list] [--ignore TESTFILE ...] [--timeout-s S]
"""
from __future__ import annotations

import argparse
import ast
import concurrent.futures
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------ what is mutated

# worst, least and greatest values: (module, qualified name) of each function whose
# max/min-like names are swapped, one occurrence at a time
FUNCTIONS = [
    ("zavsat.gates", "worst_error"),
    ("zavsat.gates", "worst_rel"),
    ("zavsat.gates", "median_rel"),
    ("zavsat.gates", "upper_ratio"),
    ("zavsat.gates", "inside_range"),
    ("zavsat.calculator.heldout", "class_gates"),
    ("zavsat.calculator.heldout", "summary"),
    ("zavsat.library", "heldout_gate"),
    ("zavsat.calculator.scaling", "fit"),
    ("zavsat.devices.physics", "vt_extract"),
    ("zavsat.devices.physics", "swing"),
    ("zavsat.devices.physics", "fit_drive"),
    ("zavsat.devices.physics", "DriveTemperatureModel.params"),    # the joint fit's parameters at T
    ("zavsat.devices.physics", "fit_drive_joint"),
    ("zavsat.devices.playback", "run_playback"),
    ("zavsat.devices.playback", "in_sample_gate"),
    ("zavsat.devices.report", "tables"),
    ("zavsat.calculator.inversion", "inversion_gate"),
    ("zavsat.calculator.inversion", "first_root"),
    ("zavsat.calculator.inversion", "narrow"),
    ("zavsat.calculator.inversion", "probes"),
    ("zavsat.calculator.inversion", "direct_sweep"),
    ("zavsat.characterise.constraints", "bisect_constraints"),
    ("zavsat.characterise.constraints", "halvings"),
    ("zavsat.mainjob", "dcalc_every_arc"),
    ("zavsat.signoff.path", "compare_path"),
    ("zavsat.liberty.entries", "check_entries"),
    ("zavsat.devices.extraction", "extract_point"),
    ("zavsat.devices.tempco", "coefficient"),
    ("zavsat.liberty.reader", "table_at"),           # the table entry: the nearest index, by argmin
    # the judging functions factored out of the stages that run a tool
    ("zavsat.calculator.heldout", "worst_of"),
    ("zavsat.devices.playback", "worst_figures"),
    ("zavsat.mainjob", "dcalc_gate"),
    ("zavsat.mainjob", "every_arc_gate"),
    ("zavsat.mainjob", "path_dcalc_gate"),
    ("zavsat.signoff.path", "path_gate"),
    ("zavsat.signoff.path", "sta_path_delays"),
    ("zavsat.liberty.entries", "table_gates"),
    ("zavsat.liberty.entries", "pin_cap_gates"),
    ("zavsat.signoff.shipped", "shipped_gates"),
    ("zavsat.devices.physics", "vgs_at_current"),
    ("zavsat.devices.physics", "gm_over_id"),
    # range checks and the nearest supply sample
    ("zavsat.devices.model", "DeviceModel._blend"),
    ("zavsat.devices.currents", "CellCurrents.model_width"),
    ("zavsat.devices.sweep", "Sweep.at_supply"),
    ("zavsat.devices.sweep", "parse_session"),          # the largest drain current judged physical
    ("zavsat.devices.spec", "spec_sessions"),           # the shortest length of the Leff sessions
    ("zavsat.library", "path_difference"),                # the greatest difference between a flop's paths
    ("zavsat.library", "worst_path_difference"),        # whether a scan flop's two paths are kept apart
    ("zavsat.reference.constraints", "margin_ns"),
    ("zavsat.characterise.anchors", "middle_supply"),                # the clear supply nearest the predicted crossing
    ("zavsat.calculator.scaling", "fit_ramp"),                  # the ramp constant of least squared residual
]

# interpolations: (file, qualified name of the function, old text, new text)
TEXTUAL = [
    # the setup and hold bisection: a pass moves the failing end, and the failing end returned
    ("src/zavsat/characterise/constraints.py", "bisect_constraints",
     "brackets[t[:3]][1 if verdict(t, r) else 0] = t[3]", "brackets[t[:3]][0 if verdict(t, r) else 1] = t[3]"),
    ("src/zavsat/characterise/constraints.py", "bisect_constraints",
     "return {k: b[1] for k, b in brackets.items()}", "return {k: b[0] for k, b in brackets.items()}"),
    # the inversion's lowest sign change: the highest part of the bracket kept
    ("src/zavsat/calculator/inversion.py", "narrow", "for k in range(len(xs) - 1):", "for k in reversed(range(len(xs) - 1)):"),
    ("src/zavsat/calculator/inversion.py", "first_root", "for k in range(len(vs)):", "for k in reversed(range(len(vs))):"),

    # OpenSTA's bilinear reading of a Liberty table: each axis's two weights swapped
    ("src/zavsat/calculator/scaling.py", "bilinear",
     "fx = (x - xs[i]) / (xs[i + 1] - xs[i])", "fx = (xs[i + 1] - x) / (xs[i + 1] - xs[i])"),
    ("src/zavsat/calculator/scaling.py", "bilinear",
     "fy = (y - ys[j]) / (ys[j + 1] - ys[j])", "fy = (ys[j + 1] - y) / (ys[j + 1] - ys[j])"),
    # the drive model between fitted geometries: the width's, then the length's weights swapped
    ("src/zavsat/devices/model.py", "DeviceModel._blend",
     "iw, fw = _bracket(self.widths_um, w_um)",
     "iw, fw = _bracket(self.widths_um, w_um)[0], 1 - _bracket(self.widths_um, w_um)[1]"),
    ("src/zavsat/devices/model.py", "DeviceModel._blend",
     "il, fl = _bracket(self.lengths_um, l_um)",
     "il, fl = _bracket(self.lengths_um, l_um)[0], 1 - _bracket(self.lengths_um, l_um)[1]"),
    ("src/zavsat/devices/model.py", "_bracket",
     "return k, float((1.0 / x - a) / (b - a))", "return k, float((b - 1.0 / x) / (b - a))"),
    # the current surface: the nearest grid point in place of bilinear, and VGS for VDS
    ("src/zavsat/devices/surface.py", "Surface.current", 'method="linear"', 'method="nearest"'),
    ("src/zavsat/devices/surface.py", "Surface.current",
     "np.column_stack([np.ravel(vgs), np.ravel(vds)])", "np.column_stack([np.ravel(vds), np.ravel(vgs)])"),
    # Ieff against VDD: the table reversed
    ("src/zavsat/devices/currents.py", "IeffTable.at",
     "np.interp(vdd, self.vdd_v, self.ieff_a[temperature_c])",
     "np.interp(vdd, self.vdd_v, self.ieff_a[temperature_c][::-1])"),
    # Ieff between the sweep temperatures: the residual's spline replaced by its straight lines,
    # its end conditions changed, its two weights swapped between two sweeps, the residuals reversed
    ("src/zavsat/devices/currents.py", "residual_spline",
     'return CubicSpline(temps, resid, axis=0, bc_type="not-a-knot")',
     "return lambda t: np.array([np.interp(t, temps, r) for r in resid.reshape(len(temps), -1).T]"
     ").reshape(resid.shape[1:])"),
    ("src/zavsat/devices/currents.py", "residual_spline", 'bc_type="not-a-knot"', 'bc_type="natural"'),
    ("src/zavsat/devices/currents.py", "residual_spline", "return (1 - f) * resid[0] + f * resid[1]",
     "return f * resid[0] + (1 - f) * resid[1]"),
    ("src/zavsat/devices/currents.py", "CellCurrents._spline",
     "spline = residual_spline(temps, resid)", "spline = residual_spline(temps, resid[::-1])"),
    # the slew share's value at zero slew: the line's slope turned, the share taken over v0
    ("src/zavsat/tables.py", "slew_share", "v0 = v[0] - s[0] * (v[1] - v[0]) / (s[1] - s[0])",
     "v0 = v[0] + s[0] * (v[1] - v[0]) / (s[1] - s[0])"),
    ("src/zavsat/tables.py", "slew_share", "return (v[-1] - v0) / v[-1]", "return (v[-1] - v0) / v0"),
    # the conditioning: the calculator's central difference turned, the direct bracket's ends swapped
    ("src/zavsat/calculator/inversion.py", "ratio_slope", "return (g(vdd_v + step_v) - g(vdd_v - step_v)) / (2 * step_v)",
     "return (g(vdd_v - step_v) - g(vdd_v + step_v)) / (2 * step_v)"),
    ("src/zavsat/calculator/inversion.py", "direct_sweep", "out.slopes[(e, tg)] = (gs[hi_k] - gs[lo_k]) / (grid[hi_k] - grid[lo_k])",
     "out.slopes[(e, tg)] = (gs[lo_k] - gs[hi_k]) / (grid[hi_k] - grid[lo_k])"),
    # the ramp term's kink: its softness's sign, its sigmoid's side
    ("src/zavsat/calculator/scaling.py", "ramp_feature_dvt", "return float(-0.5 * (1.0 + np.tanh(over / (2 * RAMP_NPHI_V))) / vdd_v)",
     "return float(-0.5 * (1.0 - np.tanh(over / (2 * RAMP_NPHI_V))) / vdd_v)"),
    # a shipped table entry: its two indices swapped
    ("src/zavsat/liberty/reader.py", "table_at", "return float(v[i, j])", "return float(v[j, i])"),
    # a waveform between samples (the independent checks' np.interp): the samples reversed
    ("src/zavsat/sim/measure.py", "value_at", "np.interp(at, t, np.asarray(v, float))",
     "np.interp(at, t, np.asarray(v, float)[::-1])"),
    # a crossing between two samples: its two weights swapped
    ("src/zavsat/sim/measure.py", "crossings",
     "(level - v[k]) / (v[k + 1] - v[k])", "(v[k + 1] - level) / (v[k + 1] - v[k])"),
    # the reference's pin capacitance and clock-gate peak: the waveform they interpolate reversed
    ("src/zavsat/reference/pin_caps.py", "pin_charge_pf", "measure.value_at(t, i, tt)", "measure.value_at(t, i[::-1], tt)"),
    ("src/zavsat/reference/constraints.py", "gclk_peak", "measure.value_at(t, gclk, [t_r, t_f])",
     "measure.value_at(t, gclk[::-1], [t_r, t_f])"),
]

SWAPS = {"max": "min", "argmax": "argmin", "maximum": "minimum", "nanmax": "nanmin", "idxmax": "idxmin"}
SWAPS.update({v: k for k, v in list(SWAPS.items())})

# what a copy holds: the tests read these beside src/ and tests/
COPIED = ("src", "tests", "pyproject.toml", "UNMET.md", ".ci", "scripts", "flow", "samples", "reports")
IGNORED = shutil.ignore_patterns("__pycache__", "*.pyc", "*.egg-info", ".pytest_cache")

PYTEST_EXIT = {2: "interrupted", 3: "internal error", 4: "usage error", 5: "no tests collected"}


class BadInput(Exception):
    """A listed function or textual mutant that does not apply: one line, exit 2."""


@dataclass
class Mutant:
    id: str
    function: str           # module.qualname
    file: str               # path inside the repository
    line: int
    start: int              # byte offsets of the replaced text in the file
    end: int
    old: str
    new: str
    change: str             # one line for the report

    def apply(self, source: bytes) -> bytes:
        assert source[self.start:self.end] == self.old.encode(), (self.id, source[self.start:self.end])
        return source[:self.start] + self.new.encode() + source[self.end:]


# ------------------------------------------------------------------ finding the functions and occurrences

def module_file(module: str, tree: Path) -> Path:
    rel = Path("src", *module.split("."))
    for p in (rel.with_suffix(".py"), rel / "__init__.py"):
        if (tree / p).is_file():
            return p
    raise BadInput(f"{module}: no such module under {tree / 'src'}")


def find_function(mod: ast.Module, qualname: str):
    """The def of qualname (Class.method, outer.inner) in mod, or None."""
    body, node = mod.body, None
    for part in qualname.split("."):
        node = next((n for n in body if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef))
                     and n.name == part), None)
        if node is None:
            return None
        body = node.body
    return node if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) else None


def line_starts(source: bytes) -> list[int]:
    starts = [0]
    for k, b in enumerate(source):
        if b == 0x0A:
            starts.append(k + 1)
    return starts


def parse(path: Path, source: bytes) -> ast.Module:
    try:
        return ast.parse(source, str(path))
    except SyntaxError as exc:
        raise BadInput(f"{path}: does not parse ({exc.msg}, line {exc.lineno})") from None


def function_span(node, starts: list[int]) -> tuple[int, int]:
    """Byte offsets of a def from its `def` (decorators excluded) to its end (ast offsets are
    UTF-8 byte columns)."""
    return starts[node.lineno - 1] + node.col_offset, starts[node.end_lineno - 1] + node.end_col_offset


def occurrences(fn, source: bytes, starts: list[int]):
    """(line, start, end, old, new, change) of each swappable name or attribute inside fn (a
    def, or a whole module)."""
    found = []
    key_calls = {id(c.func) for c in ast.walk(fn)
                 if isinstance(c, ast.Call) and any(k.arg == "key" for k in c.keywords)}
    for n in ast.walk(fn):
        if isinstance(n, ast.Name) and n.id in SWAPS and isinstance(n.ctx, ast.Load):
            line, a = n.lineno, starts[n.lineno - 1] + n.col_offset
            old, new = n.id, SWAPS[n.id]
            change = (f"{old}(..., key=...) -> {new}(..., key=...)" if id(n) in key_calls
                      else f"{old} -> {new}")
        elif isinstance(n, ast.Attribute) and n.attr in SWAPS:
            line = n.end_lineno
            a = starts[n.end_lineno - 1] + n.end_col_offset - len(n.attr.encode())
            old, new = n.attr, SWAPS[n.attr]
            value = ast.unparse(n.value)
            owner = value if len(value) <= 24 else "..."
            change = f"{owner}.{old} -> {owner}.{new}"
        else:
            continue
        b = a + len(old.encode())
        col = len(source[starts[line - 1]:a].decode()) + 1
        change = f"col {col}: {change}"
        if source[a:b] != old.encode():
            raise BadInput(f"{getattr(fn, 'name', '<module>')} line {line}: the ast places {old!r} at bytes "
                           f"{source[a:b]!r}")
        found.append((line, a, b, old, new, change))
    return sorted(found)


def scopes(mod: ast.Module, starts: list[int]) -> list[tuple[int, int, str]]:
    """(start, end, qualified name) of every def and class in mod, nested ones included, from
    its `def` or `class` keyword (decorators excluded) to its end."""
    out = []

    def visit(body, prefix):
        for n in body:
            if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
                a, b = function_span(n, starts)
                out.append((a, b, prefix + n.name))
                visit(n.body, prefix + n.name + ".")
            else:
                # defs inside if/try/with/for blocks keep the enclosing scope's prefix
                for field in ("body", "orelse", "finalbody", "handlers", "cases"):
                    inner = getattr(n, field, None)
                    if isinstance(inner, list):
                        visit(inner, prefix)
    visit(mod.body, "")
    return out


def innermost(spans: list[tuple[int, int, str]], at: int) -> str:
    """The qualified name of the narrowest def or class holding byte `at`, or <module>."""
    around = [(b - a, q) for a, b, q in spans if a <= at < b]
    return min(around)[1] if around else "<module>"


def module_name(rel: Path) -> str:
    parts = rel.with_suffix("").parts[1:]
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def every_site_in(rel: Path, src: bytes) -> list[tuple[str, int, int, int, str, str, str]]:
    """(function, line, start, end, old, new, change) of every swappable name or attribute in
    one module's source, in position order; function is module.qualname or module.<module>."""
    starts = line_starts(src)
    mod = parse(rel, src)
    spans = scopes(mod, starts)
    module = module_name(rel)
    return [(f"{module}.{innermost(spans, a)}", line, a, b, old, new, change)
            for line, a, b, old, new, change in occurrences(mod, src, starts)]


def generate_every_site(tree: Path) -> tuple[list[Mutant], list[str]]:
    """A mutant at every occurrence in every module of src/zavsat, numbered E001, ... in file
    and position order, and one note per module with none."""
    mutants: list[Mutant] = []
    notes: list[str] = []
    files = sorted(p.relative_to(tree) for p in (tree / "src" / "zavsat").rglob("*.py"))
    if not files:
        raise BadInput(f"no modules under {tree / 'src' / 'zavsat'}")
    for rel in files:
        src = (tree / rel).read_bytes()
        sites = every_site_in(rel, src)
        if not sites:
            notes.append(f"no mutant in {rel}: no {'/'.join(sorted(SWAPS))} in it")
        for function, line, a, b, old, new, change in sites:
            m = Mutant(f"E{len(mutants) + 1:03d}", function, str(rel), line, a, b, old, new, f"{rel}:{line} {change}")
            try:
                ast.parse(m.apply(src))
            except SyntaxError as exc:
                raise BadInput(f"{m.id} ({m.function}: {m.change}): the mutated file does not parse "
                               f"({exc.msg}, line {exc.lineno})") from None
            mutants.append(m)
    return mutants, notes


def generate(tree: Path) -> tuple[list[Mutant], list[str]]:
    """Every mutant, numbered in list order, and a note per listed function with none."""
    mutants: list[Mutant] = []
    notes: list[str] = []
    cache: dict[Path, tuple[bytes, list[int], ast.Module]] = {}

    def load(rel: Path):
        if rel not in cache:
            path = tree / rel
            if not path.is_file():
                raise BadInput(f"{rel}: no such file")
            src = path.read_bytes()
            cache[rel] = (src, line_starts(src), parse(rel, src))
        return cache[rel]

    def add(function, rel, line, a, b, old, new, change):
        mutants.append(Mutant(f"M{len(mutants) + 1:03d}", function, str(rel), line, a, b, old, new,
                              f"{rel}:{line} {change}"))

    for module, qual in FUNCTIONS:
        rel = module_file(module, tree)
        src, starts, mod = load(rel)
        fn = find_function(mod, qual)
        if fn is None:
            raise BadInput(f"FUNCTIONS entry ({module!r}, {qual!r}): no function {qual} in {rel}")
        occ = occurrences(fn, src, starts)
        if not occ:
            notes.append(f"no mutant of {module}.{qual}: no {'/'.join(sorted(SWAPS))} in it")
        for line, a, b, old, new, change in occ:
            add(f"{module}.{qual}", rel, line, a, b, old, new, change)

    for k, (file, qual, old, new) in enumerate(TEXTUAL, 1):
        entry = f"TEXTUAL entry {k} ({file}, {qual}, {old!r})"
        rel = Path(file)
        try:
            src, starts, mod = load(rel)
        except BadInput as exc:
            raise BadInput(f"{entry}: {exc}") from None
        fn = find_function(mod, qual)
        if fn is None:
            raise BadInput(f"{entry}: no function {qual} in {file}")
        if old == new or not old:
            raise BadInput(f"{entry}: the new text must differ from a non-empty old text")
        lo, hi = function_span(fn, starts)
        body = src[lo:hi]
        count = body.count(old.encode())
        if count != 1:
            raise BadInput(f"{entry}: the old text occurs {count} times in {qual}, must be once")
        a = lo + body.index(old.encode())
        line = src.count(b"\n", 0, a) + 1
        module = ".".join(rel.with_suffix("").parts[1:])
        add(f"{module}.{qual}", rel, line, a, a + len(old.encode()), old, new, f"{old!r} -> {new!r}")

    # every mutant must still parse, and be one change only
    for m in mutants:
        src = load(Path(m.file))[0]
        mutated = m.apply(src)
        try:
            ast.parse(mutated)
        except SyntaxError as exc:
            raise BadInput(f"{m.id} ({m.function}: {m.change}): the mutated file does not parse "
                           f"({exc.msg}, line {exc.lineno})") from None
    return mutants, notes


# ------------------------------------------------------------------ running

def copy_tree(src: Path, dest: Path) -> Path:
    dest.mkdir(parents=True)
    for name in COPIED:
        p = src / name
        if p.is_dir():
            shutil.copytree(p, dest / name, ignore=IGNORED, symlinks=True)
        elif p.is_file():
            shutil.copy2(p, dest / name)
    return dest


def environment(copy: Path) -> dict:
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join([str(copy / "src")] + ([env["PYTHONPATH"]] if env.get("PYTHONPATH") else []))
    env["ZAVSAT_JOBS"] = "1"
    env.setdefault("TMPDIR", tempfile.gettempdir())
    return env


RUNNING: dict[int, subprocess.Popen] = {}
STOPPING = threading.Event()


IGNORED_TESTS: list[str] = []      # --ignore: test files left out of every run


def pytest_in(copy: Path, timeout_s: float | None) -> tuple[int | None, str, float]:
    """Exit code (None past the timeout), output and seconds of the unit tier in copy."""
    cmd = [sys.executable, "-m", "pytest", "-q", "-x", "-m", "unit", "-p", "no:cacheprovider",
           f"--basetemp={copy / 'basetemp'}", *(f"--ignore={t}" for t in IGNORED_TESTS), "tests"]
    t0 = time.monotonic()
    proc = subprocess.Popen(cmd, cwd=copy, env=environment(copy), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL, text=True, errors="replace", start_new_session=True)
    RUNNING[proc.pid] = proc
    try:
        out, _ = proc.communicate(timeout=timeout_s)
        rc = proc.returncode
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        out, _ = proc.communicate()
        rc = None
    finally:
        RUNNING.pop(proc.pid, None)
    return rc, out, time.monotonic() - t0


def first_failure(out: str) -> str:
    m = re.search(r"^(?:FAILED|ERROR) (.+?)(?: - .*)?$", out, re.M)
    return m.group(1) if m else ""


def verdict_of(rc: int | None, out: str, timeout_s: float) -> tuple[str, str]:
    if rc == 1:
        return "killed", first_failure(out)
    if rc == 0:
        return "survived", ""
    if rc is None:
        return "broken", f"no end within {timeout_s:.0f} s"
    return "broken", f"pytest exit {rc} ({PYTEST_EXIT.get(rc, 'unknown')})"


def run_mutant(m: Mutant, snapshot: Path, work: Path, timeout_s: float) -> tuple[Mutant, str, str, float]:
    if STOPPING.is_set():
        return m, "broken", "not run (stopped)", 0.0
    copy = copy_tree(snapshot, work / m.id)
    try:
        target = copy / m.file
        target.write_bytes(m.apply(target.read_bytes()))
        rc, out, took = pytest_in(copy, timeout_s)
        verdict, why = verdict_of(rc, out, timeout_s)
        return m, verdict, why, took
    finally:
        shutil.rmtree(copy, ignore_errors=True)


def line_of(m: Mutant, verdict: str, why: str, took: float) -> str:
    tail = f" ({why})" if why else ""
    return f"{m.id}  {m.function}  {m.change}  {verdict}{tail}  [{took:.0f} s]"


def jobs() -> int:
    n = os.environ.get("ZAVSAT_JOBS")
    try:
        return max(1, int(n)) if n else max(1, os.cpu_count() or 1)
    except ValueError:
        raise BadInput(f"ZAVSAT_JOBS={n!r} is not a whole number") from None


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="mutants.py", description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", type=Path, help="write the per-mutant lines and the summary to this file as well")
    ap.add_argument("--only", nargs="+", metavar="ID|FUNCTION",
                    help="run only these mutants: ids (M007) or functions (zavsat.gates.worst_rel); "
                         "every entry of the lists is still checked")
    ap.add_argument("--ignore", action="append", default=[], metavar="TESTFILE",
                    help="leave this test file (tests/test_x.py) out of every run, the unmutated one included")
    ap.add_argument("--every-site", action="store_true",
                    help="mutate every max/min-like occurrence in every module of src/zavsat, one at a time, "
                         "in place of FUNCTIONS and TEXTUAL")
    ap.add_argument("--list", action="store_true", help="print the mutants and run nothing")
    ap.add_argument("--timeout-s", type=float,
                    help="a mutant's run past this is broken (default: 10 times the unmutated run, 120 s at least)")
    a = ap.parse_args(argv)

    work = Path(tempfile.mkdtemp(prefix="zavsat_mutants_"))
    try:
        snapshot = copy_tree(ROOT, work / "snapshot")
        try:
            for t in a.ignore:
                if not (snapshot / t).is_file():
                    raise BadInput(f"--ignore {t}: no such test file")
            IGNORED_TESTS[:] = a.ignore
            n_jobs = jobs()
            mutants, notes = (generate_every_site if a.every_site else generate)(snapshot)
            if a.only:
                unknown = [x for x in a.only if not any(x in (m.id, m.function) for m in mutants)]
                if unknown:
                    raise BadInput(f"--only {' '.join(unknown)}: no such mutant id or function with mutants")
                mutants = [m for m in mutants if m.id in a.only or m.function in a.only]
        except BadInput as exc:
            print(f"mutants.py: {exc}", file=sys.stderr)
            return 2
        if a.list:
            for m in mutants:
                print(f"{m.id}  {m.function}  {m.change}")
            for n in notes:
                print(n)
            return 0

        unmutated = copy_tree(snapshot, work / "unmutated")
        where = subprocess.run([sys.executable, "-c", "import zavsat; print(zavsat.__file__)"], cwd=unmutated,
                               env=environment(unmutated), capture_output=True, text=True)
        if where.returncode != 0 or not where.stdout.strip().startswith(str(unmutated / "src")):
            print(f"mutants.py: with PYTHONPATH on the copy, zavsat is imported from "
                  f"{where.stdout.strip() or where.stderr.strip()[-500:]}, not from the copy", file=sys.stderr)
            return 2
        rc, out, base_s = pytest_in(unmutated, a.timeout_s)
        if rc != 0:
            print(f"mutants.py: the unmutated tree fails its unit tier (pytest exit {rc}), so no verdict would "
                  f"mean anything:\n{out[-3000:]}", file=sys.stderr)
            return 2
        shutil.rmtree(work / "unmutated", ignore_errors=True)
        timeout_s = a.timeout_s or max(120.0, 10 * base_s)
        print(f"unmutated unit tier: passed in {base_s:.0f} s; {len(mutants)} mutants, {n_jobs} at once, "
              f"{timeout_s:.0f} s each at most", flush=True)

        results: dict[str, tuple] = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=n_jobs) as pool:
            futs = [pool.submit(run_mutant, m, snapshot, work, timeout_s) for m in mutants]
            try:
                for f in concurrent.futures.as_completed(futs):
                    m, verdict, why, took = f.result()
                    results[m.id] = (m, verdict, why, took)
                    print(line_of(m, verdict, why, took), flush=True)
            except KeyboardInterrupt:
                STOPPING.set()
                for f in futs:
                    f.cancel()
                for proc in list(RUNNING.values()):
                    try:
                        os.killpg(proc.pid, signal.SIGKILL)
                    except ProcessLookupError:
                        pass
                print("mutants.py: interrupted", file=sys.stderr)
                return 130

        rows = [results[m.id] for m in mutants]
        count = {v: sum(1 for r in rows if r[1] == v) for v in ("killed", "survived", "broken")}
        summary = (f"run {len(rows)}, killed {count['killed']}, survived {count['survived']}, "
                   f"broken {count['broken']}")
        print(summary)
        if a.out:
            a.out.parent.mkdir(parents=True, exist_ok=True)
            a.out.write_text("\n".join([line_of(*r) for r in rows] + notes + [summary]) + "\n")
        return 0
    finally:
        shutil.rmtree(work, ignore_errors=True)


if __name__ == "__main__":
    sys.exit(main())
