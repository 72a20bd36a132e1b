"""The mutation check's generator (scripts/mutants.py), run on made-up sources and not on its
mutants: --every-site finds each max/min-like name or attribute wherever it stands (a nested
function, a method, a class body, module level, an f-string), names it by the innermost def
or class around it, and leaves alone what is no reference to one (a keyword argument, an
assigned name, a string, a comment)."""
import ast
import importlib.util
import sys
from pathlib import Path

import pytest

pytestmark = pytest.mark.unit

ROOT = Path(__file__).resolve().parents[1]


def _load_script():
    spec = importlib.util.spec_from_file_location("zavsat_mutants_script", ROOT / "scripts" / "mutants.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod          # dataclasses look their module up by name
    spec.loader.exec_module(mod)
    return mod


mutants = _load_script()

SOURCE = '''\
"""max and min in a docstring are no sites."""
import numpy as np

TOP_V = max(1.0, 2.0)                      # module level; max( in a comment is none


def outer(xs):
    def inner(ys):
        return min(ys)                     # a nested function
    return inner(xs) + np.maximum(xs, 0).sum()


class Corner:
    FLOOR = min(3, 4)                      # a class body

    def worst(self, a):
        return a.max() + np.nanmin(a)      # a method: an attribute call, a numpy attribute

    def key(self, rows):
        return max(rows, key=len)


def labelled(a, df):
    text = f"worst at {int(np.argmax(a))}"
    lo = fit(min=0.0, max=1.0)             # keyword arguments: no sites
    idxmin = df.idxmin()                   # an assigned name: no site; the attribute is one
    return text, lo, "max"
'''


def _sites(source=SOURCE, rel="src/zavsat/made_up.py"):
    return mutants.every_site_in(Path(rel), source.encode())


def _rows(sites):
    return [(fn, line, old, new) for fn, line, _a, _b, old, new, _change in sites]


def test_every_site_finds_each_occurrence_and_names_its_scope():
    assert _rows(_sites()) == [
        ("zavsat.made_up.<module>", 4, "max", "min"),
        ("zavsat.made_up.outer.inner", 9, "min", "max"),
        ("zavsat.made_up.outer", 10, "maximum", "minimum"),
        ("zavsat.made_up.Corner", 14, "min", "max"),
        ("zavsat.made_up.Corner.worst", 17, "max", "min"),
        ("zavsat.made_up.Corner.worst", 17, "nanmin", "nanmax"),
        ("zavsat.made_up.Corner.key", 20, "max", "min"),
        ("zavsat.made_up.labelled", 24, "argmax", "argmin"),
        ("zavsat.made_up.labelled", 26, "idxmin", "idxmax"),
    ]


def test_every_site_places_each_change_on_its_own_bytes():
    src = SOURCE.encode()
    sites = _sites()
    changes = [c for *_, c in sites]
    assert any("a.max -> a.min" in c for c in changes)
    assert any("np.maximum -> np.minimum" in c for c in changes)
    assert any("max(..., key=...) -> min(..., key=...)" in c for c in changes)
    for fn, line, a, b, old, new, change in sites:
        assert src[a:b] == old.encode()
        assert src.count(b"\n", 0, a) + 1 == line
        m = mutants.Mutant("E000", fn, "made_up.py", line, a, b, old, new, change)
        ast.parse(m.apply(src))                              # one change, still Python


def test_every_site_finds_none_in_a_source_without_one():
    assert _sites("import numpy as np\n\n\ndef f(x, lo=0):\n    return np.clip(x, a_min=lo, a_max=None)\n") == []


def test_every_site_over_a_tree_numbers_in_file_and_position_order(tmp_path):
    pkg = tmp_path / "src" / "zavsat"
    (pkg / "devices").mkdir(parents=True)
    (pkg / "__init__.py").write_text("")
    (pkg / "b.py").write_text("def f(x):\n    return max(x), min(x)\n")
    (pkg / "devices" / "__init__.py").write_text("LOW = min(1, 2)\n")
    (pkg / "devices" / "a.py").write_text("import numpy as np\n\n\ndef g(v):\n    return np.argmin(v)\n")
    found, notes = mutants.generate_every_site(tmp_path)
    assert [(m.id, m.function, m.file, m.line, m.old) for m in found] == [
        ("E001", "zavsat.b.f", "src/zavsat/b.py", 2, "max"),
        ("E002", "zavsat.b.f", "src/zavsat/b.py", 2, "min"),
        ("E003", "zavsat.devices.<module>", "src/zavsat/devices/__init__.py", 1, "min"),
        ("E004", "zavsat.devices.a.g", "src/zavsat/devices/a.py", 5, "argmin"),
    ]
    assert notes == ["no mutant in src/zavsat/__init__.py: no "
                     f"{'/'.join(sorted(mutants.SWAPS))} in it"]
    for m in found:
        src = (tmp_path / m.file).read_bytes()
        assert m.apply(src) != src


def test_every_site_refuses_a_module_that_does_not_parse(tmp_path):
    pkg = tmp_path / "src" / "zavsat"
    pkg.mkdir(parents=True)
    (pkg / "good.py").write_text("X = max(1, 2)\n")
    (pkg / "garbled.py").write_text("def f(:\n    return min(1)\n")
    with pytest.raises(mutants.BadInput, match="garbled.py: does not parse"):
        mutants.generate_every_site(tmp_path)


def test_every_site_refuses_a_tree_without_modules(tmp_path):
    (tmp_path / "src" / "zavsat").mkdir(parents=True)
    with pytest.raises(mutants.BadInput, match="no modules"):
        mutants.generate_every_site(tmp_path)


def test_every_site_holds_every_listed_swap_of_the_repository():
    """On this tree: both modes apply, and each list-mode swap is one of the every-site ones."""
    listed, _ = mutants.generate(ROOT)
    every, _ = mutants.generate_every_site(ROOT)
    sites = {(m.file, m.start, m.old, m.new) for m in every}
    swaps = [m for m in listed if m.id.startswith("M") and m.old in mutants.SWAPS and m.new == mutants.SWAPS[m.old]]
    assert swaps
    assert [m.change for m in swaps if (m.file, m.start, m.old, m.new) not in sites] == []
    assert len({m.id for m in every}) == len(every)
