# Zavsat at sensor_0p90V_m40C (mos_tt, 0.9 V, -40.0 C)

Run: `zavsat --quiet run --out /tmp/zdev/main4`, commit d30749790d4c, 2026-12-17 23:44 UTC.

## Verdict

**PASS**: 318 of 318 gates of what was written pass.

## Left out of the Liberty file

Each missed an accuracy gate of the specification (a cell whose only delay arcs these are goes with them); UNMET.md names each:

- sg13g2_slgcp_1 CLK->GCLK: FAIL inversion locus V_inv(T) sg13g2_slgcp_1 CLK->GCLK, calculator vs direct sweep, 24 entries: measured inf, limit 0.03 (V; worst V_inv(0 C) rise slew 0.0966 ns load 0.001 pF: calculator none, direct 1.5391 V; sensitivity +0.12 % per 100 mV, 423 mV per 0.5 % of the ratio)

## Worst figures per arc

Held-out: worst error over its allowance per kind (cell_rise / cell_fall / rise_transition / fall_transition; 1 is the limit). Inversion: worst |calculator - direct| of V_cross and of the locus (limit 30 mV). Shipped typical corner, plain netlist: median |error| (limit 25 %) and max ours/shipped (limit 1.02).

| arc | anchor residual | held-out | V_cross | locus | shipped median | max ours/shipped |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->Q | 1.2 % | PASS 0.440 / 0.562 / 0.432 / 0.149 | PASS 10.5 mV | PASS 25.9 mV | PASS 4.8 % | PASS 0.993 |
| sg13g2_dfrbp_1 CLK->Q_N | 1.3 % | PASS 0.699 / 0.527 / 0.265 / 0.155 | PASS 15.1 mV | PASS 27.4 mV | PASS 5.5 % | PASS 0.979 |
| sg13g2_dfrbp_2 CLK->Q | 1.2 % | PASS 0.378 / 0.490 / 0.497 / 0.158 | PASS 9.6 mV | PASS 21.9 mV | PASS 7.3 % | PASS 0.984 |
| sg13g2_dfrbp_2 CLK->Q_N | 1.3 % | PASS 0.652 / 0.480 / 0.185 / 0.185 | PASS 16.9 mV | PASS 28.8 mV | PASS 8.8 % | PASS 0.964 |
| sg13g2_sdfbbp_1 CLK->Q | 1.0 % | PASS 0.301 / 0.356 / 0.446 / 0.128 | PASS 6.5 mV | PASS 16.5 mV | PASS 5.1 % | PASS 0.991 |
| sg13g2_sdfbbp_1 CLK->Q_N | 1.1 % | PASS 0.407 / 0.337 / 0.295 / 0.197 | PASS 8.0 mV | PASS 20.3 mV | PASS 4.9 % | PASS 0.982 |
| sg13g2_dlhq_1 GATE->Q | 1.7 % | PASS 0.527 / 0.579 / 0.264 / 0.127 | PASS 10.4 mV | PASS 28.3 mV | PASS 3.9 % | PASS 0.993 |
| sg13g2_dlhq_1 D->Q | 1.8 % | PASS 0.528 / 0.497 / 0.263 / 0.133 | PASS 7.8 mV | PASS 24.1 mV | PASS 5.9 % | PASS 0.992 |
| sg13g2_dllrq_1 GATE_N->Q | 0.7 % | PASS 0.355 / 0.405 / 0.287 / 0.122 | PASS 4.2 mV | PASS 12.3 mV | PASS 4.6 % | PASS 0.984 |
| sg13g2_dllrq_1 D->Q | 1.8 % | PASS 0.513 / 0.451 / 0.307 / 0.129 | PASS 6.3 mV | PASS 19.8 mV | PASS 3.8 % | PASS 0.983 |
| sg13g2_slgcp_1 CLK->GCLK | 2.0 % | PASS 0.850 / 0.783 / 0.208 / 0.281 | PASS 12.6 mV | FAIL inf mV | PASS 2.4 % | PASS 0.993 |

## Held-out per arc class

Worst and RMS relative error over every (VDD, T) of the grid and every entry run, pooled over the class's arcs (per temperature: heldout_summary.csv):

| arc class | kind | arcs | points | worst | RMS | worst at |
|---|---|---|---|---|---|---|
| flop CK->Q | cell_rise | 3 | 660 | -2.20 % | 0.49 % | sg13g2_dfrbp_1 CLK->Q 0.7 V -40 C #2 |
| flop CK->Q | cell_fall | 3 | 660 | -2.81 % | 0.51 % | sg13g2_dfrbp_1 CLK->Q 0.7 V -40 C #2 |
| flop CK->Q | rise_transition | 3 | 660 | -2.48 % | 0.51 % | sg13g2_dfrbp_2 CLK->Q 0.7 V -40 C #2 |
| flop CK->Q | fall_transition | 3 | 660 | -1.18 % | 0.35 % | sg13g2_dfrbp_2 CLK->Q 1.65 V 150 C #0 |
| flop CK->Q_N | cell_rise | 3 | 660 | -3.49 % | 0.64 % | sg13g2_dfrbp_1 CLK->Q_N 0.7 V -40 C #2 |
| flop CK->Q_N | cell_fall | 3 | 660 | -2.63 % | 0.55 % | sg13g2_dfrbp_1 CLK->Q_N 0.7 V -40 C #2 |
| flop CK->Q_N | rise_transition | 3 | 660 | -1.48 % | 0.34 % | sg13g2_sdfbbp_1 CLK->Q_N 0.7 V -40 C #2 |
| flop CK->Q_N | fall_transition | 3 | 660 | -1.51 % | 0.35 % | sg13g2_sdfbbp_1 CLK->Q_N 1.65 V 150 C #2 |
| latch enable->Q | cell_rise | 2 | 440 | -2.64 % | 0.49 % | sg13g2_dlhq_1 GATE->Q 0.7 V -40 C #2 |
| latch enable->Q | cell_fall | 2 | 440 | -2.90 % | 0.54 % | sg13g2_dlhq_1 GATE->Q 0.7 V -40 C #2 |
| latch enable->Q | rise_transition | 2 | 440 | -1.43 % | 0.31 % | sg13g2_dllrq_1 GATE_N->Q 0.7 V -40 C #2 |
| latch enable->Q | fall_transition | 2 | 440 | -0.63 % | 0.28 % | sg13g2_dlhq_1 GATE->Q 0.7 V 150 C #1 |
| latch D->Q | cell_rise | 2 | 440 | -2.64 % | 0.61 % | sg13g2_dlhq_1 D->Q 0.7 V -40 C #2 |
| latch D->Q | cell_fall | 2 | 440 | -2.49 % | 0.52 % | sg13g2_dlhq_1 D->Q 0.7 V -40 C #2 |
| latch D->Q | rise_transition | 2 | 440 | -1.53 % | 0.32 % | sg13g2_dllrq_1 D->Q 0.7 V -40 C #0 |
| latch D->Q | fall_transition | 2 | 440 | -1.03 % | 0.31 % | sg13g2_dlhq_1 D->Q 1.65 V 150 C #0 |
| clock gate CLK->GCLK | cell_rise | 1 | 220 | -4.25 % | 0.93 % | sg13g2_slgcp_1 CLK->GCLK 0.7 V -40 C #2 |
| clock gate CLK->GCLK | cell_fall | 1 | 220 | -3.92 % | 0.91 % | sg13g2_slgcp_1 CLK->GCLK 0.7 V -40 C #2 |
| clock gate CLK->GCLK | rise_transition | 1 | 220 | +2.18 % | 0.44 % | sg13g2_slgcp_1 CLK->GCLK 1.2 V -40 C #2 |
| clock gate CLK->GCLK | fall_transition | 1 | 220 | -2.28 % | 0.62 % | sg13g2_slgcp_1 CLK->GCLK 1 V 0 C #2 |

## Devices

- kit spec: 20 of 20 rows inside their range
- PASS device playback in ngspice, model vs transistor Ieff, 10 in-sample points: measured 0.0287595, limit 0.05 (worst sg13_lv_nmos 10 x 0.13 um at -40 C)
- PASS device playback in ngspice, model vs transistor Ieff on points the fit never saw, 8 points: measured 0.0435383, limit 0.05 (worst sg13_lv_nmos 0.74 x 0.13 um at 27 C, held out: width 0.74 um)
- not offered (UNMET.md): sg13_lv_nmos 10 x 0.26 um, 27 C (length 0.26 um): Ieff off 10.3 %
- not offered (UNMET.md): sg13_lv_nmos 0.74 x 0.26 um, 85 C (width 0.74 um, length 0.26 um, temperature 85 C): Ieff off 7.3 %
- not offered (UNMET.md): sg13_lv_pmos 10 x 0.26 um, 27 C (length 0.26 um): Ieff off 13.8 %
- not offered (UNMET.md): sg13_lv_pmos 0.74 x 0.26 um, 85 C (width 0.74 um, length 0.26 um, temperature 85 C): Ieff off 10.8 %

## Readers, path, report_dcalc, merged scan paths, the shipped corner and the run's cost

- PASS heldout sg13g2_sdfbbp_1 CLK->Q through SCD (the D path's table) cell_rise over 55 (VDD, T) points: measured 0.301255, limit 1 (error/allowance; worst relative error 0.0151, worst absolute 0.02913 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, -40 C, table point 2
- PASS heldout sg13g2_sdfbbp_1 CLK->Q through SCD (the D path's table) cell_fall over 55 (VDD, T) points: measured 0.35614, limit 1 (error/allowance; worst relative error 0.0178, worst absolute 0.02943 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, -40 C, table point 2
- PASS heldout sg13g2_sdfbbp_1 CLK->Q through SCD (the D path's table) rise_transition over 55 (VDD, T) points: measured 0.445152, limit 1 (error/allowance; worst relative error 0.0223, worst absolute 0.003708 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, -40 C, table point 0
- PASS heldout sg13g2_sdfbbp_1 CLK->Q through SCD (the D path's table) fall_transition over 55 (VDD, T) points: measured 0.128133, limit 1 (error/allowance; worst relative error 0.0083, worst absolute 0.001805 ns; allowance max(0.05, 0.002 ns)) worst at 1 V, -40 C, table point 3
- PASS heldout sg13g2_sdfbbp_1 CLK->Q_N through SCD (the D path's table) cell_rise over 55 (VDD, T) points: measured 0.406571, limit 1 (error/allowance; worst relative error 0.0203, worst absolute 0.02894 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, -40 C, table point 2
- PASS heldout sg13g2_sdfbbp_1 CLK->Q_N through SCD (the D path's table) cell_fall over 55 (VDD, T) points: measured 0.337494, limit 1 (error/allowance; worst relative error 0.0169, worst absolute 0.02956 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, -40 C, table point 2
- PASS heldout sg13g2_sdfbbp_1 CLK->Q_N through SCD (the D path's table) rise_transition over 55 (VDD, T) points: measured 0.294895, limit 1 (error/allowance; worst relative error 0.0147, worst absolute 0.003533 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, -40 C, table point 2
- PASS heldout sg13g2_sdfbbp_1 CLK->Q_N through SCD (the D path's table) fall_transition over 55 (VDD, T) points: measured 0.196555, limit 1 (error/allowance; worst relative error 0.0151, worst absolute 0.001979 ns; allowance max(0.05, 0.002 ns)) worst at 1.2 V, 150 C, table point 0
- PASS shipped-corner median |error| of sg13g2_nand2_1 A->Y (plain netlist): measured 0.0252588, limit 0.25
- PASS shipped-corner median |error| of sg13g2_nand2_1 B->Y (plain netlist): measured 0.0211601, limit 0.25
- PASS shipped-corner median |error| of sg13g2_inv_1 A->Y (plain netlist): measured 0.0540795, limit 0.25
- PASS shipped-corner median |error| of sg13g2_buf_4 A->X (plain netlist): measured 0.132002, limit 0.25
- PASS Yosys maps the check design onto zavsat_sensor_0p90V_m40C.lib alone: a flop, a latch (dfflibmap): measured 1, limit 1 (cells {'sg13g2_inv_1': 3, 'sg13g2_nand2_1': 9, 'sg13g2_dfrbp_1': 3, 'sg13g2_dlhq_1': 1})
- PASS OpenSTA report_dcalc vs the calculator, 8 arcs on the path: measured 1.59983e-05, limit 0.01 (worst at sg13g2_nand2_1 A->Y fall: OpenSTA 0.08225 ns, calculator 0.0822487 ns)
- PASS OpenSTA report_dcalc vs the calculator on every arc of every cell, 28 arc edges: measured 8.57504e-06, limit 0.01 (worst at sg13g2_inv_1 A->Y rise: OpenSTA 0.056346 ns, calculator 0.0563455 ns)
- PASS path ff1/CLK -> ff2/D: ngspice of write_path_spice vs OpenSTA: measured 0.0462796, limit 0.1 (worst on the rise edge: ngspice 0.462479 ns, OpenSTA 0.442022 ns)
- PASS OpenSTA reads zavsat_sensor_0p90V_m40C.lib with no error or warning
- path rise: OpenSTA 0.4420 ns, ngspice 0.4625 ns, error +4.63 %
- path fall: OpenSTA 0.5078 ns, ngspice 0.5273 ns, error +3.85 %
- PASS OpenSTA reads back zavsat_sensor_0p90V_m40C.lib, zavsat_path.spef and zavsat_path.sdf with no error or warning
- NOT MET (UNMET.md, Figures not met): FAIL plain-netlist bound: max ours/shipped of sg13g2_nand2_1 A->Y: measured 1.0264, limit 1.02 (max at A->Y fall_transition, slew 0.0186 ns, load 0.001 pF: ours 0.0195152 ns, shipped 0.0190132 ns)
- NOT MET (UNMET.md, Figures not met): FAIL plain-netlist bound: max ours/shipped of sg13g2_nand2_1 B->Y: measured 1.06442, limit 1.02 (max at B->Y fall_transition, slew 0.0186 ns, load 0.001 pF: ours 0.0195185 ns, shipped 0.0183373 ns)
- PASS plain-netlist bound: max ours/shipped of sg13g2_inv_1 A->Y: measured 0.993907, limit 1.02 (max at A->Y rise_transition, slew 0.0186 ns, load 0.0234 pF: ours 0.10024 ns, shipped 0.100854 ns)
- PASS plain-netlist bound: max ours/shipped of sg13g2_buf_4 A->X: measured 0.968039, limit 1.02 (max at A->X rise_transition, slew 0.0186 ns, load 0.0936 pF: ours 0.103531 ns, shipped 0.106949 ns)

Cost of this run per stage (ngspice runs asked, replayed from the cache, ngspice CPU, wall):

| stage | what it does | runs | replayed | ngspice CPU (min) | wall (min) |
|---|---|---|---|---|---|
| devices: sweeps, fits, kit spec, playback, surfaces | builds the models (the playback checks them) | 334 | 334 | 0.0 | 0.1 |
| anchors and calculators; the cells characterised directly | builds the models | 450 | 106 | 5.0 | 1.6 |
| held-out runs of the independent reference (with the scan flop's merged path) | checks them | 2864 | 2864 | 0.0 | 0.2 |
| inversion: the direct sweeps of V_cross and the locus | checks them | 5804 | 5804 | 0.0 | 2.0 |
| the shipped typical corner, plain netlists | checks them | 34 | 0 | 0.3 | 0.2 |
| entry checks: every entry type against the independent reference | checks them | 94 | 94 | 0.0 | 0.0 |
| readers, report_dcalc, the write_path_spice path, SDF, Yosys | checks them | 2 | 2 | 0.0 | 0.0 |
- building the models: 784 runs (440 replayed), 5.0 ngspice CPU min, 1.7 wall min
- checking them: 8798 runs (8764 replayed), 0.3 ngspice CPU min, 2.4 wall min

## Where the rest is

- `details_sensor_0p90V_m40C.md`, in the run folder: the device tables, each entry's anchors, the ramp shares, the temperature decomposition, every inversion entry, the held-out summary per arc and temperature;
- UNMET.md: what is not met or not built, with its measured figures;
- ![heldout_histograms](heldout_histograms.png)
- ![inversion_locus](inversion_locus.png)
- ![devices_nmos_vs_t](devices_nmos_vs_t.png)
- ![devices_pmos_vs_t](devices_pmos_vs_t.png)
- ![devices_ieff_vs_vdd](devices_ieff_vs_vdd.png)
- ![devices_playback](devices_playback.png)
