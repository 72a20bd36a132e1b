# Zavsat

A supply- and temperature-scaling delay calculator for IHP SG13G2 sequential cells,
built from device fits. It explains how a flop's CK->Q delay moves with VDD and
temperature from transistor physics (threshold, mobility, velocity saturation) and
writes one Liberty file per named use corner. Every number comes from this project's
own ngspice runs on the kit at `$PDK_ROOT/ihp-sg13g2`.

This release is the spine (issue 2): `sg13g2_dfrbp_1` at the use corner
`sensor_0p90V_m40C` (mos_tt, 0.90 V, -40 C), from device sweep to a Liberty file
that OpenSTA and Yosys read, checked on a routed flop-to-flop path.

## Set-up on a fresh machine: two commands

```
scripts/zavsat run     # the main job on the embedded default (the spine at sensor_0p90V_m40C)
bash .ci/run           # installs what it uses and passes the tests
```

Both make `.venv` (Python >= 3.11) and install numpy, scipy, lmfit, pandas,
matplotlib and pytest from PyPI. They need ngspice, OpenSTA (`sta`), Yosys, OpenROAD
with OpenROAD-flow-scripts in `$FLOW_HOME` and KLayout on the machine, and the kit in
`$PDK_ROOT/ihp-sg13g2`; `.ci/run` stops with a clear error when one is missing.
Every package named by the mission is served by PyPI; none was replaced.

`scripts/zavsat run` writes into `build/zavsat/`: the Liberty file
`zavsat_sensor_0p90V_m40C.lib`, `devices.json` (the extraction and the fitted
models), `summary.json`, the report `report_sensor_0p90V_m40C.md` and the run folders
of OpenSTA, Yosys and the path deck. It says whether the Liberty file reproduces the
committed sample in `samples/`. Golden files change only through
`scripts/zavsat bless`, which copies the Liberty file to `samples/` and the report to
`reports/`. `scripts/zavsat devices` prints the device extraction against the kit
spec; `scripts/zavsat bench` prints the spine's ngspice run count, CPU seconds and the
cache's replay ratio.

Simulations are cached under `$ZAVSAT_CACHE` (default `~/.cache/zavsat/ngspice`),
keyed by the rendered deck and every file it includes (the kit's `.spiceinit`, its
OSDI models, `cornerMOSlv.lib` and its includes, the cell netlist): one corner can
never replay another. A damaged entry is an error naming its folder. ngspice runs
single-threaded, one run folder per job, in a process pool sized from the machine's
cores (`ZAVSAT_JOBS` overrides).

## Pipeline

1. **Devices** (`extract.py`, deck `device_iv.sp`): sg13_lv_nmos and sg13_lv_pmos at
   W x L = 10 x 0.13 um, one ngspice session per device and temperature (-40 and 27 C):
   Id-Vg at |VDS| = 0.05, 0.1 and 1.2 V, and at VDS = VGS/2. Threshold at maximum gm
   (tangent to zero current minus VDS/2), steepest subthreshold swing and gm/ID by
   central differences, IDSAT per um, IOFF and DIBL; compared with the kit's process
   spec (`tests/fixtures/kit_spec`, copied from `shared/kit_spec`). The velocity-saturated
   model I = W Cox vsat Vov^2/(Vov + Ec L), Ec = 2 vsat/mu, Cox from the kit's oxide
   thickness, is fitted with lmfit on IH(VGS) at VDS = VGS/2, where a cell's drive is;
   VT is linear in T, mu ~ T^-m, vsat linear in T. The model is played back in
   ngspice as a behavioural source against the transistor (`playback.py`).
2. **Calculator** (`calculator.py`): each CK->Q table entry is
   `c0 + cn V/Ieff_n(V,T) + cp V/Ieff_p(V,T)` with Ieff = (IH + IL)/2 (Na et al.) from
   the fitted models, the coefficients fitted to direct transient anchors at six
   (VDD, T) points (`seq_ckq.sp`, ngspice measures). Held out from the fit, the use
   corner and 1.1 V / 0 C are run by an independent deck (`seq_ckq_check.sp`: PWL
   stimuli, waveforms written out, measured in numpy by `measure.py`).
3. **Liberty** (`liberty.py`): operating_conditions, voltage_map, pg_pin, the ff group,
   functions, related_pin, timing_type, timing_sense, thresholds, derate and units as
   the shipped header writes them. The path's other cells (sg13g2_nand2_1, the
   sg13g2_buf_4 clock buffers CTS inserted, and sg13g2_inv_1 for abc) are characterised
   directly at the use corner into the same file.
4. **Checks**: every entry type against independent simulations (`entries.py`);
   OpenSTA reads every file with no warning, report_dcalc against the calculator, the
   routed path (`tests/cases/path`, made by `flow/run_flow.sh`) through
   write_path_spice and ngspice, SDF written and read back (`sta.py`, `path.py`,
   `tcl/`); Yosys maps a small design onto the written library alone (`yosys.py`); the
   plain-netlist CK->Q at the shipped typical corner against the shipped tables
   (`shipped.py`).

Limits are in `src/zavsat/data/zavsat.toml`, whose spec sections equal
`shared/spec/zavsat.toml` (`tests/test_spec.py`). Figures not yet met are listed in
`UNMET.md`.

## Layout

- `src/zavsat/decks/`: SPICE deck templates (strict `$$name` substitution).
- `src/zavsat/tcl/`: OpenSTA scripts, fed by a generated `vars.tcl`.
- `flow/`: the routed path block through OpenROAD-flow-scripts, KLayout DRC and LVS
  (`bash flow/run_flow.sh`; report in `reports/flow.md`).
- `tests/cases/`: inputs this project writes (the path fixture); `tests/fixtures/`:
  files taken from elsewhere, with their source.

## Analysis choices and limits of this release

- The routed path is timed with propagated clocks (`set_propagated_clock [all_clocks]`
  after the spec's SDC): the fixture is post-CTS, and the deck that write_path_spice
  writes simulates the real clock buffers, so both sides see the same clock slew at
  ff1/CLK. The spec's timing derates (1.0, 1.0) are applied in every OpenSTA session.
- The flop has no setup and hold arcs yet (next release), so ff2/D is not a
  constrained endpoint: the path ff1/CLK -> ff2/D is found with `-unconstrained`.
- Pin capacitance is the charge an ideal ramp delivers from its start to the delay
  threshold, divided by that voltage: the load a driver sees up to its own delay
  threshold. The independent check charges the pin through a resistor.
- Device parameters are effective values of the simple velocity-saturated model:
  the calculator's model is fitted on IH (VGS, VDS = VGS/2), where a cell's drive is;
  VT, mu and vsat are linear or power-law in temperature between -40 and 27 C.
