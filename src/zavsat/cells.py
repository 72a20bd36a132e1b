"""Cell logic: Liberty function strings, their evaluation and the timing senses
that follow from them."""
from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from importlib import resources

from .kit import KitError


@dataclass(frozen=True)
class CellInfo:
    name: str
    kind: str                      # "combinational", "flop", "latch" or "clock_gate"
    inputs: tuple[str, ...]
    outputs: dict[str, str]        # pin -> function
    clock: str | None = None
    data: str | None = None
    clear: str | None = None
    ff: dict = field(default_factory=dict)
    timed_outputs: tuple[str, ...] = ()
    preset: str | None = None      # active low
    scan_data: str | None = None
    scan_enable: str | None = None
    enable: str | None = None      # a latch's enable pin, a clock gate's enable pin
    latch: dict = field(default_factory=dict)       # Liberty latch group (state, enable, data_in, clear)
    test: str | None = None        # a clock gate's test (scan) enable pin
    statetable: dict = field(default_factory=dict)  # a clock gate's: inputs, internal, rows
    clock_gating_integrated_cell: str = ""

    @property
    def sequential(self) -> bool:
        return self.kind != "combinational"

    @property
    def enable_active_low(self) -> bool:
        """A latch transparent while its enable is low ("!GATE_N")."""
        return self.latch.get("enable", "").strip().startswith("!")

    @property
    def footprint(self) -> str:
        """The cell's footprint: its name without the library prefix and drive strength."""
        return re.sub(r"_\d+$", "", self.name.split("_", 1)[1])


@dataclass(frozen=True)
class DataPath:
    """One way data reaches a flop's state: the pin captured, the other inputs held, and
    the Liberty condition of its timing groups when a cell has more than one."""
    name: str
    data: str
    side: dict
    when: str = ""
    sdf_cond: str = ""


def data_paths(info: CellInfo) -> list[DataPath]:
    """D (and for a scan flop, SCD with SCE = 1); preset held inactive."""
    held = {info.preset: 1} if info.preset else {}
    if not info.scan_enable:
        return [DataPath("D", info.data, held)]
    se, sd = info.scan_enable, info.scan_data
    return [DataPath("D", info.data, {**held, se: 0, sd: 0}, f"!{se}", f"{se} == 1'b0"),
            DataPath(sd, sd, {**held, se: 1, info.data: 0}, se, f"{se} == 1'b1")]


def load_cells() -> dict[str, CellInfo]:
    raw = tomllib.loads(resources.files("zavsat").joinpath("data/cells.toml").read_text())
    out = {}
    for name, c in raw.items():
        out[name] = CellInfo(name, c["kind"], tuple(c["inputs"]), dict(c["outputs"]),
                             c.get("clock"), c.get("data"), c.get("clear"), dict(c.get("ff", {})),
                             tuple(c.get("timed_outputs", c["outputs"].keys())), c.get("preset"),
                             c.get("scan_data"), c.get("scan_enable"), c.get("enable"), dict(c.get("latch", {})),
                             c.get("test"), dict(c.get("statetable", {})), c.get("clock_gating_integrated_cell", ""))
    return out


def cell_info(name: str) -> CellInfo:
    cells = load_cells()
    if name not in cells:
        raise KitError(f"unknown cell {name!r}: Zavsat knows {', '.join(sorted(cells))}")
    return cells[name]


# ------------------------------------------------------------ Liberty function strings

_TOK = re.compile(r"\s*(?:(?P<id>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!&|*+^()'])|(?P<c>[01]))")


def parse_function(text: str):
    """Parse a Liberty function into a callable on a dict of 0/1 pin values.
    Operators: ! and postfix ' (not), & * and juxtaposition (and), | + (or), ^ (xor)."""
    toks, pos = [], 0
    text = text.strip().strip('"')
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                break
            raise ValueError(f"cannot parse function {text!r} at {text[pos:]!r}")
        toks.append(m.group("id") or m.group("op") or m.group("c"))
        pos = m.end()
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        if i >= len(toks):
            raise ValueError(f"function {text!r} ends early")
        i += 1
        return toks[i - 1]

    def primary():
        t = take()
        if t == "!":
            f = primary()
            node = lambda e, f=f: 1 - f(e)
        elif t == "(":
            node = expr()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {text!r}")
        elif t in ("0", "1"):
            node = lambda e, v=int(t): v
        elif t is not None and re.match(r"[A-Za-z_]", t):
            node = lambda e, n=t: int(e[n])
        else:
            raise ValueError(f"unexpected {t!r} in function {text!r}")
        while peek() == "'":
            take()
            node = lambda e, f=node: 1 - f(e)
        return node

    def term():
        node = primary()
        while peek() in ("&", "*") or (peek() is not None and (peek() in ("!", "(", "0", "1") or
                                                                re.match(r"[A-Za-z_]", peek()))):
            if peek() in ("&", "*"):
                take()
            rhs = primary()
            node = lambda e, a=node, b=rhs: a(e) & b(e)
        return node

    def xterm():
        node = term()
        while peek() == "^":
            take()
            rhs = term()
            node = lambda e, a=node, b=rhs: a(e) ^ b(e)
        return node

    def expr():
        node = xterm()
        while peek() in ("|", "+"):
            take()
            rhs = xterm()
            node = lambda e, a=node, b=rhs: a(e) | b(e)
        return node

    f = expr()
    if i != len(toks):
        raise ValueError(f"trailing tokens in function {text!r}")
    return f


def timing_sense(function: str, pins: tuple[str, ...], pin: str) -> str:
    """positive_unate, negative_unate or non_unate of the output in pin."""
    f = parse_function(function)
    others = [p for p in pins if p != pin]
    up = down = False
    for vals in itertools.product((0, 1), repeat=len(others)):
        e = dict(zip(others, vals))
        lo, hi = f({**e, pin: 0}), f({**e, pin: 1})
        up |= hi > lo
        down |= hi < lo
    if up and down:
        return "non_unate"
    if up:
        return "positive_unate"
    if down:
        return "negative_unate"
    raise ValueError(f"output {function!r} does not depend on {pin}")


def sensitizing(function: str, pins: tuple[str, ...], pin: str) -> dict[str, int]:
    """The first assignment of the other inputs under which pin controls the output."""
    f = parse_function(function)
    others = [p for p in pins if p != pin]
    for vals in itertools.product((1, 0), repeat=len(others)):
        e = dict(zip(others, vals))
        if f({**e, pin: 0}) != f({**e, pin: 1}):
            return e
    raise ValueError(f"output {function!r} does not depend on {pin}")
