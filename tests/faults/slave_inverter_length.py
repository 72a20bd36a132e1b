"""DELIBERATE TEST BUG, applied by tests/test_faults.py to a copy of one cell's netlist in a
run folder; never part of the product, never written into the kit. It multiplies the
channel length of a flop's slave output inverter, the transistors whose drain or source is
the output pin (in sg13g2_dfrbp_1, XN16 and XP16 drive Q: 130 nm become 260 nm). The
held-out gate of the cell's CK->Q arc must fail by value.

    python slave_inverter_length.py KIT_NETLIST CELL PIN OUT [FACTOR]

OUT receives the cell's .subckt alone, with the lengths changed; the names of the changed
transistors are printed.
"""
import re
import sys
from pathlib import Path


def lengthen_output_stage(text: str, cell: str, pin: str, factor: float = 2.0) -> tuple[str, list[str]]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise SystemExit(f"no .subckt {cell} in the netlist")
    lines = m.group(0).splitlines()
    out, changed = [lines[0]], []
    for line in lines[1:]:
        parts = line.split()
        if len(parts) > 5 and parts[0][:1] in "XxMm" and pin in (parts[1], parts[3]):
            line = re.sub(r"\b([lL])=([0-9.eE+-]+)([unUN]?)",
                          lambda k: f"{k.group(1)}={float(k.group(2)) * factor:g}{k.group(3)}", line)
            changed.append(parts[0])
        out.append(line)
    if not changed:
        raise SystemExit(f"no transistor of {cell} drives {pin}")
    return "\n".join(out) + "\n", changed


if __name__ == "__main__":
    src, cell, pin, dst = sys.argv[1:5]
    factor = float(sys.argv[5]) if len(sys.argv) > 5 else 2.0
    text, changed = lengthen_output_stage(Path(src).read_text(), cell, pin, factor)
    Path(dst).write_text(text)
    print(" ".join(changed))
