"""Stand-ins shared by several test modules: a Liberty header, the stand-in device currents
of the calculator's fit, and a small device grid for the tests that run `zavsat devices` to put
the machine (interrupts, a shared cache, a cut kit, a full disk) to the test."""
from __future__ import annotations

import ast
import importlib.util
import inspect
import re
from pathlib import Path

from zavsat.libheader import Header

# A shipped header's attributes as the Liberty writer copies them (units, thresholds, derate)
HEADER = Header({"time_unit": '"1ns"', "voltage_unit": '"1V"', "current_unit": '"1mA"',
                 "pulling_resistance_unit": '"1kohm"', "leakage_power_unit": '"1nW"',
                 "capacitive_load_unit": "(1,pf)", "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
                 "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
                 "slew_lower_threshold_pct_rise": "20", "slew_lower_threshold_pct_fall": "20",
                 "slew_upper_threshold_pct_rise": "80", "slew_upper_threshold_pct_fall": "80",
                 "slew_derate_from_library": "1"})


class StandInCurrents:
    """ieff and threshold of two stand-in transistors, "n" and "p" (the calculator's fit
    reads nothing else)."""
    def ieff(self, size, vdd_v, t):
        vt = self.threshold(size, t)
        k = 1e-4 if size == "n" else 5e-5
        return k * (vdd_v - vt) ** 1.3 * ((t + 273.15) / 300.0) ** -1.2

    def threshold(self, size, t):
        return (0.45 if size == "n" else 0.42) - 0.7e-3 * (t - 27.0)


def small_device_grid(tmp_path: Path) -> Path:
    """The embedded configuration with a device grid of 2 W x 2 L x 3 T, written to
    tmp_path/small.toml: what such a test puts to the test is the machine, not the grid,
    and a cold run of the whole grid costs minutes."""
    from zavsat import cli
    text = (Path(cli.__file__).parent / "data" / "zavsat.toml").read_text()
    for key, value in (("widths_um", "[0.15, 10.0]"), ("lengths_um", "[0.13, 10.0]"),
                       ("temperatures_c", "[-40.0, 27.0, 125.0]")):
        head, tail = text.split("\n[devices]\n", 1)
        tail = re.sub(rf"^{key} = .*$", f"{key} = {value}", tail, count=1, flags=re.M)
        text = head + "\n[devices]\n" + tail
    path = tmp_path / "small.toml"
    path.write_text(text)
    return path


def devices_ran(returncode: int, stdout: str) -> bool:
    """`zavsat devices` on the small grid ran to its end: exit 0, or exit 1 with only the
    playback on points the fit never saw failing (two widths, 0.15 and 10 um, cannot carry
    the model to the held-out 0.74 um; the gate says so). Tests of the machine ask this."""
    fails = [line for line in stdout.splitlines() if line.startswith("FAIL ")]
    if returncode == 0:
        return not fails
    return returncode == 1 and bool(fails) and all("on points the fit never saw" in f for f in fails)


def zavsat_imports(module) -> dict[str, set]:
    """The zavsat modules a module imports (dotted under zavsat, relative imports resolved:
    `from ..sim import measure` is sim.measure), each with the names taken from it."""
    found: dict[str, set] = {}
    package = module.__package__.split(".")
    for n in ast.walk(ast.parse(inspect.getsource(module))):
        if isinstance(n, ast.ImportFrom):
            if n.level:
                base = ".".join(package[:len(package) - n.level + 1] + ([n.module] if n.module else []))
            else:
                base = n.module or ""
            if not base.startswith("zavsat"):
                continue
            for a in n.names:
                whole = f"{base}.{a.name}"
                if importlib.util.find_spec(base) and importlib.util.find_spec(base).submodule_search_locations \
                        and importlib.util.find_spec(whole) is not None:
                    found.setdefault(whole.removeprefix("zavsat."), set())
                else:
                    found.setdefault(base.removeprefix("zavsat."), set()).add(a.name)
        elif isinstance(n, ast.Import):
            for a in n.names:
                if a.name.startswith("zavsat"):
                    found.setdefault(a.name.removeprefix("zavsat."), set())
    return found
