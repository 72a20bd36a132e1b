# Figures not yet met

The one list of acceptance figures of the mission that are not met today, or not built:
figure, limit, measured value, the command that prints it. Only a test of a figure listed
here may be xfail (strict, in `tests/test_unmet.py`); a row leaves the list only together
with the test that shows the figure met. No release while it has a row.

| figure | limit | measured | command that prints it |
|---|---|---|---|
| planted device-model faults (the threshold temperature coefficient's sign flipped; Ec L with L in um treated as nm, and x1000) caught on a CK->Q arc by the held-out gate | fails by value | planted before the calculator's fit, the refit absorbs them: held-out worst 0.54 to 0.57 of the allowance (Ec L and the VT flip) and V_cross moves 1.1 mV at most (VT tempco). The device playback gate catches each (Ieff off 71 % and 259x for Ec L); the VT flip in the saved calculator puts V_cross 152 to 336 mV off the direct sweep (V_cross gate) | `scripts/zavsat run` (report section Planted faults) |
| temperature inversion of every flop arc (CLK->Q_N of sg13g2_dfrbp_1, and sg13g2_dfrbp_2 and sg13g2_sdfbbp_1) | within 30 mV of a direct sweep | not run: of the flops the main job and CI sweep sg13g2_dfrbp_1 CLK->Q only (V_cross worst 7 mV, locus 22 mV); the main job sweeps every arc of the latches and the clock gate (CI: the clock gate's V_cross) | `scripts/zavsat inversion --cell sg13g2_dfrbp_2` (every arc of the cell) |
| temperature inversion of sg13g2_slgcp_1 CLK->GCLK (the gates `unmet.gates` names) | within 30 mV of a direct sweep | 7 of 8 table entries within 27.5 mV; at the slow slew into the small load (0.0966 ns, 0.001 pF) V_cross is 24 mV (rise) and 42 mV (fall) below the direct sweep, the locus up to 51 mV off, and V_inv(0 C) of the rise none in 0.70..1.65 V against 1.539 V direct. There the clock's ramp reaches GCLK through a single NAND stage: the calculator's form (the output stage's drive) does not carry the ramp's share of the delay, as with the class's transitions (`[wider_bounds]`) | `scripts/zavsat inversion --cell sg13g2_slgcp_1` |
| Liberty file, report_dcalc and write_path_spice path at each written use corner, in one run and in CI | path within 10 %, dcalc within 1 % | the main job and CI write sensor_0p90V_m40C only; each automotive corner passes run on its own | `scripts/zavsat run --corner automotive_1p08V_125C` (and _150C) |
| shipped corners other than typical 1.2 V/25 C (typ 1.5 V, slow 1.08/1.35 V, fast 1.32/1.65 V) | median within 25 % (plain), no point above 1.02 x shipped | not built | - |
| extracted (layout) netlists against the shipped tables | median within 10 % | not built | - |
