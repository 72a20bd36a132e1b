"""The Liberty writer: one file per use corner (its header from the shipped file's, its
cells from what was characterised), and the failed-gate notes put into a written file."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..characterise.arcs import CellData
from ..tables import ArcTable
from ..config import Corner
from ..kit import Kit, KitError
from ..libheader import Header

def cell_area_um2(kit: Kit, cell: str) -> float:
    lef = kit.stdcell_dir / "lef" / "sg13g2_stdcell.lef"
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef.read_text(),
                  re.M | re.S)
    if not m:
        raise KitError(f"cell {cell} has no SIZE in {lef}")
    return round(float(m.group(1)) * float(m.group(2)), 4)


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def _row(vals) -> str:
    return ", ".join(_fmt(v) for v in vals)


def _table(kind: str, template: str, t: ArcTable, values: np.ndarray, ind: str) -> list[str]:
    rows = ", \\\n".join(f'{ind}    "{_row(r)}"' for r in values)
    return [f"{ind}{kind} ({template}) {{",
            f'{ind}  index_1 ("{_row(t.slews_ns)}");',
            f'{ind}  index_2 ("{_row(t.loads_pf)}");',
            f"{ind}  values ( \\", rows + " \\", f"{ind}  );", f"{ind}}}"]


@dataclass
class LibraryContent:
    name: str
    corner: Corner
    cells: list[CellData]
    extrapolated: bool = False
    comments: list[str] = field(default_factory=list)


def write_liberty(path: Path, lib: LibraryContent, header: Header, kit: Kit) -> Path:
    """One Liberty file."""
    c = lib.corner
    grids = {(a.slews_ns, a.loads_pf) for cd in lib.cells for a in cd.arcs}
    templates = {g: f"zavsat_delay_{i}" for i, g in enumerate(sorted(grids))}
    h = header.attrs
    out = [f"library ({lib.name}) {{",
           f'  comment : "Zavsat {c.name}: {c.process}, {c.vdd_v} V, {c.temperature_c} C; every table '
           f'from the project\'s own ngspice runs";']
    if lib.extrapolated:
        out.append('  comment : "EXTRAPOLATED: the temperature lies outside the models\' range";')
    for line in lib.comments:
        out.append(f'  comment : "{line}";')
    out += ["  delay_model : table_lookup;"]
    # units, thresholds and derate exactly as the shipped header writes them
    for a in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        out.append(f"  {a} : {h[a]};")
    out.append(f"  capacitive_load_unit {h['capacitive_load_unit']};")
    for a in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        out.append(f"  {a} : {h[a]};")
    out += ["  nom_process : 1;", f"  nom_temperature : {_fmt(c.temperature_c)};",
            f"  nom_voltage : {_fmt(c.vdd_v)};",
            f"  voltage_map (VDD, {_fmt(c.vdd_v)});", "  voltage_map (VSS, 0);",
            f"  operating_conditions ({c.name}) {{", "    process : 1;",
            f"    temperature : {_fmt(c.temperature_c)};", f"    voltage : {_fmt(c.vdd_v)};", "  }",
            f"  default_operating_conditions : {c.name};"]
    for (slews, loads), name in sorted(templates.items(), key=lambda kv: kv[1]):
        out += [f"  lu_table_template ({name}) {{", "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{_row(slews)}");', f'    index_2 ("{_row(loads)}");', "  }"]
    for cd in lib.cells:
        out += _cell(cd, kit, templates)
    out.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")
    return path


def _state_group(kind: str, group: dict, first: tuple[str, ...]) -> list[str]:
    """An ff or latch group: its state variables, its own attributes, then clear and preset."""
    out = [f"    {kind} ({', '.join(group['state'])}) {{"]
    for key in first + ("clear", "preset", "clear_preset_var1", "clear_preset_var2"):
        if key in group:
            out.append(f'      {key} : "{group[key]}";')
    return out + ["    }"]


def _cell(cd: CellData, kit: Kit, templates) -> list[str]:
    info = cd.info
    out = [f"  cell ({info.name}) {{", f"    area : {_fmt(cell_area_um2(kit, info.name))};",
           f'    cell_footprint : "{info.footprint}";',
           "    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
           "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    if info.kind == "flop":
        out += _state_group("ff", info.ff, ("next_state", "clocked_on"))
    if info.kind == "latch":
        out += _state_group("latch", dict(info.latch), ("enable", "data_in"))
    if info.kind == "clock_gate":
        st = info.statetable
        rows = ", \\\n".join(f"               {r}" for r in st["rows"]).lstrip()
        out += [f'    clock_gating_integrated_cell : "{info.clock_gating_integrated_cell}";',
                f'    statetable ("{" ".join(st["inputs"])}", "{st["internal"]}") {{',
                f'      table : "{rows}";', "    }",
                f"    pin ({st['internal']}) {{", "      direction : internal;",
                f'      internal_node : "{st["internal"]}";', "    }"]
    gating_role = {info.clock: "clock_gate_clock_pin", info.enable: "clock_gate_enable_pin",
                   info.test: "clock_gate_test_pin"} if info.kind == "clock_gate" else {}
    for pin in info.inputs:
        out += [f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VDD;",
                "      related_ground_pin : VSS;"]
        if pin == info.clock or (info.kind == "latch" and pin == info.enable):
            out.append("      clock : true;")
        if pin in gating_role:
            out.append(f"      {gating_role[pin]} : true;")
        out.append(f"      capacitance : {_fmt(cd.pin_cap_pf[pin])};")
        if pin in cd.pin_cap_rise_pf:
            rise, fall = cd.pin_cap_rise_pf[pin], cd.pin_cap_fall_pf[pin]
            out += [f"      rise_capacitance : {_fmt(rise)};", f"      fall_capacitance : {_fmt(fall)};"]
        for c in [c for c in cd.constraints if c.pin == pin]:
            out += ["      timing () {", f'        related_pin : "{c.related_pin}";',
                    f"        timing_type : {c.timing_type};",
                    f'        rise_constraint (scalar) {{ values ("{_fmt(c.rise_ns)}"); }}',
                    f'        fall_constraint (scalar) {{ values ("{_fmt(c.fall_ns)}"); }}', "      }"]
        out.append("    }")
    for pin, fn in info.outputs.items():
        out += [f"    pin ({pin}) {{", "      direction : output;"]
        if info.kind == "clock_gate":
            out += ["      clock_gate_out_pin : true;", f'      state_function : "{fn}";']
        else:
            out.append(f'      function : "{fn}";')
        out += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        for a in cd.arcs:
            if a.pin != pin:
                continue
            tabs = {k: a.table(k) for k in ArcTable.KINDS}
            sense = a.timing_sense
            ttype = a.timing_type
            out += ["      timing () {", f'        related_pin : "{a.related_pin}";']
            if ttype != "combinational":
                out.append(f"        timing_type : {ttype};")
            out.append(f"        timing_sense : {sense};")
            if a.when:
                out += [f'        when : "{a.when}";', f'        sdf_cond : "{a.sdf_cond}";']
            tpl = templates[(a.slews_ns, a.loads_pf)]
            for k in ArcTable.KINDS:
                out += _table(k, tpl, a, tabs[k], "        ")
            out.append("      }")
        out.append("    }")
    out.append("  }")
    return out


def mark_failed(path: Path, failed: list) -> Path:
    """Put one header comment per failed gate into a written Liberty file, so that a file
    from a failing run can never pass for a good one."""
    path = Path(path)
    lines = path.read_text().splitlines()
    notes = [f'  comment : "FAILED GATE: {g.name}: measured {g.measured:.6g}, limit {g.limit:.6g}";'
             for g in failed]
    path.write_text("\n".join(lines[:1] + notes + lines[1:]) + "\n")
    return path
