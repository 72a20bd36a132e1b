"""The package's layout: one subpackage per stage, no import circle between its modules.

The import graph is read from the source with ast (every import, at module level or inside a
function, relative imports resolved), so a circle is found without importing anything."""
import ast
from pathlib import Path

import pytest

pytestmark = pytest.mark.unit

SRC = Path(__file__).resolve().parents[1] / "src"
STAGES = ("sim", "devices", "characterise", "calculator", "reference", "liberty", "signoff")


def modules(src: Path, top: str) -> dict[str, Path]:
    """Dotted module name -> its file, for every module of the package top under src."""
    out = {}
    for p in sorted((src / top).rglob("*.py")):
        parts = list(p.relative_to(src).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts = parts[:-1]
        out[".".join(parts)] = p
    return out


def import_graph(src: Path, top: str) -> dict[str, set[str]]:
    """Each module of the package -> the package's modules it imports (anywhere in it)."""
    mods = modules(src, top)
    graph = {}
    for name, path in mods.items():
        package = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
        found = set()
        for n in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(n, ast.ImportFrom):
                if n.level:
                    base = ".".join(package[:len(package) - n.level + 1] + ([n.module] if n.module else []))
                else:
                    base = n.module or ""
                for a in n.names:
                    whole = f"{base}.{a.name}"
                    found.add(whole if whole in mods else base)
            elif isinstance(n, ast.Import):
                found.update(a.name for a in n.names)
        graph[name] = {m for m in found if m in mods and m != name}
    return graph


def circles(graph: dict[str, set[str]]) -> list[list[str]]:
    """The strongly connected parts of more than one module (Tarjan), each sorted."""
    index, low, stack, on, out = {}, {}, [], set(), []

    def visit(v):
        index[v] = low[v] = len(index)
        stack.append(v)
        on.add(v)
        for w in sorted(graph[v]):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            part = []
            while True:
                w = stack.pop()
                on.discard(w)
                part.append(w)
                if w == v:
                    break
            if len(part) > 1:
                out.append(sorted(part))

    for v in sorted(graph):
        if v not in index:
            visit(v)
    return out


def test_no_import_circle():
    graph = import_graph(SRC, "zavsat")
    assert len(graph) > 40, sorted(graph)          # the whole package was read
    assert circles(graph) == []


def packages(graph: dict[str, set[str]], top: str, stages) -> dict[str, set[str]]:
    """The graph between the stages' subpackages (each top-level module a node of its own)."""
    def node(m):
        parts = m.split(".")
        return parts[1] if len(parts) > 1 and parts[1] in stages else m
    out: dict[str, set[str]] = {}
    for m, outs in graph.items():
        out.setdefault(node(m), set()).update(node(o) for o in outs if node(o) != node(m))
    for outs in list(out.values()):
        for o in outs:
            out.setdefault(o, set())
    return out


def test_no_circle_between_the_stages():
    graph = packages(import_graph(SRC, "zavsat"), "zavsat", STAGES)
    assert set(STAGES) <= set(graph)
    assert circles(graph) == []
    # and one that loops through two subpackages is found
    looped = {**graph, "sim": graph["sim"] | {"signoff"}}
    assert circles(looped) != []


def test_each_stage_is_a_subpackage_that_says_what_it_reads_and_writes():
    for stage in STAGES:
        init = SRC / "zavsat" / stage / "__init__.py"
        doc = ast.get_docstring(ast.parse(init.read_text())) or ""
        assert "Reads" in doc and ("writes" in doc or "returns" in doc), stage


def _package(tmp_path, files: dict[str, str]) -> Path:
    for rel, text in files.items():
        p = tmp_path / "pkg" / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return tmp_path


@pytest.mark.parametrize("files, want", [
    # two modules at the top, one importing the other inside a function
    ({"__init__.py": "", "a.py": "from . import b\n", "b.py": "def f():\n    from .a import x\n"},
     [["pkg.a", "pkg.b"]]),
    # across subpackages: relative imports two levels up, and a module imported from its package
    ({"__init__.py": "", "s/__init__.py": "", "s/x.py": "from ..t import y\n",
      "t/__init__.py": "", "t/y.py": "from ..s.x import thing\n"}, [["pkg.s.x", "pkg.t.y"]]),
    # three in a ring, by absolute imports
    ({"__init__.py": "", "a.py": "import pkg.b\n", "b.py": "from pkg.c import z\n", "c.py": "from pkg import a\n"},
     [["pkg.a", "pkg.b", "pkg.c"]]),
    # a chain without a ring; a package importing its own module is no circle
    ({"__init__.py": "from . import a\n", "a.py": "from . import b\n", "b.py": "import os\n"}, []),
])
def test_a_circle_is_found(tmp_path, files, want):
    assert circles(import_graph(_package(tmp_path, files), "pkg")) == want


def test_one_circle_among_clean_modules_is_named_alone(tmp_path):
    files = {"__init__.py": "", **{f"m{i}.py": f"from . import m{i + 1}\n" for i in range(5)}, "m5.py": "",
             "p.py": "from . import q\n", "q.py": "def f():\n    from . import p\n"}
    assert circles(import_graph(_package(tmp_path, files), "pkg")) == [["pkg.p", "pkg.q"]]


def test_an_unreadable_module_fails(tmp_path):
    with pytest.raises(SyntaxError):
        import_graph(_package(tmp_path, {"__init__.py": "", "a.py": "from . import (\n"}), "pkg")
