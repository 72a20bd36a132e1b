"""Liberty function strings read by the reference's own parser, and simulated states held
against them. Reads function strings and simulated states; returns values and
disagreements."""
from __future__ import annotations

import re


# ----------------------------------------------------------------- Liberty function strings

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|*+^()']|[01])")


def evaluate(function: str, values: dict[str, int]) -> int:
    """A Liberty function string at 0/1 pin values: ! and postfix ' (not), & * and
    juxtaposition (and), | + (or), ^ (xor), by precedence not > and > xor > or."""
    text = function.strip().strip('"')
    toks, pos = [], 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            if not text[pos:].strip():
                break
            raise ValueError(f"reference: cannot read function {function!r} at {text[pos:]!r}")
        toks.append(m.group(1))
        pos = m.end()
    k = 0

    def atom():
        nonlocal k
        t = toks[k]
        k += 1
        if t == "!":
            v = 1 - atom()
        elif t == "(":
            v = alt()
            if toks[k] != ")":
                raise ValueError(f"reference: unbalanced parenthesis in {function!r}")
            k += 1
        elif t in ("0", "1"):
            v = int(t)
        elif t in values:
            v = int(values[t])
        else:
            raise ValueError(f"reference: {function!r} names {t!r}, which is not a pin of the cell")
        while k < len(toks) and toks[k] == "'":
            k += 1
            v = 1 - v
        return v

    def conj():
        nonlocal k
        v = atom()
        while k < len(toks) and (toks[k] in ("&", "*") or toks[k] not in ("|", "+", "^", ")")):
            if toks[k] in ("&", "*"):
                k += 1
            v &= atom()
        return v

    def xor():
        nonlocal k
        v = conj()
        while k < len(toks) and toks[k] == "^":
            k += 1
            v ^= conj()
        return v

    def alt():
        nonlocal k
        v = xor()
        while k < len(toks) and toks[k] in ("|", "+"):
            k += 1
            v |= xor()
        return v

    v = alt()
    if k != len(toks):
        raise ValueError(f"reference: trailing text in function {function!r}")
    return v


def function_matches(function: str, inputs: tuple[str, ...], table: dict[tuple, int]) -> bool:
    return all(evaluate(function, dict(zip(inputs, vals))) == y for vals, y in table.items())


def disagreements(functions: dict[str, str], env: dict[str, int], sample: dict, where: str) -> list[str]:
    """The output pins whose written function of the state variables (env) is not the
    simulated value in sample."""
    out = []
    for pin, fn in functions.items():
        want = evaluate(fn, env)
        if want != sample[pin]:
            out.append(f"{where}: simulated {pin} = {sample[pin]}, the written groups say {want}")
    return out
