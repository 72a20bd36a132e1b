"""OpenSTA as a subprocess: reading checks, delay calculation along a path, path
arrivals, SDF writing and reading.

Each run writes ``vars.tcl`` (``set name {value}`` lines) into its work folder and
runs one script of ``zavsat/tcl`` there with ``sta -no_init -no_splash -exit``. The
scripts print ``ZAVSAT ...`` marker lines around the OpenSTA reports that the
parsers below read. Any ``Warning`` or ``Error`` line in OpenSTA's output is an
error here: every Liberty, Verilog, SPEF, SDC and SDF file must read cleanly.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from typing import Iterable, Sequence

STA_TIMEOUT_S = 600
DIGITS = 6


class StaError(RuntimeError):
    """OpenSTA failed, warned, or printed something the parsers cannot read."""


# ------------------------------------------------------------------ running

def sta_executable() -> str:
    exe = shutil.which("sta")
    if not exe:
        raise StaError("OpenSTA ('sta') is not on PATH")
    return exe


def tcl_script(name: str) -> Path:
    p = Path(str(resources.files("zavsat.signoff").joinpath(f"tcl/{name}")))
    if not p.is_file():
        raise StaError(f"no Tcl script {name!r} in zavsat/signoff/tcl")
    return p


def tcl_word(value) -> str:
    """One Tcl word in braces: a str/Path/number, a bool as 0/1, None as empty."""
    if value is None:
        text = ""
    elif isinstance(value, bool):
        text = "1" if value else "0"
    elif isinstance(value, (list, tuple)):
        return "{" + " ".join(tcl_word(v) for v in value) + "}"
    else:
        text = str(value)
    if any(c in text for c in "{}\\\n"):
        raise StaError(f"value {text!r} cannot be passed to Tcl (braces, backslash or newline)")
    return "{" + text + "}"


def vars_text(variables: dict) -> str:
    lines = ["# written by zavsat.sta"]
    for name, value in variables.items():
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise StaError(f"bad Tcl variable name {name!r}")
        lines.append(f"set {name} {tcl_word(value)}")
    return "\n".join(lines) + "\n"


_PROBLEM = re.compile(r"^\s*(Warning|Error)\b.*$", re.M)


def problems(output: str) -> list[str]:
    """OpenSTA's Warning and Error lines, each with the file being read when it came."""
    out, step = [], "start"
    for line in output.splitlines():
        if line.startswith("ZAVSAT step "):
            step = line[len("ZAVSAT step "):].strip()
        elif _PROBLEM.match(line):
            out.append(f"[{step}] {line.strip()}")
    return out


def tail(text: str, n: int = 30) -> str:
    return "\n".join(text.splitlines()[-n:])


def run_sta(script: str, variables: dict, workdir: Path) -> str:
    """Run zavsat/signoff/tcl/<script> in workdir with the given Tcl variables; return stdout.

    Raises StaError when sta exits non-zero or prints any Warning or Error line.
    The output is also kept in workdir/<script stem>.log.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "vars.tcl").write_text(vars_text(variables))
    path = tcl_script(script)
    cmd = [sta_executable(), "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)]
    try:
        proc = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise StaError(f"sta {script} ran longer than {STA_TIMEOUT_S} s in {workdir}") from exc
    output = proc.stdout + (("\n" + proc.stderr) if proc.stderr else "")
    (workdir / f"{Path(script).stem}.log").write_text(output)
    if proc.returncode != 0:
        raise StaError(f"sta {script} exited {proc.returncode} in {workdir}:\n{tail(output)}")
    bad = problems(output)
    if bad:
        shown = "\n  ".join(bad[:20]) + (f"\n  ... and {len(bad) - 20} more" if len(bad) > 20 else "")
        raise StaError(f"sta {script} printed {len(bad)} warning/error line(s) in {workdir}:\n  {shown}")
    return output


def design_vars(liberties: Sequence[Path] | Path, verilog=None, top=None, spef=None, sdc=None,
                sdf=None, propagated_clock: bool = False) -> dict:
    libs = [liberties] if isinstance(liberties, (str, Path)) else list(liberties)
    if not libs:
        raise StaError("no Liberty file given")
    for f in libs + [verilog, spef, sdc, sdf]:
        if f is not None and not Path(f).is_file():
            raise StaError(f"input file {f} does not exist")
    if verilog is not None and not top:
        raise StaError("a Verilog netlist needs its top module name")
    res = lambda f: "" if f is None else str(Path(f).resolve())  # noqa: E731
    from ..config import load_config
    d = load_config().derates    # the spec's timing derates, applied after the SDC
    return {"liberties": [res(f) for f in libs], "verilog": res(verilog), "top": top or "",
            "spef": res(spef), "sdc": res(sdc), "sdf": res(sdf),
            "propagated_clock": bool(propagated_clock), "digits": DIGITS,
            "timing_derate_early": float(d["timing_derate_early"]),
            "timing_derate_late": float(d["timing_derate_late"])}


def _expect(output: str, marker: str, script: str) -> None:
    if marker not in output:
        raise StaError(f"sta {script} did not finish (no {marker!r}):\n{tail(output)}")


# ------------------------------------------------------------------ reading

def read_liberty_check(liberty: Path, workdir: Path) -> str:
    """Read one Liberty alone; any warning raises."""
    out = run_sta("read_check.tcl", design_vars([liberty]), workdir)
    _expect(out, "ZAVSAT read_ok", "read_check.tcl")
    return out


def read_check(liberties, verilog, top, spef=None, sdc=None, sdf=None, *, workdir: Path,
               propagated_clock: bool = False) -> str:
    """Read the Liberties, Verilog, SPEF, SDC and SDF, link; any warning raises."""
    out = run_sta("read_check.tcl",
                  design_vars(liberties, verilog, top, spef, sdc, sdf, propagated_clock), workdir)
    _expect(out, "ZAVSAT read_ok", "read_check.tcl")
    return out


# ------------------------------------------------------------------ delay calculation

@dataclass(frozen=True)
class DcalcArc:
    """One edge of one cell arc as OpenSTA's delay calculator looked it up.

    load_pf is the capacitance the tables were read at (the effective capacitance
    Ceff when the net has parasitics); slew_out_ns is the table's output slew,
    driver_slew_ns the slew OpenSTA propagates from the driver (its waveform fit,
    when it prints one)."""
    cell: str
    instance: str
    from_pin: str        # the cell's pin name (e.g. "A"); the instance pin is instance/from_pin
    to_pin: str          # the cell's output pin name (e.g. "X")
    edge: str            # rise or fall of the output (to_pin)
    slew_in_ns: float
    load_pf: float
    delay_ns: float
    slew_out_ns: float
    driver_slew_ns: float | None = None
    from_edge: str = ""  # rise or fall of the input


_EDGE = {"^": "rise", "v": "fall"}
_ARC_HEAD = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$")
_AXIS = re.compile(r"^[-|]+\s+([A-Za-z_]+)\s*=\s*([-+0-9.eE]+)\s*$")
_AXIS_START = re.compile(r"^[-|]+\s+[A-Za-z_]+\s*=")
_KEYVAL = re.compile(r"^(Delay|Slew|Driver waveform slew|Table value)\s*=\s*([-+0-9.eE]+)\s*$")
_KEY_START = re.compile(r"^(Delay|Slew|Driver waveform slew|Table value)\s*=")
_CEFF = re.compile(r"Ceff\s*=\s*([-+0-9.eE]+)")
SLEW_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXES = ("total_output_net_capacitance",)


def _number(text: str, what: str) -> float:
    """A number OpenSTA printed; a text that is not one (e.g. '1.2.3', '1e') raises StaError."""
    try:
        return float(text)
    except ValueError:
        raise StaError(f"{what}: {text!r} is not a number") from None


def _parse_edge_block(lines: list[str], where: str) -> dict:
    """One 'A ^ -> Y v' block: the delay table's axes, Delay, Slew, driver slew.

    A table axis line or a 'Delay =', 'Slew =', 'Driver waveform slew =' or 'Table
    value =' line whose number cannot be read raises StaError, and so does a second
    'Delay =', 'Slew =' or 'Driver waveform slew =' line (the block of an arc whose
    head line was not read)."""
    axes_delay: dict[str, float] = {}
    axes: dict[str, float] = {}
    vals: dict[str, float] = {}
    ceff = None
    for line in lines:
        s = line.strip()
        m = _AXIS.match(s)
        if m:
            axes[m.group(1)] = _number(m.group(2), f"report_dcalc for {where}, axis {m.group(1)}")
            continue
        if _AXIS_START.match(s):
            raise StaError(f"report_dcalc for {where}: unreadable table axis line {s!r}")
        m = _KEYVAL.match(s)
        if m:
            key = m.group(1)
            value = _number(m.group(2), f"report_dcalc for {where}, {key}")
            if key == "Delay" and "Delay" not in vals:
                axes_delay = dict(axes)
            if key != "Table value":
                if key in vals:
                    raise StaError(f"report_dcalc for {where}: a second '{key} =' line (an arc head "
                                   "line not read?)")
                vals[key] = value
            if key in ("Delay", "Slew"):
                axes = {}   # the next table's axes follow
            continue
        if _KEY_START.match(s):
            raise StaError(f"report_dcalc for {where}: unreadable line {s!r}")
        m = _CEFF.search(s)
        if m and ceff is None:
            ceff = _number(m.group(1), f"report_dcalc for {where}, Ceff")
    if "Delay" not in vals or "Slew" not in vals:
        raise StaError(f"report_dcalc for {where}: no 'Delay =' or 'Slew =' line")
    slew_in = next((axes_delay[a] for a in SLEW_AXES if a in axes_delay), None)
    load = next((axes_delay[a] for a in LOAD_AXES if a in axes_delay), None)
    if load is None:
        load = ceff
    if slew_in is None or load is None:
        raise StaError(f"report_dcalc for {where}: the delay table's input slew or load "
                       f"axis is missing (axes {sorted(axes_delay)})")
    return {"slew_in_ns": slew_in, "load_pf": load, "delay_ns": vals["Delay"],
            "slew_out_ns": vals["Slew"], "driver_slew_ns": vals.get("Driver waveform slew")}


def parse_dcalc_report(text: str, instance: str, cell: str, from_pin: str, to_pin: str) -> list[DcalcArc]:
    """The edges of one report_dcalc text (one timing arc set, both edges).
    from_pin and to_pin may be instance pins (inst/A); the arcs keep the cell's pin names.
    An arc head line ('A ^ -> Y v') of other pins than from_pin and to_pin, or a line
    with '->' that is no arc head, raises StaError."""
    arcs: list[DcalcArc] = []
    head, block = None, []
    want = (from_pin.rsplit("/", 1)[-1], to_pin.rsplit("/", 1)[-1])

    def flush():
        if head is None:
            return
        where = f"{from_pin} {head[1]} -> {to_pin} {head[3]}"
        d = _parse_edge_block(block, where)
        arcs.append(DcalcArc(cell, instance, want[0], want[1], _EDGE[head[3]], from_edge=_EDGE[head[1]], **d))

    for line in text.splitlines():
        m = _ARC_HEAD.match(line.strip())
        if m:
            flush()
            head, block = m.groups(), []
            if (head[0], head[2]) != want:
                raise StaError(f"report_dcalc -from {from_pin} -to {to_pin} printed the arc {line.strip()!r}")
        elif "->" in line:
            raise StaError(f"report_dcalc -from {from_pin} -to {to_pin}: unreadable arc line {line.strip()!r}")
        elif head is not None:
            block.append(line)
    flush()
    return arcs


def parse_dcalc(output: str) -> list[DcalcArc]:
    """All 'ZAVSAT dcalc_begin ... ZAVSAT dcalc_end' sections of dcalc.tcl's output. A
    section without its end marker (at the end or before the next begin), an end marker
    without a begin and a section with no arc raise StaError."""
    arcs: list[DcalcArc] = []
    cur, body = None, []
    for line in output.splitlines():
        if line.startswith("ZAVSAT dcalc_begin"):
            parts = line.split()
            if len(parts) != 6:
                raise StaError(f"bad marker line {line!r}")
            if cur is not None:
                raise StaError(f"the report_dcalc section of {' '.join(cur)} has no end marker")
            cur, body = parts[2:], []
        elif line.startswith("ZAVSAT dcalc_end"):
            if cur is None:
                raise StaError("'ZAVSAT dcalc_end' without a begin")
            inst, cell, a, b = cur
            got = parse_dcalc_report("\n".join(body), inst, cell, a, b)
            if not got:
                raise StaError(f"report_dcalc -from {a} -to {b} printed no arc")
            arcs.extend(got)
            cur = None
        elif cur is not None:
            body.append(line)
    if cur is not None:
        raise StaError("a report_dcalc section has no end marker")
    return arcs


def path_dcalc(liberties, verilog, top, spef, sdc, workdir: Path, *, from_pin: str = "ff1/CLK",
               to_pin: str = "ff2/D", propagated_clock: bool = True) -> list[DcalcArc]:
    """report_dcalc of every cell arc along the worst paths from_pin -> to_pin (both
    edges at to_pin) and along the launch and capture clock paths."""
    v = design_vars(liberties, verilog, top, spef, sdc, None, propagated_clock)
    v.update(from_pin=from_pin, to_pin=to_pin)
    out = run_sta("dcalc.tcl", v, workdir)
    _expect(out, "ZAVSAT dcalc_done", "dcalc.tcl")
    arcs = parse_dcalc(out)
    if not arcs:
        raise StaError(f"no cell arc found between {from_pin} and {to_pin}")
    return arcs


# ------------------------------------------------------------------ path arrivals

@dataclass(frozen=True)
class PathArrival:
    """One OpenSTA path from_pin -> to_pin: arrivals in ns at both ends."""
    path_delay: str      # max or min
    edge: str            # rise or fall at to_pin
    from_pin: str
    to_pin: str
    from_edge: str       # rise or fall at from_pin
    clock_arrival_ns: float
    data_arrival_ns: float

    @property
    def delay_ns(self) -> float:
        return self.data_arrival_ns - self.clock_arrival_ns


_POINT = re.compile(r"^\s*(?:[-+0-9.eE]+\s+)*?([-+0-9.eE]+)\s+([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$")
_DATA_ARRIVAL = re.compile(r"^\s*([-+0-9.eE]+)\s+data arrival time\s*$")


def parse_checks_report(text: str, from_pin: str, to_pin: str) -> tuple[float, str, float]:
    """(time, edge, data arrival) from a report_checks path text: the first point on
    from_pin and the 'data arrival time' (which must equal the last point on to_pin).
    A number that cannot be read raises StaError."""
    clock = edge = data = last_to = None
    for line in text.splitlines():
        m = _DATA_ARRIVAL.match(line)
        if m:
            data = _number(m.group(1), "report_checks data arrival time")
            break
        m = _POINT.match(line)
        if not m:
            continue
        t, e, pin = _number(m.group(1), f"report_checks point {line.strip()!r}"), _EDGE[m.group(2)], m.group(3)
        if pin == from_pin and clock is None:
            clock, edge = t, e
        if pin == to_pin:
            last_to = t
    if clock is None or data is None or last_to is None:
        raise StaError(f"report_checks text names no {from_pin} point, no {to_pin} point or "
                       f"no data arrival time")
    if abs(last_to - data) > 1e-6 + 1e-6 * abs(data):
        raise StaError(f"report_checks: arrival at {to_pin} {last_to} differs from the "
                       f"data arrival time {data}")
    return clock, edge, data


def parse_arrivals(output: str, from_pin: str, to_pin: str) -> list[PathArrival]:
    """The paths of arrival.tcl's report sections. A section without its end marker (at
    the end or before the next begin), an end marker without a begin and a second
    section of the same path delay and edge raise StaError."""
    out: list[PathArrival] = []
    cur, body = None, []
    for line in output.splitlines():
        if line.startswith("ZAVSAT arrival_begin"):
            parts = line.split()
            m = re.fullmatch(r"data_arrival_s=([-+0-9.eE]+)", parts[4]) if len(parts) == 5 else None
            if not m or parts[2] not in ("max", "min") or parts[3] not in ("rise", "fall"):
                raise StaError(f"bad marker line {line!r}")
            if cur is not None:
                raise StaError(f"the report_checks section of {cur[0]} {cur[1]} has no end marker")
            if any((a.path_delay, a.edge) == (parts[2], parts[3]) for a in out):
                raise StaError(f"two report_checks sections of {parts[2]} {parts[3]}")
            cur, body = (parts[2], parts[3], _number(m.group(1), f"marker line {line!r}") * 1e9), []
        elif line.startswith("ZAVSAT arrival_end"):
            if cur is None:
                raise StaError("'ZAVSAT arrival_end' without a begin")
            mm, rf, api_ns = cur
            clock, fedge, data = parse_checks_report("\n".join(body), from_pin, to_pin)
            if abs(api_ns - data) > 2e-5 + 1e-4 * abs(data):
                raise StaError(f"{mm} {rf}: reported data arrival {data} ns differs from "
                               f"OpenSTA's path object {api_ns} ns")
            out.append(PathArrival(mm, rf, from_pin, to_pin, fedge, clock, data))
            cur = None
        elif cur is not None:
            body.append(line)
    if cur is not None:
        raise StaError("a report_checks section has no end marker")
    return out


def path_arrival(liberties, verilog, top, spef, sdc, workdir: Path, *, from_pin: str = "ff1/CLK",
                 to_pin: str = "ff2/D", sdf=None, propagated_clock: bool = True) -> list[PathArrival]:
    """OpenSTA's clock arrival at from_pin and data arrival at to_pin, max and min,
    for to_pin rising and falling. OpenSTA's path delay is PathArrival.delay_ns."""
    v = design_vars(liberties, verilog, top, spef, sdc, sdf, propagated_clock)
    v.update(from_pin=from_pin, to_pin=to_pin)
    out = run_sta("arrival.tcl", v, workdir)
    _expect(out, "ZAVSAT arrival_done", "arrival.tcl")
    arr = parse_arrivals(out, from_pin, to_pin)
    if not arr:
        raise StaError(f"no timing path from {from_pin} to {to_pin}")
    return arr


def arrival_of(arrivals: Iterable[PathArrival], path_delay: str, edge: str) -> PathArrival:
    for a in arrivals:
        if a.path_delay == path_delay and a.edge == edge:
            return a
    raise StaError(f"no {path_delay} path ending {edge}")


# ------------------------------------------------------------------ SDF

def write_sdf(liberties, verilog, top, spef, sdc, sdf_out: Path, workdir: Path, *,
              propagated_clock: bool = True) -> Path:
    """Write OpenSTA's delays (from the Liberties and the SPEF) to sdf_out."""
    sdf_out = Path(sdf_out).resolve()
    v = design_vars(liberties, verilog, top, spef, sdc, None, propagated_clock)
    v["sdf_out"] = str(sdf_out)
    out = run_sta("write_sdf.tcl", v, workdir)
    _expect(out, "ZAVSAT sdf_written", "write_sdf.tcl")
    if not sdf_out.is_file() or sdf_out.stat().st_size == 0:
        raise StaError(f"write_sdf wrote nothing to {sdf_out}")
    return sdf_out


def read_sdf_check(liberties, verilog, top, spef, sdc, sdf, workdir: Path) -> str:
    """Read an SDF back in a fresh session (with the SPEF and SDC when given, None
    to leave one out); any warning raises."""
    if sdf is None:
        raise StaError("read_sdf_check needs an SDF file")
    return read_check(liberties, verilog, top, spef, sdc, sdf, workdir=workdir)


# ------------------------------------------------------------------ every arc of every cell

def dcalc_netlist(cells, folder: Path, slews_ns: Sequence[float], loads_pf: Sequence[float]):
    """A netlist that instantiates every given cell (CellData) once, each input driven from
    a port of its own and each output loaded by a port of its own, with an SDC that puts
    the k-th off-grid slew and load on them. Returns (verilog, sdc, arcs), arcs as
    (instance, from_pin, to_pin)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ports, body, sdc, arcs = [], [], [], []
    for k, cd in enumerate(cells):
        inst, conns = f"u{k}", []
        for pin in cd.info.inputs:
            port = f"i{k}_{pin.lower()}"
            ports.append(f"  input {port};")
            conns.append(f".{pin}({port})")
            sdc.append(f"set_input_transition {slews_ns[k % len(slews_ns)]} [get_ports {port}]")
        for pin in cd.info.outputs:
            port = f"o{k}_{pin.lower()}"
            ports.append(f"  output {port};")
            conns.append(f".{pin}({port})")
            sdc.append(f"set_load {loads_pf[k % len(loads_pf)]} [get_ports {port}]")
        body.append(f"  {cd.info.name} {inst} ({', '.join(conns)});")
        arcs += sorted({(inst, a.related_pin, a.pin) for a in cd.arcs})
    names = [p.split()[-1].rstrip(";") for p in ports]
    verilog = folder / "zavsat_cells.v"
    verilog.write_text("module zavsat_cells (" + ", ".join(names) + ");\n" + "\n".join(ports) + "\n"
                       + "\n".join(body) + "\nendmodule\n")
    sdc_path = folder / "zavsat_cells.sdc"
    sdc_path.write_text("set_cmd_units -time ns -capacitance pF\n" + "\n".join(sdc) + "\n")
    return verilog, sdc_path, arcs


def cells_dcalc(liberties, verilog, top, sdc, arcs, workdir: Path) -> list[DcalcArc]:
    """report_dcalc of each named arc (instance, from_pin, to_pin)."""
    v = design_vars(liberties, verilog, top, None, sdc)
    v["arcs"] = [list(a) for a in arcs]
    out = run_sta("dcalc_arcs.tcl", v, workdir)
    _expect(out, "ZAVSAT dcalc_done", "dcalc_arcs.tcl")
    return parse_dcalc(out)


# ------------------------------------------------------------------ clock gating

@dataclass(frozen=True)
class GatingCheck:
    """One report_checks path that ends on a clock gate's enable as a clock-gating check."""
    path_delay: str      # max (setup) or min (hold)
    endpoint: str        # OpenSTA's endpoint line
    check: str           # "library setup time" or "library hold time"
    value_ns: float
    slack_ns: float

    def line(self) -> str:
        return f"{self.path_delay}: {self.endpoint}, {self.check} {self.value_ns:g} ns, slack {self.slack_ns:g} ns"


def clock_gating_netlist(folder: Path, flop: str, gate_cell: str) -> tuple[Path, str]:
    """A flop (ff) whose clock is gated through gate_cell (icg), the gate's enable driven by
    a second flop (ffe) on the ungated clock, its test enable tied low."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    v = folder / "zavsat_gating.v"
    v.write_text("module zavsat_gating (clk, d, rst_n, q);\n  input clk, d, rst_n;\n  output q;\n"
                 "  wire gclk, en;\n"
                 f"  {flop} ffe (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(en));\n"
                 f"  {gate_cell} icg (.CLK(clk), .GATE(en), .SCE(1'b0), .GCLK(gclk));\n"
                 f"  {flop} ff (.CLK(gclk), .D(d), .RESET_B(rst_n), .Q(q));\n"
                 "endmodule\n")
    return v, "icg/GATE"


_GATING_END = re.compile(r"^Endpoint:\s*(.*clock gating-check end-point.*)$")
_LIB_CHECK = re.compile(r"^\s*([-+0-9.eE]+)\s+[-+0-9.eE]+\s+(library (?:setup|hold) time)\s*$")
_SLACK = re.compile(r"^\s*([-+0-9.eE]+)\s+slack\b")


def parse_gating(output: str) -> list[GatingCheck]:
    """The clock-gating checks of clock_gating.tcl's report sections (none when OpenSTA
    timed the enable as anything else, or printed no library setup or hold time). A
    section without its end marker (at the end or before the next begin), an end marker
    without a begin and a number that cannot be read raise StaError."""
    found, cur, body = [], None, []
    for line in output.splitlines():
        if line.startswith("ZAVSAT gating_begin"):
            parts = line.split()
            if len(parts) != 3 or parts[2] not in ("max", "min"):
                raise StaError(f"bad marker line {line!r}")
            if cur is not None:
                raise StaError(f"the report_checks section of {cur} has no end marker")
            cur, body = parts[2], []
        elif line.startswith("ZAVSAT gating_end"):
            if cur is None:
                raise StaError("'ZAVSAT gating_end' without a begin")
            end = check = value = slack = None
            for b in body:
                m = _GATING_END.match(b.strip())
                if m:
                    end = m.group(1)
                m = _LIB_CHECK.match(b)
                if m:
                    value, check = _number(m.group(1), f"report_checks {check} line"), m.group(2)
                m = _SLACK.match(b)
                if m:
                    slack = _number(m.group(1), "report_checks slack line")
            if end and check and slack is not None:
                found.append(GatingCheck(cur, end, check, value, slack))
            cur = None
        elif cur is not None:
            body.append(line)
    if cur is not None:
        raise StaError("a report_checks section has no end marker")
    return found


def clock_gating_checks(liberties, flop: str, gate_cell: str, workdir: Path, period_ns: float = 10.0
                        ) -> list[GatingCheck]:
    """report_checks on a flop clocked through gate_cell: the clock-gating setup (max) and
    hold (min) checks OpenSTA finds on the gate's enable."""
    verilog, enable_pin = clock_gating_netlist(workdir, flop, gate_cell)
    v = design_vars(liberties, verilog, "zavsat_gating")
    v.update(enable_pin=enable_pin, clock_period_ns=period_ns)
    out = run_sta("clock_gating.tcl", v, workdir)
    _expect(out, "ZAVSAT gating_done", "clock_gating.tcl")
    return parse_gating(out)
