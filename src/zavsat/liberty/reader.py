"""A small reader of Liberty groups: our own files, and the shipped tables as the reference
of the shipped-corner comparison; the comparison of a written file with the committed sample."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


@dataclass
class Group:
    kind: str
    name: str
    attrs: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[str]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        g = self.find(kind, name)
        if len(g) != 1:
            raise KeyError(f"{self.kind} {self.name}: {len(g)} groups {kind} {name or ''}")
        return g[0]


_LTOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def parse_liberty(text: str) -> Group:
    toks = []
    for m in _LTOK.finditer(text):
        if m.group(1) or m.group(4):
            continue
        t = m.group(2) or m.group(3) or m.group(5)
        if t:
            toks.append(t)
    pos = 0

    def group_body(g: Group):
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return
            name = t
            pos += 1
            if toks[pos] == ":":
                pos += 1
                vals = []
                while toks[pos] != ";":
                    vals.append(toks[pos])
                    pos += 1
                pos += 1
                g.attrs[name] = " ".join(vals).strip('"')
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(toks[pos].strip('"'))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = Group(name, ",".join(args))
                    group_body(sub)
                    g.groups.append(sub)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.complex.setdefault(name, []).extend(args)
            else:
                raise ValueError(f"Liberty parse error near {toks[pos - 1:pos + 3]}")

    root = Group("root", "")
    group_body(root)
    return root.one("library")


def read_liberty(path: Path) -> Group:
    return parse_liberty(Path(path).read_text())


def table_values(g: Group) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """index_1, index_2 and values of a table group."""
    i1 = np.array([float(x) for x in g.complex["index_1"][0].split(",")])
    i2 = np.array([float(x) for x in g.complex["index_2"][0].split(",")])
    rows = [[float(x) for x in r.split(",")] for r in g.complex["values"]]
    return i1, i2, np.array(rows)


def arc_group(lib: Group, cell: str, pin: str, related: str) -> Group:
    p = lib.one("cell", cell).one("pin", pin)
    for t in p.find("timing"):
        if t.attrs.get("related_pin") == related and t.attrs.get("timing_type", "combinational") in (
                "rising_edge", "combinational", "falling_edge"):
            return t
    raise KeyError(f"{cell}: no timing arc {related}->{pin}")


def lookup(lib: Group, cell: str, pin: str, related: str, kind: str, slew_ns: float, load_pf: float) -> float:
    """A table entry of the first delay group of related->pin at (slew, load), exactly on
    the grid (table_at)."""
    return table_at(arc_group(lib, cell, pin, related).one(kind), slew_ns, load_pf,
                    f"{cell} {related}->{pin} {kind}")


def table_at(table: Group, slew_ns: float, load_pf: float, what: str) -> float:
    """A table group's entry at (slew, load), exactly on its grid: no interpolation. Its users
    (shipped.shipped_values) ask at index values of the shipped tables; any other (slew, load),
    between or beyond the indices, is a KeyError naming what and the indices (never the
    nearest entry)."""
    i1, i2, v = table_values(table)
    # the nearest index on each axis, accepted only when it is the point asked (rtol 1e-6)
    i = int(np.argmin(np.abs(i1 - slew_ns)))
    j = int(np.argmin(np.abs(i2 - load_pf)))
    if not (np.isclose(i1[i], slew_ns, rtol=1e-6) and np.isclose(i2[j], load_pf, rtol=1e-6)):
        raise KeyError(f"{what}: ({slew_ns}, {load_pf}) is not a table point "
                       f"(index_1 {', '.join(f'{x:g}' for x in i1)}; index_2 {', '.join(f'{x:g}' for x in i2)})")
    return float(v[i, j])


def time_scale_ns(lib: Group) -> float:
    """ns per Liberty time unit of this file."""
    u = lib.attrs["time_unit"].strip('"')
    m = re.match(r"([0-9.]+)\s*([munpf]?)s$", u)
    return float(m.group(1)) * {"": 1e9, "m": 1e6, "u": 1e3, "n": 1.0, "p": 1e-3, "f": 1e-6}[m.group(2)]


def compare_files(sample: Path, written: Path, rtol: float = 1e-4) -> list[str]:
    """Differences between two Liberty files of ours: attributes exactly, table values
    and pin capacitances within rtol (the last printed digit may differ between hosts)."""
    a, b = read_liberty(sample), read_liberty(written)
    diffs: list[str] = []

    def walk(x: Group, y: Group, where: str):
        for k in set(x.attrs) | set(y.attrs):
            u, v = x.attrs.get(k), y.attrs.get(k)
            if u == v:
                continue
            try:
                if np.isclose(float(u), float(v), rtol=rtol, atol=0):
                    continue
            except (TypeError, ValueError):
                pass
            diffs.append(f"{where} {k}: {u!r} != {v!r}")
        for k in set(x.complex) | set(y.complex):
            u, v = x.complex.get(k), y.complex.get(k)
            try:
                nu = np.array([[float(t) for t in s.split(",")] for s in u])
                nv = np.array([[float(t) for t in s.split(",")] for s in v])
                if nu.shape == nv.shape and np.allclose(nu, nv, rtol=rtol, atol=0):
                    continue
            except (TypeError, ValueError, AttributeError):
                if u == v:
                    continue
            diffs.append(f"{where} {k}: {u} != {v}")
        xs = [(g.kind, g.name) for g in x.groups]
        ys = [(g.kind, g.name) for g in y.groups]
        if xs != ys:
            diffs.append(f"{where}: groups {xs} != {ys}")
            return
        for gx, gy in zip(x.groups, y.groups):
            walk(gx, gy, f"{where}/{gx.kind}({gx.name})")

    walk(a, b, f"library({a.name})")
    return diffs
