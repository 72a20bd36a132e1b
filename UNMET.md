# What is not met or not built

The one list of what the mission (`../shared/mission.md`) asks for that is not met today or
not built: every row, cell, corner and fault, each with its limit, its measured value and the
command that prints it. No release while it has a row.

- Only a test of a row here may be xfail, and strict (`tests/test_unmet.py`,
  `tests/test_faults.py`): once the row is met, its test passes, strict xfail fails the suite,
  and the row and the mark go together.
- An accuracy gate (held-out error, inversion supply, timed path, report_dcalc against the
  calculator, median against the shipped tables) never stands here: each fails CI when it is
  missed on anything written. An arc or cell whose model misses one is left out of the written
  Liberty files and named in the last table, with its measured error, until it passes;
  `tests/test_unmet.py` checks that CI's fixed sample of the main job leaves out exactly the
  arcs named there.

## Not built

| row of the mission | what it needs | command that will print it |
|---|---|---|
| One Liberty file per named use corner, with report_dcalc, the write_path_spice path and SDF at each, in one run (item 2; acceptance: "compare the path delay against OpenSTA at each written corner") | the main job and CI write `sensor_0p90V_m40C` only; `automotive_1p08V_125C` and `automotive_1p08V_150C` only by a run of their own (`--corner`), which was not run at this commit | `zavsat run` (today: `zavsat run --corner automotive_1p08V_125C`) |
| The shipped corners other than typical 1.2 V / 25 C, plain netlists (acceptance: "at the shipped corners, compare against the shipped sg13g2 tables using the plain-netlist bound") | typ 1.5 V / 25 C, slow 1.08 and 1.35 V / 125 C (mos_ss), fast 1.32 and 1.65 V / -40 C (mos_ff), `[shipped_corners]` of the specification | `zavsat run` (report section "Readers, path and shipped corner") |
| Netlists extracted from the cells' layout against the shipped tables (CI clause: median within 10 %) | extraction, LVS of the extracted netlist, characterisation from it | `zavsat run` |
| Setup and hold scaling for the flops and latches (item 4) | today only the clock gate's GATE and SCE carry setup and hold, characterised directly at the use corner | `zavsat run` (the flops' and latches' setup and hold groups) |
| The 3.3 V devices (item 4): sg13_hv_nmos and sg13_hv_pmos over `[devices_hv]` | sweeps, extraction, fits and temperature coefficients with cornerMOShv.lib, against the kit's hvnmos/hvpmos spec tables | `zavsat devices` |
| A second process corner from cornerMOSlv (item 4): the calculator at mos_ss and mos_ff, `[process_use_corners]` | device fits and surfaces at each process, the calculator there, held-out on the specification's grid, one Liberty file per process use corner | `zavsat run --corner sensor_ss_0p90V_m40C` (today refused: "needs the calculator at process mos_ss") |

## Faults no gate of their arc catches

Each fault is a deliberate test bug in `tests/faults/`, planted by `tests/test_faults.py` on a copy
of the source tree. These two are caught by the device playback gate (model against transistor in
ngspice) and, for Ec L, by the worked value at 50 nm; planted before the calculator's fit, the
refit absorbs them and no gate of the CK->Q arc fails. Measured by `bash .ci/run` (its lines
`FAULT ...`; alone: `pytest -rA tests/test_faults.py -k device_model_fault`) on a fresh clone of
commit 9b530b9, 2026-12-17.

| fault | gate of sg13g2_dfrbp_1 CLK->Q | limit | measured | caught elsewhere by | command that prints it |
|---|---|---|---|---|---|
| the threshold temperature coefficient with its sign flipped, in the fitted device model (`vt_tempco_sign_fit.patch`) | held-out, worst class (cell_fall); V_cross | error/allowance 1; 30 mV | 0.552; 6.1 mV (7.1 mV without the fault) | device playback: Ieff off 73.8 % (limit 5 %) | `pytest -rA tests/test_faults.py -k device_model_fault` |
| Ec L with L in um treated as nm (`ec_l_um_as_nm.patch`) | held-out, worst class (cell_fall); V_cross | error/allowance 1; 30 mV | 0.538; 9.2 mV | device playback: Ieff off 71.4 %; worked value 1.149 mA against 0.69 mA | `pytest -rA tests/test_faults.py -k device_model_fault` |

## Left out of the written Liberty files

Measured by the main job, `scripts/zavsat run` (every table entry; V_cross and the locus at 0, 25
and 85 C), at commit 9b530b9 on 2026-12-17 (`reports/report_sensor_0p90V_m40C.md`, section "Left
out of the Liberty file"). CI's fixed sample (`bash .ci/run`) sweeps each of these arcs' failing
entry (slew 0.0966 ns, load 0.001 pF) and temperature (`inversion_sweep.ci_locus_misses`) and
leaves out the same arcs (`tests/test_unmet.py`).

| arc | accuracy gate missed | limit | measured | command that prints it |
|---|---|---|---|---|
| `sg13g2_dfrbp_2 CLK->Q_N` | inversion locus V_inv(T) | 30 mV | 39.7 mV: V_inv(0 C), rise, slew 0.0966 ns, load 0.001 pF, calculator 1.2488 V, direct 1.2884 V (the other 23 locus entries within 28.3 mV; V_cross within 11.4 mV) | `zavsat inversion --cell sg13g2_dfrbp_2 --arc CLK->Q_N`; `zavsat run` |
| `sg13g2_slgcp_1 CLK->GCLK` | inversion V_cross; inversion locus V_inv(T) | 30 mV each | V_cross 41.6 mV (fall, slew 0.0966 ns, load 0.001 pF: calculator 1.3545 V, direct 1.3961 V); V_inv(0 C) of the rise at that entry: none in 0.70..1.65 V from the calculator, 1.5391 V direct; V_inv(25 C) 51.4 mV | `zavsat inversion --cell sg13g2_slgcp_1`; `zavsat run` |

sg13g2_dfrbp_2 is written with its CLK->Q arc alone. The clock gate's CLK->GCLK is its only delay
arc, so sg13g2_slgcp_1 is not in the written file; at that entry the clock's ramp reaches GCLK
through a single NAND stage, and the calculator's form (the output stage's drive) does not carry
the ramp's share of the delay (the issue on the input ramp's share takes it up). The locus of
dfrbp_2's CLK->Q_N misses at 0 C, at one entry; at the same entry and temperature dfrbp_1's
CLK->Q_N is 29.7 mV off, inside the limit by 0.3 mV.
