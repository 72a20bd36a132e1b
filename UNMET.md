# What is not met or not built

The one list of what the mission (`../shared/mission.md`) asks for that is not met today or
not built: every row, cell, corner and fault, each with its limit, its measured value and the
command that prints it. No release while it has a row.

- Only a test of a row here may be xfail, and strict, naming `raises=AssertionError`, its
  figure's assertion (`tests/test_unmet.py`, `tests/test_faults.py`, `tests/test_calculator.py`;
  `tests/test_unmet.py` checks every mark): a crash, a configuration error or a missing file
  fails the suite. Once the row is met, its test passes, strict xfail fails the suite, and the
  row and the mark go together.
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
| The shipped corners other than typical 1.2 V / 25 C, plain netlists (acceptance: "at the shipped corners, compare against the shipped sg13g2 tables using the plain-netlist bound") | typ 1.5 V / 25 C, slow 1.08 and 1.35 V / 125 C (mos_ss), fast 1.32 and 1.65 V / -40 C (mos_ff), `[shipped_corners]` of the specification | `zavsat run` (the report's section on the readers, path and shipped corner; `shipped_typical.csv`) |
| Netlists extracted from the cells' layout against the shipped tables (CI clause: median within 10 %) | extraction, LVS of the extracted netlist, characterisation from it | `zavsat run` |
| Setup and hold scaling for the flops and latches (item 4) | today only the clock gate's GATE and SCE carry setup and hold, characterised directly at the use corner | `zavsat run` (the flops' and latches' setup and hold groups) |
| The 3.3 V devices (item 4): sg13_hv_nmos and sg13_hv_pmos over `[devices_hv]` | sweeps, extraction, fits and temperature coefficients with cornerMOShv.lib, against the kit's hvnmos/hvpmos spec tables | `zavsat devices` |
| The device model between its fitted lengths (the issue's playback on points the fit never saw: a held-out length) | the threshold's roll-off and DIBL as functions of L from the extraction across lengths; today the model is offered at the fitted lengths 0.13, 0.26, 1 and 10 um only (between them a GeometryError naming them), and its validation fit, without 0.26 um, is not offered at 0.26 um. Played back there with the interpolation in 1/L it would need: Ieff off 10.3 % (sg13_lv_nmos) and 13.8 % (sg13_lv_pmos) at 10 x 0.26 um, 27 C; 7.3 % and 10.8 % at 0.74 x 0.26 um, 85 C (limit 5 %, `limits.heldout_worst_rel`; measured by `zavsat run` at 0859bd2, 2026-12-17, and by `zavsat devices` on the same code). The calculator's cells all sit at L = 0.13 um, a fitted length | `zavsat devices` (playback table, rows "not offered"); `pytest -rA tests/test_unmet.py -k fitted_lengths` |
| IDSAT from the device model (gate and drain at the supply; the issue names it among the quantities the model states) | the drive model is fitted to IH and IL (Ieff), and its only VDS dependence beyond velocity saturation is DIBL; it is offered for Ieff only (`DeviceModel.ieff`). Played back, IDSAT misses by up to 9.2 % (sg13_lv_nmos, 150 C) and 14.9 % (sg13_lv_pmos, 0.74 x 0.13 um, 85 C) on points the fit never saw, and by 6.8 % and 14.8 % where it was fitted (limit 5 %; `zavsat devices` at b669f1c, 2026-12-17) | `zavsat devices` (playback table, column IDSAT); `pytest -rA tests/test_unmet.py -k states_idsat` |
| The threshold and mobility terms of each inversion supply against an independent simulation (item 3, "with the threshold and mobility terms that cause it"; acceptance: "each reported figure ... is compared with an independent simulation") | the report's temperature decomposition comes from the calculator alone; a transistor-level decomposition (each device type's threshold and mobility moved alone in a copy of the kit's model, `delvto` and `factuo`) gated by `limits.inversion_threshold_term_log_ratio`, `inversion_mobility_term_log_ratio` and `inversion_remainder_abs_pct_per_k` at V_cross of every written arc; the configuration carries the three limits, nothing computes the reference's terms yet | `zavsat run` (a gate "inversion terms ..." in the verdict); `pytest -rA tests/test_unmet.py -k inversion_terms` |
| Tables on the shipped 7x7 index (acceptance: "compare against the shipped sg13g2 tables"; item 2: the calculator "over input slew and load") | this release's tables are 2x2 (`grid.input_slew_ns` 0.0186, 0.0966 ns x `grid.load_pf` 0.001, 0.0234 pF), so the shipped comparison covers 4 of each table's 49 points; the 7x7 index needs a transient period that grows with the slew and the load (the 4 ns period refuses slews above 0.585 ns, and the full flop deck fails at 0.3 pF) | `zavsat run`; `pytest -rA tests/test_unmet.py -k seven_by_seven` |
| A second process corner from cornerMOSlv (item 4): the calculator at mos_ss and mos_ff, `[process_use_corners]` | device fits and surfaces at each process, the calculator there, held-out on the specification's grid, one Liberty file per process use corner | `zavsat run --corner sensor_ss_0p90V_m40C` (today refused: "needs the calculator at process mos_ss") |

## Faults no gate of their arc catches

Each fault is a deliberate test bug in `tests/faults/`, planted by `tests/test_faults.py` on a copy
of the source tree. These two are caught by the device playback gate (model against transistor in
ngspice) and, for Ec L, by the worked value at 50 nm; planted before the calculator's fit, the
refit absorbs them and no gate of the CK->Q arc fails: the arc's drive currents come from its
transistors' own surfaces, which the fault does not touch, and the model only carries them
between the sweep temperatures. Measured by `pytest -rA tests/test_faults.py -k device_model_fault`
(lines `FAULT ...`) at commit f642fe6, 2026-12-17; `bash .ci/run` prints the same lines.

| fault | gate of sg13g2_dfrbp_1 CLK->Q | limit | measured | caught elsewhere by | command that prints it |
|---|---|---|---|---|---|
| the threshold temperature coefficient with its sign flipped, in the fitted device model (`vt_tempco_sign_fit.patch`) | held-out, worst class (cell_fall); V_cross | error/allowance 1; 30 mV | 0.561 (0.561 without the fault); 10.4 mV (10.4 mV without) | device playback: Ieff off 73.8 % (limit 5 %) | `pytest -rA tests/test_faults.py -k device_model_fault` |
| Ec L with L in um treated as nm (`ec_l_um_as_nm.patch`) | held-out, worst class (cell_fall); V_cross | error/allowance 1; 30 mV | 0.561; 10.9 mV | device playback: Ieff off 71.4 %; worked value 1.149 mA against 0.69 mA | `pytest -rA tests/test_faults.py -k device_model_fault` |

## Figures not met

A figure the report states, compared with the independent reference by a test that fails by
more than its tolerance; the test stays in as a strict xfail until the figure is met.

| figure | limit | measured | command that prints it |
|---|---|---|---|
| The plain-netlist bound of the cells characterised directly at the use corner (the path gate, the inverter, the buffer), at the shipped typical corner, 1.20 V / 25 C (`signoff.shipped.compare_arcs`; every other arc written meets it) | max ours/shipped 1.02 (`limits.shipped_plain_upper_ratio`) | sg13g2_nand2_1 A->Y 1.026 (fall_transition, slew 0.0186 ns, load 0.001 pF: 19.51 against 19.01 ps), B->Y 1.064 (fall_transition there: 19.52 against 18.34 ps; B->Y rise_transition 1.040 there too, and cell_rise 1.019 and cell_fall 1.021 at slew 0.0966 ns, load 0.001 pF); sg13g2_inv_1 0.994 and sg13g2_buf_4 0.968 meet it. Their medians, 2.6 %, 2.1 %, 5.4 % and 13.2 %, meet the 25 % of the verdict (`zavsat run` at 0859bd2 and again at d307497, with the stored-state edges: 1.0264 and 1.0644, 2026-12-17; CI's run prints the same) | `zavsat run` (the report's lines "NOT MET"); `pytest -rA tests/test_unmet.py -k plain_netlist_bound` |
| The input ramp's share of the delay at the held-out grid's slowest corner, 0.70 V and -40 C (the report's "ramp's share", the calculator's table against the independent deck at both input slews; `tests/test_calculator.py::test_ramp_shares_at_the_slowest_corner_against_independent_runs`) | within 30 % of the direct share or 1 point of the delay (the test's tolerance: a factor of 2 fails) | about half the direct share on every arc: sg13g2_dfrbp_1 CLK->Q 2.5 % against 4.8 % (cell_rise) and 1.9 % against 4.8 % (cell_fall); sg13g2_slgcp_1 CLK->GCLK 6.7 % against 10.4 %; the other arcs 1.8 to 3.7 points low (main job at f642fe6). The supply lies below the lowest anchor, 0.75 V; each delay there is within its held-out allowance (worst -4.25 %, slgcp_1). At the fastest corner (1.65 V, -40 C) the shares agree within 3 points | `zavsat run` (the run folder's details file, section "Every sequential arc"); `pytest -rA tests/test_calculator.py -k ramp_shares` |

## Left out of the written Liberty files

Measured by the main job, `scripts/zavsat run` (every table entry; V_cross and the locus at 0, 25
and 85 C), at commit f642fe6 on 2026-12-17 (`reports/report_sensor_0p90V_m40C.md`, section "Left
out of the Liberty file"). CI's fixed sample (`bash .ci/run`) sweeps the locus of this arc at 25 C
(`inversion_sweep.ci_locus_arcs`), where it misses too, and leaves out the same arc
(`tests/test_unmet.py`).

| arc | accuracy gate missed | limit | measured | command that prints it |
|---|---|---|---|---|
| `sg13g2_slgcp_1 CLK->GCLK` | inversion locus V_inv(T) | 30 mV | V_inv(0 C), rise, slew 0.0966 ns, load 0.001 pF: none in 0.70..1.65 V from the calculator, 1.5391 V direct; V_inv(25 C) there +68.7 mV (1.5195 V against 1.4508 V). Sensitivity of the ratio delay(T + 10 C)/delay(T - 10 C) at those supplies: +0.12 and +0.16 % per 100 mV (direct +0.27 and +0.24): a 0.5 % error of that ratio moves the supply 423 and 320 mV. The other 22 locus entries of the arc within 24.7 mV; V_cross within 12.5 mV at every entry (sensitivity -1.7 to -6.6 % per 100 mV) | `zavsat inversion --cell sg13g2_slgcp_1`; `zavsat run` |

The clock gate's CLK->GCLK is its only delay arc, so sg13g2_slgcp_1 is not in the written file.
At the slow input slew into the small load the clock's ramp reaches GCLK through a single NAND
stage; the delay's temperature dependence there flattens at the high supplies where the rise's
locus lies (1.45 to 1.54 V at 0 to 25 C), and the locus asks for the ratio over 20 K right to a
few hundredths of a percent. Its transitions, which needed a wider held-out bound, now meet 5 %
with the calculator's ramp term (held-out worst +2.31 % rise, +2.22 % fall).
