# Zavsat spine at sensor_0p90V_m40C (mos_tt, 0.9 V, -40.0 C)

Run: `zavsat --quiet run --out /tmp/zdev/main2`, commit f642fe65231b, 2026-12-17 17:41 UTC.

## Devices

240 points: sg13_lv_nmos and sg13_lv_pmos at W = 0.15, 0.42, 0.74, 1.12, 10 um x L = 0.13, 0.26, 1, 10 um, at -40, 0, 27, 85, 125, 150 C (outside -40..125 C: extrapolated, flagged).

### Kit spec (27 C, each at its own measurement condition)

| parameter | W x L (um) | measured | unit | min | target | max | deviation | inside | note |
|---|---|---|---|---|---|---|---|---|---|
| VTN10x013 | 10 x 0.13 | 0.4997 | V | 0.43 | 0.5 | 0.55 | -0.1 % | yes |  |
| VTN10x10 | 10 x 10 | 0.2009 | V | 0.16 | 0.2 | 0.24 | +0.5 % | yes |  |
| VTN015x013 | 0.15 x 0.13 | 0.5301 | V | 0.4 | 0.54 | 0.68 | -1.8 % | yes |  |
| IDSN013 | 10 x 0.13 | 479.1 | µA/µm | 380 | 480 | 600 | -0.2 % | yes |  |
| IOFFN013 | 10 x 0.13 | -10.2 | LOG10 (A/µm) |  | -10 | -9 | -2.0 % | yes |  |
| DIBLN013 | 10 x 0.13 | 48.23 | mV/V | 20 | 50 | 80 | -3.5 % | yes |  |
| SSN013 | 10 x 0.13 | 83.35 | mV/dec | 76 | 82 | 88 | +1.6 % | yes |  |
| BVDSSN013 | 10 x 0.13 | 3.015 | V | 2 | 2.7 |  | +11.7 % | yes |  |
| LEFFN013 | 10 x 0.13 | 0.1681 | µm | 0.1 | 0.14 | 0.19 | +20.1 % | yes | lengths 0.13, 0.18 um (A.g1 names 0.13 and 0.18) |
| WEFFN015 | 0.15 x 0.13 | 0.2191 | µm | 0.09 | 0.15 | 0.22 | +46.1 % | yes | widths 0.15 and 10 um (A.h1) |
| VTP10x013 | 10 x 0.13 | -0.4608 | V | -0.53 | -0.47 | -0.41 | +2.0 % | yes |  |
| VTP10x10 | 10 x 10 | -0.3539 | V | -0.41 | -0.36 | -0.31 | +1.7 % | yes |  |
| VTP015x013 | 0.15 x 0.13 | -0.4744 | V | -0.58 | -0.48 | -0.38 | +1.2 % | yes |  |
| IDSP013 | 10 x 0.13 | -203.1 | µA/µm | -270 | -215 | -170 | +5.5 % | yes |  |
| IOFFP013 | 10 x 0.13 | -10.46 | LOG10 (A/µm) |  | -10.3 | -9.3 | -1.5 % | yes |  |
| DIBLP013 | 10 x 0.13 | 39.22 | mV/V | 25 | 50 | 75 | -21.6 % | yes |  |
| SSP013 | 10 x 0.13 | -86.01 | mV/dec | -87 | -81 | -75 | -6.2 % | yes |  |
| BVDSSP013 | 10 x 0.13 | -3.075 | V |  | -2.9 | -2.2 | -6.0 % | yes |  |
| LEFFP013 | 10 x 0.13 | 0.09822 | µm | 0.07 | 0.1 | 0.13 | -1.8 % | yes | lengths 0.13, 0.18 um (A.g1 names 0.13 and 0.18) |
| WEFFP015 | 0.15 x 0.13 | 0.264 | µm | 0.17 | 0.24 | 0.31 | +10.0 % | yes | widths 0.15 and 10 um (A.h1) |

### Temperature coefficients (least squares over -40, 0, 27, 85, 125 C; 150 C predicted)

Reference 27 C. Linear: per K; mu: the exponent m of mu ~ T^-m. Residual: rms and worst of the fit over its temperatures. 150 C: the coefficient's prediction against the 150 C sweep.

| device | W x L (um) | parameter | at 27 C | coefficient | rel. (%/K) | rms residual | worst residual | 150 C error |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 10 x 0.13 | vt_v | 0.4994 | -0.0007039 V/K | -0.141 | 0.000336 | 0.00045 (0.1 %) | +0.4 % |
| sg13_lv_nmos | 10 x 0.13 | ss_mv_per_dec | 81.89 | 0.2812 mV/dec/K | +0.343 | 1.91 | 2.82 (4.7 %) | +1.0 % |
| sg13_lv_nmos | 10 x 0.13 | idsat_ua_per_um | 476.9 | -0.4698 uA/um/K | -0.099 | 1.94 | 2.83 (0.6 %) | +0.4 % |
| sg13_lv_nmos | 10 x 0.13 | mu_cm2_per_vs | 275.2 | 0.6151 exponent of T | -0.205 | 18 | 25 (8.4 %) | +15.1 % |
| sg13_lv_nmos | 10 x 0.13 | vsat_cm_per_s | 1.239e+07 | -2.951e+04 cm/s/K | -0.238 | 6.81e+05 | 9.51e+05 (6.8 %) | -13.4 % |
| sg13_lv_nmos | 10 x 0.13 | ec_v_per_um | 8.847 | -0.003455 V/um/K | -0.039 | 0.908 | 1.25 (13.3 %) | -19.4 % |
| sg13_lv_nmos | 10 x 0.13 | ieff_ua_per_um_0p70 | 30.09 | 0.07492 uA/um/K | +0.249 | 0.249 | 0.334 (1.4 %) | +1.5 % |
| sg13_lv_nmos | 10 x 0.13 | ieff_ua_per_um_0p80 | 56.31 | 0.06925 uA/um/K | +0.123 | 0.656 | 0.899 (1.8 %) | +2.1 % |
| sg13_lv_nmos | 10 x 0.13 | ieff_ua_per_um_0p90 | 90.91 | 0.03854 uA/um/K | +0.042 | 0.99 | 1.38 (1.6 %) | +2.0 % |
| sg13_lv_nmos | 10 x 0.13 | ieff_ua_per_um_1p00 | 132.5 | -0.01375 uA/um/K | -0.010 | 1.15 | 1.62 (1.2 %) | +1.5 % |
| sg13_lv_nmos | 10 x 0.13 | ieff_ua_per_um_1p08 | 170 | -0.06659 uA/um/K | -0.039 | 1.16 | 1.65 (1.0 %) | +1.1 % |
| sg13_lv_nmos | 10 x 0.13 | ieff_ua_per_um_1p20 | 231.8 | -0.1588 uA/um/K | -0.069 | 1.04 | 1.5 (0.6 %) | +0.6 % |
| sg13_lv_nmos | 10 x 0.13 | ieff_ua_per_um_1p32 | 299.2 | -0.2627 uA/um/K | -0.088 | 0.848 | 1.24 (0.4 %) | +0.2 % |
| sg13_lv_nmos | 10 x 0.13 | ieff_ua_per_um_1p50 | 408.7 | -0.4358 uA/um/K | -0.107 | 0.529 | 0.747 (0.2 %) | -0.1 % |
| sg13_lv_nmos | 10 x 0.13 | ieff_ua_per_um_1p65 | 505.9 | -0.5937 uA/um/K | -0.117 | 0.379 | 0.587 (0.1 %) | -0.4 % |
| sg13_lv_pmos | 10 x 0.13 | vt_v | 0.4578 | -0.0006956 V/K | -0.152 | 0.00256 | 0.00328 (0.7 %) | +2.0 % |
| sg13_lv_pmos | 10 x 0.13 | ss_mv_per_dec | 83.03 | 0.3094 mV/dec/K | +0.373 | 1.63 | 2.93 (3.4 %) | +0.9 % |
| sg13_lv_pmos | 10 x 0.13 | idsat_ua_per_um | 205.3 | -0.1302 uA/um/K | -0.063 | 1.85 | 2.48 (1.1 %) | -2.2 % |
| sg13_lv_pmos | 10 x 0.13 | mu_cm2_per_vs | 76.57 | 0.4913 exponent of T | -0.164 | 0.359 | 0.64 (0.8 %) | +0.5 % |
| sg13_lv_pmos | 10 x 0.13 | vsat_cm_per_s | 8.254e+06 | -1.186e+04 cm/s/K | -0.144 | 2.39e+05 | 4.72e+05 (6.1 %) | -9.9 % |
| sg13_lv_pmos | 10 x 0.13 | ec_v_per_um | 21.3 | 0.002707 V/um/K | +0.013 | 0.593 | 1.14 (5.7 %) | -7.7 % |
| sg13_lv_pmos | 10 x 0.13 | ieff_ua_per_um_0p70 | 12.46 | 0.03314 uA/um/K | +0.266 | 0.255 | 0.322 (3.0 %) | -4.4 % |
| sg13_lv_pmos | 10 x 0.13 | ieff_ua_per_um_0p80 | 22.61 | 0.03354 uA/um/K | +0.148 | 0.355 | 0.46 (2.2 %) | -3.5 % |
| sg13_lv_pmos | 10 x 0.13 | ieff_ua_per_um_0p90 | 35.91 | 0.02805 uA/um/K | +0.078 | 0.459 | 0.602 (1.7 %) | -2.9 % |
| sg13_lv_pmos | 10 x 0.13 | ieff_ua_per_um_1p00 | 52.14 | 0.01591 uA/um/K | +0.031 | 0.583 | 0.769 (1.5 %) | -2.7 % |
| sg13_lv_pmos | 10 x 0.13 | ieff_ua_per_um_1p08 | 67.08 | 0.001762 uA/um/K | +0.003 | 0.706 | 0.935 (1.4 %) | -2.6 % |
| sg13_lv_pmos | 10 x 0.13 | ieff_ua_per_um_1p20 | 92.35 | -0.02588 uA/um/K | -0.028 | 0.923 | 1.23 (1.3 %) | -2.5 % |
| sg13_lv_pmos | 10 x 0.13 | ieff_ua_per_um_1p32 | 120.7 | -0.06032 uA/um/K | -0.050 | 1.17 | 1.56 (1.2 %) | -2.4 % |
| sg13_lv_pmos | 10 x 0.13 | ieff_ua_per_um_1p50 | 168.3 | -0.1228 uA/um/K | -0.073 | 1.58 | 2.11 (1.2 %) | -2.4 % |
| sg13_lv_pmos | 10 x 0.13 | ieff_ua_per_um_1p65 | 212.1 | -0.1835 uA/um/K | -0.087 | 1.95 | 2.61 (1.2 %) | -2.4 % |

Worst residual of each coefficient over every W x L (relative to the value):

- sg13_lv_nmos ec_v_per_um: worst residual 407.87 % at 10 x 10 um
- sg13_lv_pmos ec_v_per_um: worst residual 271.56 % at 0.15 x 10 um
- sg13_lv_nmos idsat_ua_per_um: worst residual 5.80 % at 10 x 10 um
- sg13_lv_pmos idsat_ua_per_um: worst residual 4.32 % at 0.15 x 10 um
- sg13_lv_nmos ieff_ua_per_um_0p70: worst residual 4.17 % at 10 x 10 um
- sg13_lv_pmos ieff_ua_per_um_0p70: worst residual 3.69 % at 0.15 x 10 um
- sg13_lv_nmos ieff_ua_per_um_0p80: worst residual 5.09 % at 10 x 10 um
- sg13_lv_pmos ieff_ua_per_um_0p80: worst residual 3.76 % at 0.15 x 10 um
- sg13_lv_nmos ieff_ua_per_um_0p90: worst residual 5.71 % at 10 x 10 um
- sg13_lv_pmos ieff_ua_per_um_0p90: worst residual 3.81 % at 0.15 x 10 um
- sg13_lv_nmos ieff_ua_per_um_1p00: worst residual 6.08 % at 10 x 10 um
- sg13_lv_pmos ieff_ua_per_um_1p00: worst residual 3.97 % at 0.15 x 10 um
- sg13_lv_nmos ieff_ua_per_um_1p08: worst residual 6.24 % at 10 x 10 um
- sg13_lv_pmos ieff_ua_per_um_1p08: worst residual 4.06 % at 0.15 x 10 um
- sg13_lv_nmos ieff_ua_per_um_1p20: worst residual 6.33 % at 10 x 10 um
- sg13_lv_pmos ieff_ua_per_um_1p20: worst residual 4.16 % at 0.15 x 10 um
- sg13_lv_nmos ieff_ua_per_um_1p32: worst residual 6.29 % at 10 x 10 um
- sg13_lv_pmos ieff_ua_per_um_1p32: worst residual 4.20 % at 0.15 x 10 um
- sg13_lv_nmos ieff_ua_per_um_1p50: worst residual 6.09 % at 10 x 10 um
- sg13_lv_pmos ieff_ua_per_um_1p50: worst residual 4.21 % at 0.15 x 10 um
- sg13_lv_nmos ieff_ua_per_um_1p65: worst residual 5.85 % at 10 x 10 um
- sg13_lv_pmos ieff_ua_per_um_1p65: worst residual 4.17 % at 0.15 x 10 um
- sg13_lv_nmos mu_cm2_per_vs: worst residual 8.42 % at 10 x 0.13 um
- sg13_lv_pmos mu_cm2_per_vs: worst residual 1.28 % at 1.12 x 10 um
- sg13_lv_nmos ss_mv_per_dec: worst residual 5.95 % at 0.74 x 1 um
- sg13_lv_pmos ss_mv_per_dec: worst residual 5.71 % at 1.12 x 10 um
- sg13_lv_nmos vsat_cm_per_s: worst residual 133.06 % at 1.12 x 10 um
- sg13_lv_pmos vsat_cm_per_s: worst residual 114.68 % at 10 x 10 um
- sg13_lv_nmos vt_v: worst residual 1.30 % at 0.15 x 10 um
- sg13_lv_pmos vt_v: worst residual 1.22 % at 1.12 x 10 um

### The drive model (joint fit over temperature, per W x L), at the reference device

- sg13_lv_nmos 10 x 0.13 um: VT = 0.4904 V -0.459 mV/K, mu = 278.3 cm2/Vs (T/300K)^-0.40, vsat = 9.76e+06 cm/s -2.91e+04 cm/s/K, theta = 0.003 1/V, eta = 0.053, n = 1.372; Ieff rms 2.04 %, worst 2.88 %
- sg13_lv_pmos 10 x 0.13 um: VT = 0.4635 V -0.599 mV/K, mu = 76.2 cm2/Vs (T/300K)^-0.65, vsat = 3e+07 cm/s -3.04e+04 cm/s/K, theta = 0.577 1/V, eta = 0.071, n = 1.388; Ieff rms 1.05 %, worst 2.33 %
- worst Ieff residual of the joint fits over every W x L and fitted temperature: sg13_lv_nmos 3.94 %, sg13_lv_pmos 2.49 %

### Playback in ngspice (behavioural sources beside the transistor)

| device | W x L (um) | T (C) | held out of the fit | worst Id | worst Ieff | worst IH | worst IL |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.74 x 0.13 | 27 | width 0.74 um | 10.5 % | 4.4 % | 4.4 % | 54.6 % |
| sg13_lv_nmos | 10 x 0.26 | 27 | length 0.26 um | 19.0 % | 10.3 % | 11.0 % | 37.1 % |
| sg13_lv_nmos | 10 x 0.13 | 85 | temperature 85 C | 10.4 % | 2.7 % | 2.5 % | 37.4 % |
| sg13_lv_nmos | 0.74 x 0.26 | 85 | width 0.74 um, length 0.26 um, temperature 85 C | 17.4 % | 7.3 % | 7.5 % | 25.8 % |
| sg13_lv_nmos | 10 x 0.13 | -40 | none | 9.5 % | 2.9 % | 3.5 % | 81.3 % |
| sg13_lv_nmos | 10 x 0.13 | 0 | none | 8.3 % | 2.6 % | 2.4 % | 65.6 % |
| sg13_lv_nmos | 10 x 0.13 | 27 | none | 8.5 % | 2.7 % | 2.6 % | 55.4 % |
| sg13_lv_nmos | 10 x 0.13 | 85 | none | 10.2 % | 2.1 % | 1.8 % | 37.8 % |
| sg13_lv_nmos | 10 x 0.13 | 125 | none | 11.1 % | 0.6 % | 1.5 % | 29.2 % |
| sg13_lv_nmos | 10 x 0.13 | 150 | temperature 150 C (extrapolated) | 10.9 % | 2.1 % | 3.2 % | 25.1 % |
| sg13_lv_pmos | 0.74 x 0.13 | 27 | width 0.74 um | 14.8 % | 1.5 % | 1.6 % | 4.4 % |
| sg13_lv_pmos | 10 x 0.26 | 27 | length 0.26 um | 34.1 % | 13.8 % | 13.9 % | 24.8 % |
| sg13_lv_pmos | 10 x 0.13 | 85 | temperature 85 C | 14.6 % | 1.0 % | 0.8 % | 9.7 % |
| sg13_lv_pmos | 0.74 x 0.26 | 85 | width 0.74 um, length 0.26 um, temperature 85 C | 31.4 % | 10.8 % | 10.7 % | 19.9 % |
| sg13_lv_pmos | 10 x 0.13 | -40 | none | 14.8 % | 2.3 % | 2.3 % | 29.0 % |
| sg13_lv_pmos | 10 x 0.13 | 0 | none | 14.9 % | 1.4 % | 1.5 % | 5.8 % |
| sg13_lv_pmos | 10 x 0.13 | 27 | none | 14.9 % | 1.6 % | 1.6 % | 7.1 % |
| sg13_lv_pmos | 10 x 0.13 | 85 | none | 14.7 % | 0.8 % | 0.7 % | 8.1 % |
| sg13_lv_pmos | 10 x 0.13 | 125 | none | 14.6 % | 1.3 % | 1.5 % | 4.7 % |
| sg13_lv_pmos | 10 x 0.13 | 150 | temperature 150 C (extrapolated) | 14.6 % | 2.8 % | 2.9 % | 6.0 % |
- sg13_lv_nmos, held-out points: worst Id 19.0 %, worst Ieff 10.3 %
- sg13_lv_pmos, held-out points: worst Id 34.1 %, worst Ieff 13.8 %

Id(VGS, VDS) surfaces: 11 transistor sizes of the cells x 6 temperatures (sg13_lv_nmos_w0.42_l0.13_ng1, sg13_lv_nmos_w0.55_l0.13_ng1, sg13_lv_nmos_w0.64_l0.13_ng1, sg13_lv_nmos_w0.74_l0.13_ng1, sg13_lv_nmos_w1.48_l0.13_ng2, sg13_lv_pmos_w0.42_l0.13_ng1, sg13_lv_pmos_w0.64_l0.13_ng1, sg13_lv_pmos_w0.84_l0.13_ng1, sg13_lv_pmos_w1.12_l0.13_ng1, sg13_lv_pmos_w1_l0.13_ng1, sg13_lv_pmos_w2.24_l0.13_ng2).


## Calculator (sg13g2_dfrbp_1 CK->Q)

Anchors, each table entry its own (the middle supply of every arc's entries is under "Every sequential arc"): entry (0, 0): 0.75 V/-40 C, 0.75 V/55 C, 0.75 V/150 C, 1.58 V/-40 C, 1.58 V/55 C, 1.58 V/150 C, 1.16 V/-40 C, 1.16 V/55 C, 1.16 V/150 C; entry (0, 1): 0.75 V/-40 C, 0.75 V/55 C, 0.75 V/150 C, 1.58 V/-40 C, 1.58 V/55 C, 1.58 V/150 C, 1.11 V/-40 C, 1.11 V/55 C, 1.11 V/150 C; entry (1, 0): 0.75 V/-40 C, 0.75 V/55 C, 0.75 V/150 C, 1.58 V/-40 C, 1.58 V/55 C, 1.58 V/150 C, 1.24 V/-40 C, 1.24 V/55 C, 1.24 V/150 C; entry (1, 1): 0.75 V/-40 C, 0.75 V/55 C, 0.75 V/150 C, 1.58 V/-40 C, 1.58 V/55 C, 1.58 V/150 C, 1.16 V/-40 C, 1.16 V/55 C, 1.16 V/150 C; worst anchor residual 1.2 %.

Held out: the spec's grid, 55 (VDD, T) points, every table entry run (all in the main job, heldout_sweep.ci_entries in CI) of every kind, against the independent deck (its own stimulus and measurement). Worst and RMS relative error per arc class and temperature (150 C: extrapolated):

| class | T (C) | points | worst | RMS | worst at |
|---|---|---|---|---|---|
| cell_rise | all | 220 | -2.20 % | 0.52 % | 0.7 V -40 C #2 |
| cell_rise | -40 | 36 | -2.20 % | 0.73 % | 0.7 V -40 C #2 |
| cell_rise | 0 | 40 | +1.72 % | 0.58 % | 0.9 V 0 C #2 |
| cell_rise | 25 | 36 | +1.64 % | 0.58 % | 0.8 V 25 C #2 |
| cell_rise | 85 | 36 | +1.10 % | 0.44 % | 0.8 V 85 C #2 |
| cell_rise | 125 | 36 | -0.80 % | 0.33 % | 1.2 V 125 C #2 |
| cell_rise | 150 (extrapolated) | 36 | +0.78 % | 0.36 % | 1.65 V 150 C #2 |
| cell_fall | all | 220 | -2.81 % | 0.58 % | 0.7 V -40 C #2 |
| cell_fall | -40 | 36 | -2.81 % | 0.90 % | 0.7 V -40 C #2 |
| cell_fall | 0 | 40 | +2.18 % | 0.69 % | 0.9 V 0 C #2 |
| cell_fall | 25 | 36 | +1.94 % | 0.63 % | 0.9 V 25 C #2 |
| cell_fall | 85 | 36 | +1.16 % | 0.41 % | 0.8 V 85 C #2 |
| cell_fall | 125 | 36 | -0.74 % | 0.30 % | 1.2 V 125 C #2 |
| cell_fall | 150 (extrapolated) | 36 | +0.73 % | 0.30 % | 1.65 V 150 C #2 |
| rise_transition | all | 220 | -2.14 % | 0.52 % | 0.7 V -40 C #2 |
| rise_transition | -40 | 36 | -2.14 % | 0.96 % | 0.7 V -40 C #2 |
| rise_transition | 0 | 40 | -1.57 % | 0.51 % | 0.7 V 0 C #2 |
| rise_transition | 25 | 36 | -1.06 % | 0.36 % | 0.7 V 25 C #2 |
| rise_transition | 85 | 36 | +1.27 % | 0.34 % | 1.65 V 85 C #0 |
| rise_transition | 125 | 36 | +0.79 % | 0.30 % | 1.65 V 125 C #0 |
| rise_transition | 150 (extrapolated) | 36 | -0.65 % | 0.29 % | 1.08 V 150 C #0 |
| fall_transition | all | 220 | -0.84 % | 0.31 % | 1 V 0 C #2 |
| fall_transition | -40 | 36 | +0.82 % | 0.39 % | 1.5 V -40 C #2 |
| fall_transition | 0 | 40 | -0.84 % | 0.37 % | 1 V 0 C #2 |
| fall_transition | 25 | 36 | -0.58 % | 0.29 % | 1 V 25 C #2 |
| fall_transition | 85 | 36 | -0.58 % | 0.26 % | 1.65 V 85 C #1 |
| fall_transition | 125 | 36 | -0.56 % | 0.26 % | 1.65 V 125 C #1 |
| fall_transition | 150 (extrapolated) | 36 | -0.57 % | 0.28 % | 0.7 V 150 C #1 |

Error histograms of every arc class (flop CK->Q and CK->Q_N, latch enable->Q and D->Q, clock gate CLK->GCLK; each of its four kinds, pooled over the arcs of the class that ran held-out points):

![heldout_histograms](heldout_histograms.png)


## Gates

- PASS heldout CK->Q (calculator vs independent direct runs): measured 0.561488, limit 1 (error/allowance; worst relative error 0.0281, worst absolute 0.03375 ns; allowance max(0.05, 0.002 ns))
- PASS heldout sg13g2_dfrbp_1 CLK->Q cell_rise over 55 (VDD, T) points: measured 0.439154, limit 1 (error/allowance; worst relative error 0.0220, worst absolute 0.02673 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, -40 C, table point 2
- PASS heldout sg13g2_dfrbp_1 CLK->Q cell_fall over 55 (VDD, T) points: measured 0.561488, limit 1 (error/allowance; worst relative error 0.0281, worst absolute 0.03375 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, -40 C, table point 2
- PASS heldout sg13g2_dfrbp_1 CLK->Q rise_transition over 55 (VDD, T) points: measured 0.428631, limit 1 (error/allowance; worst relative error 0.0214, worst absolute 0.003558 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, -40 C, table point 2
- PASS heldout sg13g2_dfrbp_1 CLK->Q fall_transition over 55 (VDD, T) points: measured 0.14926, limit 1 (error/allowance; worst relative error 0.0084, worst absolute 0.001767 ns; allowance max(0.05, 0.002 ns)) worst at 1.08 V, -40 C, table point 3
- PASS kit spec VTN10x013 (A.a1, 10 x 0.13 um) in 0.43..0.55 V: measured 0.499746, limit 0.55
- PASS kit spec VTN10x10 (A.a1, 10 x 10 um) in 0.16..0.24 V: measured 0.200949, limit 0.24
- PASS kit spec VTN015x013 (A.a1, 0.15 x 0.13 um) in 0.4..0.68 V: measured 0.530141, limit 0.4
- PASS kit spec IDSN013 (A.b1, 10 x 0.13 um) in 380..600 µA/µm: measured 479.144, limit 380
- PASS kit spec IOFFN013 (A.c1, 10 x 0.13 um) in -inf..-9 LOG10 (A/µm): measured -10.2018, limit -9
- PASS kit spec DIBLN013 (A.d1, 10 x 0.13 um) in 20..80 mV/V: measured 48.2264, limit 20
- PASS kit spec SSN013 (A.e, 10 x 0.13 um) in 76..88 mV/dec: measured 83.3482, limit 88
- PASS kit spec BVDSSN013 (A.f1, 10 x 0.13 um) in 2..inf V: measured 3.01534, limit 2
- PASS kit spec LEFFN013 (A.g1, 10 x 0.13 um) in 0.1..0.19 µm: measured 0.168095, limit 0.19
- PASS kit spec WEFFN015 (A.h1, 0.15 x 0.13 um) in 0.09..0.22 µm: measured 0.219148, limit 0.22
- PASS kit spec VTP10x013 (A.a1, 10 x 0.13 um) in -0.53..-0.41 V: measured -0.460756, limit -0.41
- PASS kit spec VTP10x10 (A.a1, 10 x 10 um) in -0.41..-0.31 V: measured -0.353932, limit -0.31
- PASS kit spec VTP015x013 (A.a1, 0.15 x 0.13 um) in -0.58..-0.38 V: measured -0.474387, limit -0.38
- PASS kit spec IDSP013 (A.b1, 10 x 0.13 um) in -270..-170 µA/µm: measured -203.077, limit -170
- PASS kit spec IOFFP013 (A.c1, 10 x 0.13 um) in -inf..-9.3 LOG10 (A/µm): measured -10.4562, limit -9.3
- PASS kit spec DIBLP013 (A.d1, 10 x 0.13 um) in 25..75 mV/V: measured 39.224, limit 25
- PASS kit spec SSP013 (A.e, 10 x 0.13 um) in -87..-75 mV/dec: measured -86.0109, limit -87
- PASS kit spec BVDSSP013 (A.f1, 10 x 0.13 um) in -inf..-2.2 V: measured -3.07498, limit -2.2
- PASS kit spec LEFFP013 (A.g1, 10 x 0.13 um) in 0.07..0.13 µm: measured 0.0982201, limit 0.07
- PASS kit spec WEFFP015 (A.h1, 0.15 x 0.13 um) in 0.17..0.31 µm: measured 0.264038, limit 0.31
- PASS device playback in ngspice, model vs transistor Ieff, 10 in-sample points: measured 0.0287595, limit 0.05 (worst sg13_lv_nmos 10 x 0.13 um at -40 C)
- PASS shipped-corner median |error| of sg13g2_dfrbp_1 CLK->Q (plain netlist): measured 0.0476486, limit 0.25
- PASS plain-netlist bound: max ours/shipped of sg13g2_dfrbp_1 CLK->Q: measured 0.992998, limit 1.02 (max at CLK->Q cell_rise, slew 0.0186 ns, load 0.0234 pF: ours 0.246883 ns, shipped 0.248624 ns)
- PASS shipped-corner median |error| of sg13g2_dlhq_1 D->Q and GATE->Q (plain netlist): measured 0.0566323, limit 0.25
- PASS plain-netlist bound: max ours/shipped of sg13g2_dlhq_1 D->Q and GATE->Q: measured 0.969286, limit 1.02 (max at GATE->Q cell_rise, slew 0.0186 ns, load 0.0234 pF: ours 0.210456 ns, shipped 0.217125 ns)
- PASS shipped-corner median |error| of sg13g2_dllrq_1 D->Q and GATE_N->Q (plain netlist): measured 0.0413699, limit 0.25
- PASS plain-netlist bound: max ours/shipped of sg13g2_dllrq_1 D->Q and GATE_N->Q: measured 0.972226, limit 1.02 (max at GATE_N->Q cell_fall, slew 0.0186 ns, load 0.0234 pF: ours 0.209211 ns, shipped 0.215188 ns)
- PASS Yosys maps the check design onto zavsat_sensor_0p90V_m40C.lib alone: a flop, a latch (dfflibmap): measured 1, limit 1 (cells {'sg13g2_inv_1': 3, 'sg13g2_nand2_1': 9, 'sg13g2_dfrbp_1': 3, 'sg13g2_dlhq_1': 1})
- PASS OpenSTA report_dcalc vs the calculator, 8 arcs on the path: measured 1.41659e-05, limit 0.01 (worst at sg13g2_nand2_1 A->Y rise: OpenSTA 0.051886 ns, calculator 0.0518853 ns)
- PASS OpenSTA report_dcalc vs the calculator on every arc of every cell, 28 arc edges: measured 4.00999e-06, limit 0.01 (worst at sg13g2_buf_4 A->X fall: OpenSTA 0.141505 ns, calculator 0.141506 ns)
- PASS path ff1/CLK -> ff2/D: ngspice of write_path_spice vs OpenSTA: measured 0.0463317, limit 0.1 (worst on the rise edge: ngspice 0.462479 ns, OpenSTA 0.442 ns)

## Left out of the Liberty file

Each arc or cell below missed an accuracy gate of the specification: it is not in zavsat_sensor_0p90V_m40C.lib (a cell whose only delay arcs these are goes with them).

- sg13g2_slgcp_1 CLK->GCLK: FAIL inversion locus V_inv(T) sg13g2_slgcp_1 CLK->GCLK, calculator vs direct sweep, 24 entries: measured inf, limit 0.03 (V; worst V_inv(0 C) rise slew 0.0966 ns load 0.001 pF: calculator none, direct 1.5391 V; sensitivity +0.12 % per 100 mV, 423 mV per 0.5 % of the ratio)

## Every sequential arc

Each arc through the calculator: each flop's CLK->output through each data path that differs, each latch's enable->Q and D->Q, the clock gate's CLK->GCLK. Its calculator's worst anchor residual, and its held-out gate per class (worst error over the allowance; every arc on every table entry in the main job, the arcs of heldout_sweep.ci_arcs on heldout_sweep.ci_entries in CI).

| arc | anchor residual | entries run | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->Q | 1.2 % | 220 | PASS 0.439 | PASS 0.561 | PASS 0.429 | PASS 0.149 |
| sg13g2_dfrbp_1 CLK->Q_N | 1.3 % | 220 | PASS 0.698 | PASS 0.526 | PASS 0.262 | PASS 0.158 |
| sg13g2_dfrbp_2 CLK->Q | 1.2 % | 220 | PASS 0.377 | PASS 0.490 | PASS 0.475 | PASS 0.160 |
| sg13g2_dfrbp_2 CLK->Q_N | 1.3 % | 220 | PASS 0.651 | PASS 0.479 | PASS 0.176 | PASS 0.178 |
| sg13g2_sdfbbp_1 CLK->Q | 1.0 % | 220 | PASS 0.301 | PASS 0.356 | PASS 0.428 | PASS 0.128 |
| sg13g2_sdfbbp_1 CLK->Q_N | 1.1 % | 220 | PASS 0.406 | PASS 0.336 | PASS 0.302 | PASS 0.201 |
| sg13g2_dlhq_1 GATE->Q | 1.7 % | 220 | PASS 0.526 | PASS 0.578 | PASS 0.271 | PASS 0.127 |
| sg13g2_dlhq_1 D->Q | 1.8 % | 220 | PASS 0.528 | PASS 0.497 | PASS 0.283 | PASS 0.129 |
| sg13g2_dllrq_1 GATE_N->Q | 0.7 % | 220 | PASS 0.355 | PASS 0.404 | PASS 0.285 | PASS 0.122 |
| sg13g2_dllrq_1 D->Q | 1.8 % | 220 | PASS 0.513 | PASS 0.451 | PASS 0.308 | PASS 0.129 |
| sg13g2_slgcp_1 CLK->GCLK | 2.0 % | 220 | PASS 0.850 | PASS 0.784 | PASS 0.218 | PASS 0.280 |

Held-out worst and RMS relative error per arc and class, over every (VDD, T) of the grid and every entry run:

| arc | class | points | worst | RMS | worst at |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->Q | cell_rise | 220 | -2.20 % | 0.52 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_1 CLK->Q | cell_fall | 220 | -2.81 % | 0.58 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_1 CLK->Q | rise_transition | 220 | -2.14 % | 0.52 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_1 CLK->Q | fall_transition | 220 | -0.84 % | 0.31 % | 1 V 0 C #2 |
| sg13g2_dfrbp_1 CLK->Q_N | cell_rise | 220 | -3.49 % | 0.72 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_1 CLK->Q_N | cell_fall | 220 | -2.63 % | 0.59 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_1 CLK->Q_N | rise_transition | 220 | -1.31 % | 0.28 % | 0.7 V -40 C #0 |
| sg13g2_dfrbp_1 CLK->Q_N | fall_transition | 220 | -0.79 % | 0.28 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_2 CLK->Q | cell_rise | 220 | -1.89 % | 0.55 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_2 CLK->Q | cell_fall | 220 | -2.45 % | 0.55 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_2 CLK->Q | rise_transition | 220 | -2.37 % | 0.51 % | 0.7 V -40 C #0 |
| sg13g2_dfrbp_2 CLK->Q | fall_transition | 220 | -1.01 % | 0.40 % | 1 V 0 C #2 |
| sg13g2_dfrbp_2 CLK->Q_N | cell_rise | 220 | -3.26 % | 0.74 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_2 CLK->Q_N | cell_fall | 220 | -2.40 % | 0.63 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_2 CLK->Q_N | rise_transition | 220 | -1.35 % | 0.42 % | 1.65 V 150 C #0 |
| sg13g2_dfrbp_2 CLK->Q_N | fall_transition | 220 | -0.90 % | 0.34 % | 1.08 V 0 C #2 |
| sg13g2_sdfbbp_1 CLK->Q | cell_rise | 220 | -1.50 % | 0.37 % | 0.7 V -40 C #2 |
| sg13g2_sdfbbp_1 CLK->Q | cell_fall | 220 | -1.78 % | 0.38 % | 0.7 V -40 C #2 |
| sg13g2_sdfbbp_1 CLK->Q | rise_transition | 220 | -2.14 % | 0.50 % | 0.7 V -40 C #2 |
| sg13g2_sdfbbp_1 CLK->Q | fall_transition | 220 | +1.00 % | 0.31 % | 1.65 V 0 C #2 |
| sg13g2_sdfbbp_1 CLK->Q_N | cell_rise | 220 | -2.03 % | 0.42 % | 0.7 V -40 C #2 |
| sg13g2_sdfbbp_1 CLK->Q_N | cell_fall | 220 | -1.68 % | 0.40 % | 0.7 V -40 C #2 |
| sg13g2_sdfbbp_1 CLK->Q_N | rise_transition | 220 | -1.51 % | 0.31 % | 0.7 V -40 C #2 |
| sg13g2_sdfbbp_1 CLK->Q_N | fall_transition | 220 | -1.55 % | 0.43 % | 1.65 V 150 C #2 |
| sg13g2_dlhq_1 GATE->Q | cell_rise | 220 | -2.63 % | 0.58 % | 0.7 V -40 C #2 |
| sg13g2_dlhq_1 GATE->Q | cell_fall | 220 | -2.89 % | 0.64 % | 0.7 V -40 C #2 |
| sg13g2_dlhq_1 GATE->Q | rise_transition | 220 | -1.35 % | 0.31 % | 0.7 V -40 C #0 |
| sg13g2_dlhq_1 GATE->Q | fall_transition | 220 | -0.70 % | 0.29 % | 1.65 V 150 C #0 |
| sg13g2_dlhq_1 D->Q | cell_rise | 220 | -2.64 % | 0.62 % | 0.7 V -40 C #2 |
| sg13g2_dlhq_1 D->Q | cell_fall | 220 | -2.49 % | 0.54 % | 0.7 V -40 C #2 |
| sg13g2_dlhq_1 D->Q | rise_transition | 220 | -1.41 % | 0.31 % | 0.7 V -40 C #0 |
| sg13g2_dlhq_1 D->Q | fall_transition | 220 | +0.87 % | 0.31 % | 1.5 V 0 C #0 |
| sg13g2_dllrq_1 GATE_N->Q | cell_rise | 220 | -1.77 % | 0.37 % | 0.7 V -40 C #2 |
| sg13g2_dllrq_1 GATE_N->Q | cell_fall | 220 | -2.02 % | 0.41 % | 0.7 V -40 C #2 |
| sg13g2_dllrq_1 GATE_N->Q | rise_transition | 220 | -1.42 % | 0.32 % | 0.7 V -40 C #0 |
| sg13g2_dllrq_1 GATE_N->Q | fall_transition | 220 | -0.68 % | 0.29 % | 1.65 V 85 C #0 |
| sg13g2_dllrq_1 D->Q | cell_rise | 220 | -2.56 % | 0.60 % | 0.7 V -40 C #2 |
| sg13g2_dllrq_1 D->Q | cell_fall | 220 | -2.25 % | 0.50 % | 0.7 V -40 C #2 |
| sg13g2_dllrq_1 D->Q | rise_transition | 220 | -1.54 % | 0.33 % | 0.7 V -40 C #0 |
| sg13g2_dllrq_1 D->Q | fall_transition | 220 | -0.70 % | 0.30 % | 1.65 V -40 C #2 |
| sg13g2_slgcp_1 CLK->GCLK | cell_rise | 220 | -4.25 % | 0.93 % | 0.7 V -40 C #2 |
| sg13g2_slgcp_1 CLK->GCLK | cell_fall | 220 | -3.92 % | 0.91 % | 0.7 V -40 C #2 |
| sg13g2_slgcp_1 CLK->GCLK | rise_transition | 220 | +2.31 % | 0.45 % | 1.2 V -40 C #2 |
| sg13g2_slgcp_1 CLK->GCLK | fall_transition | 220 | +2.22 % | 0.62 % | 1.2 V 85 C #2 |

Anchors per table entry (README, "Anchors"): every entry runs 0.75 and 1.58 V at -40, 55, 150 C; its middle supply, at the same temperatures, is placed at the crossing V_cross that a first fit of those six predicts (1.14 V where no edge crosses). The middle supply (V) of each entry (input slew ns / load pF):

| arc | 0.0186 / 0.001 | 0.0186 / 0.0234 | 0.0966 / 0.001 | 0.0966 / 0.0234 |
|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->Q | 1.16 | 1.11 | 1.24 | 1.16 |
| sg13g2_dfrbp_1 CLK->Q_N | 1.165 | 1.09 | 1.27 | 1.15 |
| sg13g2_dfrbp_2 CLK->Q | 1.165 | 1.13 | 1.23 | 1.185 |
| sg13g2_dfrbp_2 CLK->Q_N | 1.175 | 1.135 | 1.28 | 1.21 |
| sg13g2_sdfbbp_1 CLK->Q | 1.12 | 1.09 | 1.165 | 1.125 |
| sg13g2_sdfbbp_1 CLK->Q_N | 1.115 | 1.09 | 1.175 | 1.12 |
| sg13g2_dlhq_1 GATE->Q | 1.12 | 1.07 | 1.21 | 1.13 |
| sg13g2_dlhq_1 D->Q | 1.09 | 1.065 | 1.17 | 1.11 |
| sg13g2_dllrq_1 GATE_N->Q | 1.13 | 1.09 | 1.19 | 1.125 |
| sg13g2_dllrq_1 D->Q | 1.09 | 1.06 | 1.155 | 1.09 |
| sg13g2_slgcp_1 CLK->GCLK | 1.135 | 1.05 | 1.355 | 1.14 |

The input ramp's share at the slow input slew into the small load (0.0966 ns, 0.001 pF), at the held-out grid's slowest and fastest corners: for each kind the share its slope in the input slew carries (the table's value less its value at zero slew on the line through the two slews, over its value), calculator (direct, where the held-out runs hold both slews there); and the share of each transition that the calculator's ramp term carries (ramp / (drive + ramp)). At the slowest corner, below the lowest anchor supply, the calculator's share of the delay is about half the direct one (UNMET.md).

| arc | corner | cell_rise | cell_fall | rise_transition | fall_transition | ramp term rise_transition | ramp term fall_transition |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->Q | 0.7 V, -40 C | 2.5 % (4.8 %) | 1.9 % (4.8 %) | -0.1 % (-0.0 %) | 0.0 % (0.0 %) | 0.0 % | 0.0 % |
| sg13g2_dfrbp_1 CLK->Q | 1.65 V, -40 C | 23.7 % (22.8 %) | 25.9 % (24.8 %) | 0.4 % (-0.0 %) | 0.2 % (0.4 %) | 2.9 % | 3.6 % |
| sg13g2_dfrbp_1 CLK->Q_N | 0.7 V, -40 C | 2.6 % (6.2 %) | 3.4 % (6.2 %) | 0.1 % (0.0 %) | -0.2 % (-0.0 %) | 0.0 % | 0.0 % |
| sg13g2_dfrbp_1 CLK->Q_N | 1.65 V, -40 C | 31.8 % (30.3 %) | 29.4 % (28.4 %) | 0.0 % (-0.8 %) | -0.0 % (0.1 %) | 0.7 % | 1.0 % |
| sg13g2_dfrbp_2 CLK->Q | 0.7 V, -40 C | 2.0 % (3.9 %) | 1.6 % (4.1 %) | 0.1 % (0.0 %) | 0.1 % (-0.0 %) | 0.0 % | 0.0 % |
| sg13g2_dfrbp_2 CLK->Q | 1.65 V, -40 C | 20.1 % (19.4 %) | 22.8 % (21.9 %) | 0.2 % (1.0 %) | 0.5 % (-0.3 %) | 0.0 % | 3.7 % |
| sg13g2_dfrbp_2 CLK->Q_N | 0.7 V, -40 C | 2.3 % (6.0 %) | 3.1 % (5.8 %) | -0.1 % (0.0 %) | -0.1 % (-0.0 %) | 0.0 % | 0.0 % |
| sg13g2_dfrbp_2 CLK->Q_N | 1.65 V, -40 C | 31.4 % (30.0 %) | 28.4 % (27.4 %) | 0.3 % (-0.0 %) | -0.1 % (-0.2 %) | 0.0 % | 4.1 % |
| sg13g2_sdfbbp_1 CLK->Q | 0.7 V, -40 C | 1.2 % (3.0 %) | 1.7 % (3.6 %) | -0.0 % (-0.0 %) | 0.0 % (-0.0 %) | 0.0 % | 0.0 % |
| sg13g2_sdfbbp_1 CLK->Q | 1.65 V, -40 C | 16.1 % (15.5 %) | 18.2 % (17.7 %) | 0.6 % (-0.9 %) | 0.2 % (0.0 %) | 2.9 % | 3.2 % |
| sg13g2_sdfbbp_1 CLK->Q_N | 0.7 V, -40 C | 2.2 % (4.4 %) | 1.5 % (3.5 %) | -0.1 % (-0.0 %) | 0.0 % (0.0 %) | 0.0 % | 0.0 % |
| sg13g2_sdfbbp_1 CLK->Q_N | 1.65 V, -40 C | 21.6 % (20.9 %) | 19.1 % (18.3 %) | 0.2 % (0.0 %) | -0.1 % (0.0 %) | 0.0 % | 0.5 % |
| sg13g2_dlhq_1 GATE->Q | 0.7 V, -40 C | 3.7 % (6.3 %) | 2.4 % (5.5 %) | 0.2 % (-0.0 %) | 0.1 % (0.0 %) | 0.0 % | 0.0 % |
| sg13g2_dlhq_1 GATE->Q | 1.65 V, -40 C | 25.1 % (23.6 %) | 24.9 % (23.2 %) | 0.3 % (0.1 %) | -0.1 % (-0.1 %) | 6.3 % | 3.1 % |
| sg13g2_dlhq_1 D->Q | 0.7 V, -40 C | 3.0 % (5.5 %) | 3.4 % (6.0 %) | 0.3 % (0.0 %) | -0.1 % (0.0 %) | 0.0 % | 0.0 % |
| sg13g2_dlhq_1 D->Q | 1.65 V, -40 C | 22.0 % (20.4 %) | 24.9 % (23.7 %) | -0.3 % (-0.7 %) | 0.2 % (0.3 %) | 5.1 % | 3.4 % |
| sg13g2_dllrq_1 GATE_N->Q | 0.7 V, -40 C | 2.4 % (4.3 %) | 3.4 % (5.6 %) | 0.0 % (0.0 %) | -0.1 % (-0.0 %) | 0.0 % | 0.0 % |
| sg13g2_dllrq_1 GATE_N->Q | 1.65 V, -40 C | 21.6 % (21.1 %) | 27.6 % (27.5 %) | 0.0 % (-0.4 %) | 0.9 % (0.6 %) | 0.8 % | 2.6 % |
| sg13g2_dllrq_1 D->Q | 0.7 V, -40 C | 2.3 % (4.8 %) | 3.0 % (5.4 %) | 0.1 % (0.0 %) | 0.3 % (0.0 %) | 0.0 % | 0.0 % |
| sg13g2_dllrq_1 D->Q | 1.65 V, -40 C | 20.4 % (19.0 %) | 23.1 % (21.9 %) | 0.1 % (0.7 %) | -0.9 % (0.0 %) | 0.9 % | 2.0 % |
| sg13g2_slgcp_1 CLK->GCLK | 0.7 V, -40 C | 6.7 % (10.4 %) | 12.7 % (16.1 %) | -0.2 % (-0.0 %) | -0.2 % (0.0 %) | 0.0 % | 0.0 % |
| sg13g2_slgcp_1 CLK->GCLK | 1.65 V, -40 C | 38.1 % (35.4 %) | 50.5 % (48.7 %) | 16.8 % (16.0 %) | 25.7 % (24.5 %) | 17.4 % | 28.5 % |

Temperature decomposition of d ln(delay)/dT (%/K, averaged over -40..125 C) at the calculator's V_cross, at the slow input slew into the small load (0.0966 ns, 0.001 pF), with V_cross's sensitivity (d ln(delay(T1)/delay(T2))/dV, % per 100 mV) and the supply error a 0.5 % error of that ratio causes:

| arc | edge | V_cross calculator | direct | threshold | mobility | remainder | sensitivity | V error at 0.5 % |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->Q | rise | 1.2967 V | 1.2952 V | -0.1591 | +0.1671 | -0.0081 | -2.81 | 18 mV |
| sg13g2_dfrbp_1 CLK->Q | fall | 1.2203 V | 1.2100 V | -0.1530 | +0.1140 | +0.0390 | -3.61 | 14 mV |
| sg13g2_dfrbp_1 CLK->Q_N | rise | 1.2517 V | 1.2415 V | -0.1512 | +0.1162 | +0.0351 | -3.27 | 15 mV |
| sg13g2_dfrbp_1 CLK->Q_N | fall | 1.3312 V | 1.3284 V | -0.1521 | +0.1615 | -0.0094 | -2.53 | 20 mV |
| sg13g2_dfrbp_2 CLK->Q | rise | 1.2888 V | 1.2878 V | -0.1641 | +0.1731 | -0.0090 | -2.94 | 17 mV |
| sg13g2_dfrbp_2 CLK->Q | fall | 1.2066 V | 1.1983 V | -0.1551 | +0.1132 | +0.0419 | -3.83 | 13 mV |
| sg13g2_dfrbp_2 CLK->Q_N | rise | 1.2523 V | 1.2463 V | -0.1556 | +0.1120 | +0.0437 | -3.43 | 15 mV |
| sg13g2_dfrbp_2 CLK->Q_N | fall | 1.3428 V | 1.3377 V | -0.1562 | +0.1656 | -0.0094 | -2.56 | 20 mV |
| sg13g2_sdfbbp_1 CLK->Q | rise | 1.1780 V | 1.1791 V | -0.1663 | +0.1437 | +0.0227 | -4.13 | 12 mV |
| sg13g2_sdfbbp_1 CLK->Q | fall | 1.1749 V | 1.1725 V | -0.1589 | +0.1256 | +0.0333 | -4.13 | 12 mV |
| sg13g2_sdfbbp_1 CLK->Q_N | rise | 1.1874 V | 1.1877 V | -0.1593 | +0.1260 | +0.0333 | -4.01 | 12 mV |
| sg13g2_sdfbbp_1 CLK->Q_N | fall | 1.1821 V | 1.1834 V | -0.1639 | +0.1364 | +0.0274 | -4.10 | 12 mV |
| sg13g2_dlhq_1 GATE->Q | rise | 1.2523 V | 1.2488 V | -0.1582 | +0.1720 | -0.0138 | -2.98 | 17 mV |
| sg13g2_dlhq_1 GATE->Q | fall | 1.2012 V | 1.1910 V | -0.1551 | +0.1456 | +0.0094 | -3.51 | 14 mV |
| sg13g2_dlhq_1 D->Q | rise | 1.2112 V | 1.2035 V | -0.1631 | +0.1790 | -0.0160 | -3.31 | 15 mV |
| sg13g2_dlhq_1 D->Q | fall | 1.1684 V | 1.1675 V | -0.1485 | +0.1346 | +0.0140 | -3.71 | 13 mV |
| sg13g2_dllrq_1 GATE_N->Q | rise | 1.1967 V | 1.2004 V | -0.1602 | +0.1373 | +0.0229 | -3.79 | 13 mV |
| sg13g2_dllrq_1 GATE_N->Q | fall | 1.1993 V | 1.1979 V | -0.1402 | +0.0958 | +0.0444 | -3.58 | 14 mV |
| sg13g2_dllrq_1 D->Q | rise | 1.1939 V | 1.1888 V | -0.1672 | +0.1718 | -0.0047 | -3.66 | 14 mV |
| sg13g2_dllrq_1 D->Q | fall | 1.1561 V | 1.1568 V | -0.1514 | +0.1354 | +0.0160 | -3.92 | 13 mV |
| sg13g2_slgcp_1 CLK->GCLK | rise | 1.4238 V | 1.4205 V | -0.1260 | +0.1298 | -0.0038 | -1.83 | 27 mV |
| sg13g2_slgcp_1 CLK->GCLK | fall | 1.3890 V | 1.3961 V | -0.1134 | +0.1218 | -0.0084 | -1.73 | 29 mV |

Held-out worst and RMS relative error per arc class and kind, pooled over the arcs of the class that ran held-out points (`heldout_summary.csv` adds each temperature):

| arc class | kind | arcs | points | worst | RMS | worst at |
|---|---|---|---|---|---|---|
| flop CK->Q | cell_rise | 3 | 660 | -2.20 % | 0.49 % | sg13g2_dfrbp_1 CLK->Q 0.7 V -40 C #2 |
| flop CK->Q | cell_fall | 3 | 660 | -2.81 % | 0.51 % | sg13g2_dfrbp_1 CLK->Q 0.7 V -40 C #2 |
| flop CK->Q | rise_transition | 3 | 660 | -2.37 % | 0.51 % | sg13g2_dfrbp_2 CLK->Q 0.7 V -40 C #0 |
| flop CK->Q | fall_transition | 3 | 660 | -1.01 % | 0.35 % | sg13g2_dfrbp_2 CLK->Q 1 V 0 C #2 |
| flop CK->Q_N | cell_rise | 3 | 660 | -3.49 % | 0.64 % | sg13g2_dfrbp_1 CLK->Q_N 0.7 V -40 C #2 |
| flop CK->Q_N | cell_fall | 3 | 660 | -2.63 % | 0.55 % | sg13g2_dfrbp_1 CLK->Q_N 0.7 V -40 C #2 |
| flop CK->Q_N | rise_transition | 3 | 660 | -1.51 % | 0.34 % | sg13g2_sdfbbp_1 CLK->Q_N 0.7 V -40 C #2 |
| flop CK->Q_N | fall_transition | 3 | 660 | -1.55 % | 0.35 % | sg13g2_sdfbbp_1 CLK->Q_N 1.65 V 150 C #2 |
| latch enable->Q | cell_rise | 2 | 440 | -2.63 % | 0.49 % | sg13g2_dlhq_1 GATE->Q 0.7 V -40 C #2 |
| latch enable->Q | cell_fall | 2 | 440 | -2.89 % | 0.54 % | sg13g2_dlhq_1 GATE->Q 0.7 V -40 C #2 |
| latch enable->Q | rise_transition | 2 | 440 | -1.42 % | 0.31 % | sg13g2_dllrq_1 GATE_N->Q 0.7 V -40 C #0 |
| latch enable->Q | fall_transition | 2 | 440 | -0.70 % | 0.29 % | sg13g2_dlhq_1 GATE->Q 1.65 V 150 C #0 |
| latch D->Q | cell_rise | 2 | 440 | -2.64 % | 0.61 % | sg13g2_dlhq_1 D->Q 0.7 V -40 C #2 |
| latch D->Q | cell_fall | 2 | 440 | -2.49 % | 0.52 % | sg13g2_dlhq_1 D->Q 0.7 V -40 C #2 |
| latch D->Q | rise_transition | 2 | 440 | -1.54 % | 0.32 % | sg13g2_dllrq_1 D->Q 0.7 V -40 C #0 |
| latch D->Q | fall_transition | 2 | 440 | +0.87 % | 0.30 % | sg13g2_dlhq_1 D->Q 1.5 V 0 C #0 |
| clock gate CLK->GCLK | cell_rise | 1 | 220 | -4.25 % | 0.93 % | sg13g2_slgcp_1 CLK->GCLK 0.7 V -40 C #2 |
| clock gate CLK->GCLK | cell_fall | 1 | 220 | -3.92 % | 0.91 % | sg13g2_slgcp_1 CLK->GCLK 0.7 V -40 C #2 |
| clock gate CLK->GCLK | rise_transition | 1 | 220 | +2.31 % | 0.45 % | sg13g2_slgcp_1 CLK->GCLK 1.2 V -40 C #2 |
| clock gate CLK->GCLK | fall_transition | 1 | 220 | +2.22 % | 0.62 % | sg13g2_slgcp_1 CLK->GCLK 1.2 V 85 C #2 |

The error histograms per arc class and kind are under "Calculator" above (`heldout_histograms.png`).

## Temperature inversion

Every arc: V_cross on every entry run (every entry in the main job, inversion_sweep.ci_entries in CI), and the locus V_inv(T) (every arc at every inversion.local_c in the main job; in CI the arcs of inversion_sweep.ci_locus_arcs at its ci_local_c, and those of its ci_locus_misses at their temperatures).

Temperature inversion of sg13g2_dfrbp_1 CLK->Q (rising_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

Conditioning: the sensitivity d ln(delay(T1)/delay(T2))/dV at the supply (% per 100 mV; calculator at its supply, direct over the held-out supplies bracketing its root) and the supply error that a 0.5 % error of that ratio causes at the calculator's sensitivity.

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total | sensitivity calc / direct | V error at 0.5 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.2012 V | 1.2029 V | -1.7 | -0.1729 | +0.1541 | +0.0188 | +0.0000 | -3.99 / -3.43 | 13 mV |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1780 V | 1.1856 V | -7.6 | -0.1829 | +0.1743 | +0.0086 | -0.0000 | +0.50 / +0.56 | 100 mV |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1970 V | 1.1942 V | +2.8 | -0.1760 | +0.1596 | +0.0164 | +0.0000 | +0.47 / +0.56 | 105 mV |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.2159 V | 1.2182 V | -2.3 | -0.1651 | +0.1326 | +0.0325 | +0.0000 | +0.48 / +0.43 | 104 mV |
| fall | 0.0186 | 0.001 | V_cross | 1.1341 V | 1.1348 V | -0.7 | -0.1590 | +0.0879 | +0.0710 | -0.0000 | -5.29 / -5.15 | 9 mV |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1425 V | 1.1566 V | -14.1 | -0.1619 | +0.0997 | +0.0622 | -0.0000 | +0.69 / +0.67 | 73 mV |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.1338 V | 1.1294 V | +4.4 | -0.1611 | +0.0912 | +0.0699 | -0.0000 | +0.64 / +0.63 | 78 mV |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.1008 V | 1.1035 V | -2.7 | -0.1612 | +0.0756 | +0.0857 | +0.0000 | +0.65 / +0.57 | 77 mV |
| rise | 0.0186 | 0.0234 | V_cross | 1.1376 V | 1.1387 V | -1.1 | -0.1700 | +0.1483 | +0.0217 | -0.0000 | -4.67 / -4.57 | 11 mV |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.1048 V | 1.1084 V | -3.5 | -0.1829 | +0.1680 | +0.0149 | -0.0000 | +0.63 / +0.54 | 79 mV |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.1265 V | 1.1262 V | +0.4 | -0.1748 | +0.1537 | +0.0212 | +0.0000 | +0.58 / +0.55 | 86 mV |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.1649 V | 1.1704 V | -5.6 | -0.1592 | +0.1274 | +0.0318 | -0.0000 | +0.52 / +0.56 | 95 mV |
| fall | 0.0186 | 0.0234 | V_cross | 1.0863 V | 1.0897 V | -3.4 | -0.1444 | +0.0580 | +0.0864 | +0.0000 | -6.26 / -5.20 | 8 mV |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.1052 V | 1.1214 V | -16.2 | -0.1451 | +0.0659 | +0.0792 | +0.0000 | +0.82 / +0.69 | 61 mV |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0869 V | 1.0882 V | -1.3 | -0.1463 | +0.0603 | +0.0860 | +0.0000 | +0.77 / +0.64 | 65 mV |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0377 V | 1.0472 V | -9.5 | -0.1501 | +0.0498 | +0.1003 | -0.0000 | +0.79 / +0.79 | 63 mV |
| rise | 0.0966 | 0.001 | V_cross | 1.2967 V | 1.2952 V | +1.5 | -0.1591 | +0.1671 | -0.0081 | +0.0000 | -2.81 / -2.85 | 18 mV |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.2999 V | 1.2938 V | +6.1 | -0.1627 | +0.1886 | -0.0259 | -0.0000 | +0.29 / +0.31 | 175 mV |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.3100 V | 1.2911 V | +18.9 | -0.1585 | +0.1729 | -0.0144 | -0.0000 | +0.31 / +0.33 | 162 mV |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.2964 V | 1.2942 V | +2.2 | -0.1550 | +0.1441 | +0.0109 | +0.0000 | +0.39 / +0.39 | 127 mV |
| fall | 0.0966 | 0.001 | V_cross | 1.2203 V | 1.2100 V | +10.4 | -0.1530 | +0.1140 | +0.0390 | +0.0000 | -3.61 / -2.87 | 14 mV |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.2414 V | 1.2452 V | -3.8 | -0.1534 | +0.1287 | +0.0247 | +0.0000 | +0.41 / +0.34 | 123 mV |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.2320 V | 1.2063 V | +25.7 | -0.1527 | +0.1179 | +0.0348 | +0.0000 | +0.41 / +0.34 | 122 mV |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.1844 V | 1.1694 V | +15.0 | -0.1552 | +0.0982 | +0.0570 | -0.0000 | +0.49 / +0.47 | 102 mV |
| rise | 0.0966 | 0.0234 | V_cross | 1.1966 V | 1.1938 V | +2.8 | -0.1628 | +0.1607 | +0.0021 | +0.0000 | -3.60 / -3.84 | 14 mV |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1661 V | 1.1607 V | +5.4 | -0.1740 | +0.1817 | -0.0077 | +0.0000 | +0.45 / +0.43 | 112 mV |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1919 V | 1.1807 V | +11.2 | -0.1658 | +0.1663 | -0.0006 | +0.0000 | +0.43 / +0.45 | 117 mV |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.2229 V | 1.2232 V | -0.3 | -0.1531 | +0.1383 | +0.0147 | -0.0000 | +0.44 / +0.38 | 113 mV |
| fall | 0.0966 | 0.0234 | V_cross | 1.1375 V | 1.1310 V | +6.5 | -0.1439 | +0.0789 | +0.0650 | -0.0000 | -4.76 / -4.25 | 10 mV |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1597 V | 1.1696 V | -9.9 | -0.1442 | +0.0893 | +0.0549 | -0.0000 | +0.58 / +0.55 | 86 mV |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1431 V | 1.1301 V | +13.0 | -0.1448 | +0.0818 | +0.0631 | -0.0000 | +0.57 / +0.52 | 88 mV |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.0903 V | 1.0838 V | +6.5 | -0.1486 | +0.0679 | +0.0807 | +0.0000 | +0.62 / +0.48 | 80 mV |

- PASS inversion V_cross sg13g2_dfrbp_1 CLK->Q, calculator vs direct sweep, 8 entries: measured 0.0103652, limit 0.03 (V; worst V_cross fall slew 0.0966 ns load 0.001 pF: calculator 1.2203 V, direct 1.2100 V; sensitivity -3.61 % per 100 mV, 14 mV per 0.5 % of the ratio)
- PASS inversion locus V_inv(T) sg13g2_dfrbp_1 CLK->Q, calculator vs direct sweep, 24 entries: measured 0.0257144, limit 0.03 (V; worst V_inv(25 C) fall slew 0.0966 ns load 0.001 pF: calculator 1.2320 V, direct 1.2063 V; sensitivity +0.41 % per 100 mV, 122 mV per 0.5 % of the ratio)
- direct sweep: 524 ngspice runs of the independent deck

Temperature inversion of sg13g2_dfrbp_1 CLK->Q_N (rising_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

Conditioning: the sensitivity d ln(delay(T1)/delay(T2))/dV at the supply (% per 100 mV; calculator at its supply, direct over the held-out supplies bracketing its root) and the supply error that a 0.5 % error of that ratio causes at the calculator's sensitivity.

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total | sensitivity calc / direct | V error at 0.5 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1365 V | 1.1375 V | -1.0 | -0.1575 | +0.0761 | +0.0814 | +0.0000 | -5.37 / -5.22 | 9 mV |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1410 V | 1.1541 V | -13.1 | -0.1610 | +0.0864 | +0.0746 | +0.0000 | +0.72 / +0.68 | 69 mV |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1336 V | 1.1309 V | +2.7 | -0.1601 | +0.0790 | +0.0811 | -0.0000 | +0.67 / +0.64 | 75 mV |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1040 V | 1.1119 V | -8.0 | -0.1597 | +0.0653 | +0.0944 | -0.0000 | +0.65 / +0.59 | 77 mV |
| fall | 0.0186 | 0.001 | V_cross | 1.2031 V | 1.2049 V | -1.8 | -0.1696 | +0.1438 | +0.0259 | -0.0000 | -3.99 / -3.48 | 13 mV |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1926 V | 1.2045 V | -11.9 | -0.1767 | +0.1626 | +0.0141 | -0.0000 | +0.49 / +0.41 | 103 mV |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.2032 V | 1.2031 V | +0.1 | -0.1717 | +0.1488 | +0.0229 | -0.0000 | +0.47 / +0.42 | 106 mV |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.2025 V | 1.2036 V | -1.1 | -0.1650 | +0.1237 | +0.0412 | -0.0000 | +0.50 / +0.43 | 101 mV |
| rise | 0.0186 | 0.0234 | V_cross | 1.0738 V | 1.0705 V | +3.3 | -0.1493 | +0.0869 | +0.0624 | -0.0000 | -6.11 / -6.71 | 8 mV |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0716 V | 1.0743 V | -2.7 | -0.1545 | +0.0987 | +0.0558 | +0.0000 | +0.83 / +0.87 | 60 mV |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0677 V | 1.0622 V | +5.5 | -0.1528 | +0.0902 | +0.0626 | -0.0000 | +0.77 / +0.83 | 65 mV |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.0557 V | 1.0602 V | -4.5 | -0.1485 | +0.0745 | +0.0740 | +0.0000 | +0.71 / +0.75 | 71 mV |
| fall | 0.0186 | 0.0234 | V_cross | 1.1197 V | 1.1209 V | -1.1 | -0.1579 | +0.1174 | +0.0405 | -0.0000 | -4.97 / -4.64 | 10 mV |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.1148 V | 1.1255 V | -10.7 | -0.1638 | +0.1329 | +0.0309 | -0.0000 | +0.64 / +0.58 | 78 mV |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.1169 V | 1.1167 V | +0.2 | -0.1607 | +0.1216 | +0.0391 | +0.0000 | +0.61 / +0.57 | 83 mV |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.1097 V | 1.1122 V | -2.6 | -0.1551 | +0.1009 | +0.0542 | -0.0000 | +0.60 / +0.54 | 83 mV |
| rise | 0.0966 | 0.001 | V_cross | 1.2517 V | 1.2415 V | +10.3 | -0.1512 | +0.1162 | +0.0351 | +0.0000 | -3.27 / -2.75 | 15 mV |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.2736 V | 1.2771 V | -3.5 | -0.1515 | +0.1311 | +0.0203 | -0.0000 | +0.36 / +0.32 | 138 mV |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.2655 V | 1.2381 V | +27.4 | -0.1506 | +0.1202 | +0.0304 | +0.0000 | +0.37 / +0.32 | 136 mV |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.2165 V | 1.2027 V | +13.8 | -0.1533 | +0.1001 | +0.0531 | +0.0000 | +0.45 / +0.35 | 112 mV |
| fall | 0.0966 | 0.001 | V_cross | 1.3312 V | 1.3284 V | +2.7 | -0.1521 | +0.1615 | -0.0094 | +0.0000 | -2.53 / -2.28 | 20 mV |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.3726 V | 1.3601 V | +12.5 | -0.1492 | +0.1819 | -0.0327 | -0.0000 | +0.22 / +0.25 | 225 mV |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.3595 V | 1.3344 V | +25.1 | -0.1491 | +0.1669 | -0.0178 | -0.0000 | +0.26 / +0.27 | 190 mV |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.3071 V | 1.3018 V | +5.4 | -0.1522 | +0.1394 | +0.0128 | +0.0000 | +0.38 / +0.38 | 131 mV |
| rise | 0.0966 | 0.0234 | V_cross | 1.1293 V | 1.1143 V | +15.1 | -0.1486 | +0.1096 | +0.0390 | -0.0000 | -4.55 / -3.83 | 11 mV |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1262 V | 1.1175 V | +8.7 | -0.1537 | +0.1240 | +0.0297 | +0.0000 | +0.58 / +0.47 | 86 mV |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1275 V | 1.1044 V | +23.1 | -0.1510 | +0.1135 | +0.0375 | +0.0000 | +0.55 / +0.46 | 91 mV |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1169 V | 1.1045 V | +12.4 | -0.1464 | +0.0942 | +0.0522 | +0.0000 | +0.55 / +0.45 | 90 mV |
| fall | 0.0966 | 0.0234 | V_cross | 1.1800 V | 1.1758 V | +4.3 | -0.1523 | +0.1319 | +0.0204 | -0.0000 | -3.76 / -3.84 | 13 mV |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1813 V | 1.1851 V | -3.8 | -0.1566 | +0.1491 | +0.0075 | +0.0000 | +0.44 / +0.46 | 114 mV |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1847 V | 1.1723 V | +12.5 | -0.1534 | +0.1365 | +0.0169 | -0.0000 | +0.44 / +0.46 | 115 mV |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.1692 V | 1.1631 V | +6.1 | -0.1498 | +0.1136 | +0.0362 | -0.0000 | +0.49 / +0.47 | 102 mV |

- PASS inversion V_cross sg13g2_dfrbp_1 CLK->Q_N, calculator vs direct sweep, 8 entries: measured 0.0150505, limit 0.03 (V; worst V_cross rise slew 0.0966 ns load 0.0234 pF: calculator 1.1293 V, direct 1.1143 V; sensitivity -4.55 % per 100 mV, 11 mV per 0.5 % of the ratio)
- PASS inversion locus V_inv(T) sg13g2_dfrbp_1 CLK->Q_N, calculator vs direct sweep, 24 entries: measured 0.0273718, limit 0.03 (V; worst V_inv(25 C) rise slew 0.0966 ns load 0.001 pF: calculator 1.2655 V, direct 1.2381 V; sensitivity +0.37 % per 100 mV, 136 mV per 0.5 % of the ratio)
- direct sweep: 516 ngspice runs of the independent deck

Temperature inversion of sg13g2_dfrbp_2 CLK->Q (rising_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

Conditioning: the sensitivity d ln(delay(T1)/delay(T2))/dV at the supply (% per 100 mV; calculator at its supply, direct over the held-out supplies bracketing its root) and the supply error that a 0.5 % error of that ratio causes at the calculator's sensitivity.

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total | sensitivity calc / direct | V error at 0.5 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.2101 V | 1.2121 V | -2.0 | -0.1763 | +0.1630 | +0.0132 | +0.0000 | -3.91 / -3.47 | 13 mV |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1859 V | 1.1925 V | -6.6 | -0.1867 | +0.1844 | +0.0023 | +0.0000 | +0.49 / +0.56 | 103 mV |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.2066 V | 1.2035 V | +3.2 | -0.1791 | +0.1688 | +0.0104 | +0.0000 | +0.46 / +0.41 | 108 mV |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.2271 V | 1.2300 V | -2.9 | -0.1678 | +0.1403 | +0.0275 | +0.0000 | +0.48 / +0.44 | 104 mV |
| fall | 0.0186 | 0.001 | V_cross | 1.1341 V | 1.1363 V | -2.2 | -0.1609 | +0.0929 | +0.0680 | -0.0000 | -5.29 / -5.18 | 9 mV |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1426 V | 1.1593 V | -16.6 | -0.1639 | +0.1053 | +0.0586 | -0.0000 | +0.68 / +0.67 | 73 mV |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.1343 V | 1.1311 V | +3.2 | -0.1630 | +0.0963 | +0.0667 | -0.0000 | +0.64 / +0.63 | 78 mV |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.1018 V | 1.1038 V | -2.0 | -0.1630 | +0.0799 | +0.0831 | +0.0000 | +0.66 / +0.58 | 76 mV |
| rise | 0.0186 | 0.0234 | V_cross | 1.1685 V | 1.1659 V | +2.6 | -0.1724 | +0.1575 | +0.0148 | -0.0000 | -4.26 / -4.57 | 12 mV |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.1401 V | 1.1417 V | -1.6 | -0.1840 | +0.1783 | +0.0058 | +0.0000 | +0.55 / +0.55 | 91 mV |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.1616 V | 1.1544 V | +7.2 | -0.1762 | +0.1631 | +0.0130 | +0.0000 | +0.52 / +0.55 | 97 mV |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.1907 V | 1.1899 V | +0.8 | -0.1627 | +0.1355 | +0.0272 | +0.0000 | +0.50 / +0.56 | 100 mV |
| fall | 0.0186 | 0.0234 | V_cross | 1.1064 V | 1.1071 V | -0.7 | -0.1529 | +0.0803 | +0.0726 | +0.0000 | -5.73 / -5.10 | 9 mV |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.1184 V | 1.1331 V | -14.7 | -0.1551 | +0.0910 | +0.0641 | -0.0000 | +0.74 / +0.67 | 67 mV |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.1063 V | 1.1031 V | +3.2 | -0.1550 | +0.0833 | +0.0718 | +0.0000 | +0.70 / +0.63 | 71 mV |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0690 V | 1.0707 V | -1.7 | -0.1561 | +0.0690 | +0.0872 | -0.0000 | +0.71 / +0.79 | 70 mV |
| rise | 0.0966 | 0.001 | V_cross | 1.2888 V | 1.2878 V | +1.0 | -0.1641 | +0.1731 | -0.0090 | -0.0000 | -2.94 / -2.96 | 17 mV |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.2859 V | 1.2798 V | +6.1 | -0.1690 | +0.1953 | -0.0263 | +0.0000 | +0.31 / +0.32 | 163 mV |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.2998 V | 1.2831 V | +16.7 | -0.1639 | +0.1790 | -0.0151 | -0.0000 | +0.32 / +0.35 | 154 mV |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.2932 V | 1.2927 V | +0.5 | -0.1590 | +0.1492 | +0.0098 | -0.0000 | +0.41 / +0.40 | 123 mV |
| fall | 0.0966 | 0.001 | V_cross | 1.2066 V | 1.1983 V | +8.3 | -0.1551 | +0.1132 | +0.0419 | +0.0000 | -3.83 / -4.14 | 13 mV |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.2251 V | 1.2323 V | -7.2 | -0.1561 | +0.1279 | +0.0282 | +0.0000 | +0.44 / +0.36 | 114 mV |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.2164 V | 1.1946 V | +21.8 | -0.1552 | +0.1172 | +0.0381 | +0.0000 | +0.44 / +0.50 | 115 mV |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.1719 V | 1.1583 V | +13.7 | -0.1572 | +0.0975 | +0.0597 | +0.0000 | +0.51 / +0.48 | 98 mV |
| rise | 0.0966 | 0.0234 | V_cross | 1.2302 V | 1.2240 V | +6.2 | -0.1639 | +0.1681 | -0.0042 | +0.0000 | -3.32 / -2.84 | 15 mV |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.2102 V | 1.2005 V | +9.7 | -0.1727 | +0.1899 | -0.0172 | +0.0000 | +0.38 / +0.31 | 132 mV |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.2321 V | 1.2127 V | +19.4 | -0.1655 | +0.1739 | -0.0084 | +0.0000 | +0.38 / +0.33 | 131 mV |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.2474 V | 1.2433 V | +4.1 | -0.1561 | +0.1448 | +0.0112 | +0.0000 | +0.43 / +0.38 | 116 mV |
| fall | 0.0966 | 0.0234 | V_cross | 1.1615 V | 1.1520 V | +9.6 | -0.1503 | +0.0988 | +0.0515 | +0.0000 | -4.36 / -4.20 | 11 mV |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1782 V | 1.1846 V | -6.4 | -0.1516 | +0.1118 | +0.0398 | -0.0000 | +0.52 / +0.53 | 95 mV |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1675 V | 1.1482 V | +19.3 | -0.1511 | +0.1024 | +0.0488 | -0.0000 | +0.51 / +0.51 | 98 mV |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.1248 V | 1.1109 V | +13.8 | -0.1529 | +0.0851 | +0.0678 | -0.0000 | +0.57 / +0.48 | 88 mV |

- PASS inversion V_cross sg13g2_dfrbp_2 CLK->Q, calculator vs direct sweep, 8 entries: measured 0.00955572, limit 0.03 (V; worst V_cross fall slew 0.0966 ns load 0.0234 pF: calculator 1.1615 V, direct 1.1520 V; sensitivity -4.36 % per 100 mV, 11 mV per 0.5 % of the ratio)
- PASS inversion locus V_inv(T) sg13g2_dfrbp_2 CLK->Q, calculator vs direct sweep, 24 entries: measured 0.021832, limit 0.03 (V; worst V_inv(25 C) fall slew 0.0966 ns load 0.001 pF: calculator 1.2164 V, direct 1.1946 V; sensitivity +0.44 % per 100 mV, 115 mV per 0.5 % of the ratio)
- direct sweep: 528 ngspice runs of the independent deck

Temperature inversion of sg13g2_dfrbp_2 CLK->Q_N (rising_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

Conditioning: the sensitivity d ln(delay(T1)/delay(T2))/dV at the supply (% per 100 mV; calculator at its supply, direct over the held-out supplies bracketing its root) and the supply error that a 0.5 % error of that ratio causes at the calculator's sensitivity.

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total | sensitivity calc / direct | V error at 0.5 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1422 V | 1.1484 V | -6.2 | -0.1621 | +0.0723 | +0.0898 | +0.0000 | -5.53 / -5.58 | 9 mV |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1488 V | 1.1705 V | -21.7 | -0.1653 | +0.0822 | +0.0831 | -0.0000 | +0.74 / +0.72 | 67 mV |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1398 V | 1.1449 V | -5.1 | -0.1646 | +0.0751 | +0.0895 | -0.0000 | +0.68 / +0.68 | 73 mV |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1054 V | 1.1179 V | -12.5 | -0.1652 | +0.0620 | +0.1032 | +0.0000 | +0.67 / +0.63 | 75 mV |
| fall | 0.0186 | 0.001 | V_cross | 1.2201 V | 1.2197 V | +0.3 | -0.1738 | +0.1489 | +0.0248 | +0.0000 | -3.90 / -3.61 | 13 mV |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.2096 V | 1.2202 V | -10.6 | -0.1808 | +0.1684 | +0.0125 | -0.0000 | +0.47 / +0.43 | 106 mV |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.2211 V | 1.2190 V | +2.1 | -0.1757 | +0.1542 | +0.0215 | +0.0000 | +0.46 / +0.44 | 110 mV |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.2196 V | 1.2181 V | +1.5 | -0.1691 | +0.1282 | +0.0409 | -0.0000 | +0.49 / +0.45 | 102 mV |
| rise | 0.0186 | 0.0234 | V_cross | 1.1006 V | 1.0978 V | +2.8 | -0.1529 | +0.0817 | +0.0712 | +0.0000 | -5.80 / -5.00 | 9 mV |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.1036 V | 1.1111 V | -7.5 | -0.1569 | +0.0927 | +0.0641 | -0.0000 | +0.78 / +0.66 | 64 mV |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0967 V | 1.0903 V | +6.4 | -0.1558 | +0.0848 | +0.0710 | +0.0000 | +0.72 / +0.61 | 69 mV |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.0734 V | 1.0753 V | -1.9 | -0.1540 | +0.0701 | +0.0839 | -0.0000 | +0.69 / +0.78 | 72 mV |
| fall | 0.0186 | 0.0234 | V_cross | 1.1732 V | 1.1723 V | +0.9 | -0.1683 | +0.1465 | +0.0218 | -0.0000 | -4.21 / -4.62 | 12 mV |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.1591 V | 1.1658 V | -6.7 | -0.1764 | +0.1657 | +0.0107 | -0.0000 | +0.52 / +0.56 | 96 mV |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.1714 V | 1.1658 V | +5.5 | -0.1709 | +0.1517 | +0.0192 | +0.0000 | +0.50 / +0.56 | 100 mV |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.1779 V | 1.1763 V | +1.6 | -0.1624 | +0.1260 | +0.0363 | -0.0000 | +0.52 / +0.56 | 97 mV |
| rise | 0.0966 | 0.001 | V_cross | 1.2523 V | 1.2463 V | +5.9 | -0.1556 | +0.1120 | +0.0437 | +0.0000 | -3.43 / -2.99 | 15 mV |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.2747 V | 1.2884 V | -13.7 | -0.1558 | +0.1264 | +0.0293 | -0.0000 | +0.39 / +0.35 | 130 mV |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.2655 V | 1.2468 V | +18.7 | -0.1551 | +0.1158 | +0.0392 | +0.0000 | +0.39 / +0.36 | 129 mV |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.2130 V | 1.2017 V | +11.2 | -0.1585 | +0.0965 | +0.0620 | -0.0000 | +0.47 / +0.37 | 107 mV |
| fall | 0.0966 | 0.001 | V_cross | 1.3428 V | 1.3377 V | +5.1 | -0.1562 | +0.1656 | -0.0094 | -0.0000 | -2.56 / -2.30 | 20 mV |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.3836 V | 1.3683 V | +15.2 | -0.1533 | +0.1865 | -0.0332 | -0.0000 | +0.23 / +0.25 | 222 mV |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.3711 V | 1.3449 V | +26.2 | -0.1531 | +0.1711 | -0.0180 | +0.0000 | +0.27 / +0.27 | 188 mV |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.3191 V | 1.3125 V | +6.6 | -0.1562 | +0.1429 | +0.0133 | -0.0000 | +0.38 / +0.39 | 130 mV |
| rise | 0.0966 | 0.0234 | V_cross | 1.1726 V | 1.1557 V | +16.9 | -0.1508 | +0.1092 | +0.0415 | -0.0000 | -4.08 / -3.91 | 12 mV |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1789 V | 1.1733 V | +5.7 | -0.1539 | +0.1235 | +0.0304 | -0.0000 | +0.50 / +0.49 | 101 mV |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1760 V | 1.1472 V | +28.8 | -0.1521 | +0.1131 | +0.0389 | +0.0000 | +0.48 / +0.47 | 104 mV |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1491 V | 1.1299 V | +19.2 | -0.1507 | +0.0940 | +0.0567 | -0.0000 | +0.52 / +0.45 | 96 mV |
| fall | 0.0966 | 0.0234 | V_cross | 1.2545 V | 1.2494 V | +5.1 | -0.1578 | +0.1606 | -0.0028 | -0.0000 | -3.05 / -2.78 | 16 mV |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.2594 V | 1.2532 V | +6.3 | -0.1613 | +0.1812 | -0.0199 | -0.0000 | +0.32 / +0.31 | 157 mV |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.2667 V | 1.2455 V | +21.2 | -0.1575 | +0.1661 | -0.0087 | +0.0000 | +0.34 / +0.33 | 148 mV |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.2503 V | 1.2434 V | +6.9 | -0.1542 | +0.1385 | +0.0157 | +0.0000 | +0.42 / +0.37 | 118 mV |

- PASS inversion V_cross sg13g2_dfrbp_2 CLK->Q_N, calculator vs direct sweep, 8 entries: measured 0.0168732, limit 0.03 (V; worst V_cross rise slew 0.0966 ns load 0.0234 pF: calculator 1.1726 V, direct 1.1557 V; sensitivity -4.08 % per 100 mV, 12 mV per 0.5 % of the ratio)
- PASS inversion locus V_inv(T) sg13g2_dfrbp_2 CLK->Q_N, calculator vs direct sweep, 24 entries: measured 0.0287969, limit 0.03 (V; worst V_inv(25 C) rise slew 0.0966 ns load 0.0234 pF: calculator 1.1760 V, direct 1.1472 V; sensitivity +0.48 % per 100 mV, 104 mV per 0.5 % of the ratio)
- direct sweep: 532 ngspice runs of the independent deck

Temperature inversion of sg13g2_sdfbbp_1 CLK->Q (rising_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

Conditioning: the sensitivity d ln(delay(T1)/delay(T2))/dV at the supply (% per 100 mV; calculator at its supply, direct over the held-out supplies bracketing its root) and the supply error that a 0.5 % error of that ratio causes at the calculator's sensitivity.

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total | sensitivity calc / direct | V error at 0.5 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1314 V | 1.1379 V | -6.5 | -0.1709 | +0.1301 | +0.0408 | +0.0000 | -5.12 / -5.03 | 10 mV |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1215 V | 1.1374 V | -15.9 | -0.1784 | +0.1473 | +0.0311 | +0.0000 | +0.67 / +0.62 | 75 mV |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1272 V | 1.1319 V | -4.7 | -0.1742 | +0.1348 | +0.0394 | +0.0000 | +0.63 / +0.61 | 80 mV |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1275 V | 1.1351 V | -7.6 | -0.1666 | +0.1118 | +0.0548 | -0.0000 | +0.61 / +0.60 | 82 mV |
| fall | 0.0186 | 0.001 | V_cross | 1.1210 V | 1.1242 V | -3.2 | -0.1652 | +0.1153 | +0.0499 | +0.0000 | -5.33 / -5.05 | 9 mV |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1240 V | 1.1388 V | -14.8 | -0.1697 | +0.1305 | +0.0392 | -0.0000 | +0.68 / +0.64 | 74 mV |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.1206 V | 1.1199 V | +0.7 | -0.1676 | +0.1195 | +0.0482 | +0.0000 | +0.64 / +0.62 | 78 mV |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.1006 V | 1.1032 V | -2.6 | -0.1646 | +0.0991 | +0.0655 | +0.0000 | +0.66 / +0.58 | 76 mV |
| rise | 0.0186 | 0.0234 | V_cross | 1.1049 V | 1.1092 V | -4.3 | -0.1675 | +0.1291 | +0.0384 | -0.0000 | -5.45 / -4.86 | 9 mV |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0879 V | 1.0981 V | -10.1 | -0.1768 | +0.1463 | +0.0305 | -0.0000 | +0.73 / +0.60 | 68 mV |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0971 V | 1.1007 V | -3.7 | -0.1717 | +0.1338 | +0.0379 | +0.0000 | +0.68 / +0.59 | 74 mV |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.1104 V | 1.1189 V | -8.5 | -0.1611 | +0.1109 | +0.0503 | +0.0000 | +0.62 / +0.58 | 81 mV |
| fall | 0.0186 | 0.0234 | V_cross | 1.0875 V | 1.0921 V | -4.6 | -0.1535 | +0.0879 | +0.0656 | -0.0000 | -6.03 / -5.09 | 8 mV |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.0991 V | 1.1156 V | -16.5 | -0.1559 | +0.0996 | +0.0563 | -0.0000 | +0.77 / +0.66 | 65 mV |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0875 V | 1.0904 V | -3.0 | -0.1558 | +0.0911 | +0.0646 | -0.0000 | +0.74 / +0.63 | 68 mV |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0534 V | 1.0608 V | -7.4 | -0.1561 | +0.0755 | +0.0806 | -0.0000 | +0.75 / +0.79 | 67 mV |
| rise | 0.0966 | 0.001 | V_cross | 1.1780 V | 1.1791 V | -1.2 | -0.1663 | +0.1437 | +0.0227 | -0.0000 | -4.13 / -4.30 | 12 mV |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.1723 V | 1.1816 V | -9.3 | -0.1725 | +0.1624 | +0.0101 | +0.0000 | +0.50 / +0.51 | 101 mV |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.1797 V | 1.1739 V | +5.8 | -0.1681 | +0.1487 | +0.0194 | -0.0000 | +0.48 / +0.52 | 103 mV |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.1736 V | 1.1734 V | +0.2 | -0.1623 | +0.1237 | +0.0386 | -0.0000 | +0.52 / +0.53 | 96 mV |
| fall | 0.0966 | 0.001 | V_cross | 1.1749 V | 1.1725 V | +2.4 | -0.1589 | +0.1256 | +0.0333 | -0.0000 | -4.13 / -4.24 | 12 mV |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.1851 V | 1.1941 V | -9.0 | -0.1616 | +0.1419 | +0.0197 | +0.0000 | +0.48 / +0.52 | 103 mV |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.1813 V | 1.1694 V | +12.0 | -0.1597 | +0.1300 | +0.0297 | +0.0000 | +0.48 / +0.51 | 104 mV |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.1517 V | 1.1463 V | +5.4 | -0.1588 | +0.1082 | +0.0506 | +0.0000 | +0.54 / +0.51 | 92 mV |
| rise | 0.0966 | 0.0234 | V_cross | 1.1395 V | 1.1390 V | +0.5 | -0.1645 | +0.1399 | +0.0246 | -0.0000 | -4.57 / -4.26 | 11 mV |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1227 V | 1.1269 V | -4.2 | -0.1733 | +0.1584 | +0.0150 | -0.0000 | +0.59 / +0.51 | 85 mV |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1348 V | 1.1301 V | +4.7 | -0.1678 | +0.1449 | +0.0229 | -0.0000 | +0.55 / +0.51 | 90 mV |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1466 V | 1.1488 V | -2.2 | -0.1580 | +0.1203 | +0.0377 | +0.0000 | +0.55 / +0.52 | 92 mV |
| fall | 0.0966 | 0.0234 | V_cross | 1.1249 V | 1.1243 V | +0.6 | -0.1504 | +0.0968 | +0.0536 | -0.0000 | -4.95 / -4.41 | 10 mV |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1395 V | 1.1524 V | -12.9 | -0.1521 | +0.1095 | +0.0426 | -0.0000 | +0.61 / +0.56 | 82 mV |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1285 V | 1.1232 V | +5.2 | -0.1518 | +0.1003 | +0.0515 | -0.0000 | +0.59 / +0.54 | 85 mV |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.0901 V | 1.0898 V | +0.3 | -0.1528 | +0.0833 | +0.0695 | +0.0000 | +0.63 / +0.51 | 79 mV |

- PASS inversion V_cross sg13g2_sdfbbp_1 CLK->Q, calculator vs direct sweep, 8 entries: measured 0.00650831, limit 0.03 (V; worst V_cross rise slew 0.0186 ns load 0.001 pF: calculator 1.1314 V, direct 1.1379 V; sensitivity -5.12 % per 100 mV, 10 mV per 0.5 % of the ratio)
- PASS inversion locus V_inv(T) sg13g2_sdfbbp_1 CLK->Q, calculator vs direct sweep, 24 entries: measured 0.0164629, limit 0.03 (V; worst V_inv(0 C) fall slew 0.0186 ns load 0.0234 pF: calculator 1.0991 V, direct 1.1156 V; sensitivity +0.77 % per 100 mV, 65 mV per 0.5 % of the ratio)
- direct sweep: 540 ngspice runs of the independent deck

Temperature inversion of sg13g2_sdfbbp_1 CLK->Q_N (rising_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

Conditioning: the sensitivity d ln(delay(T1)/delay(T2))/dV at the supply (% per 100 mV; calculator at its supply, direct over the held-out supplies bracketing its root) and the supply error that a 0.5 % error of that ratio causes at the calculator's sensitivity.

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total | sensitivity calc / direct | V error at 0.5 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1216 V | 1.1274 V | -5.8 | -0.1662 | +0.1106 | +0.0556 | +0.0000 | -5.45 / -5.16 | 9 mV |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1220 V | 1.1386 V | -16.6 | -0.1712 | +0.1253 | +0.0459 | +0.0000 | +0.71 / +0.65 | 71 mV |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1195 V | 1.1230 V | -3.5 | -0.1690 | +0.1146 | +0.0543 | -0.0000 | +0.66 / +0.63 | 75 mV |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1023 V | 1.1108 V | -8.5 | -0.1654 | +0.0950 | +0.0704 | +0.0000 | +0.66 / +0.60 | 76 mV |
| fall | 0.0186 | 0.001 | V_cross | 1.1266 V | 1.1347 V | -8.1 | -0.1684 | +0.1182 | +0.0501 | +0.0000 | -5.32 / -5.21 | 9 mV |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1243 V | 1.1447 V | -20.4 | -0.1740 | +0.1339 | +0.0401 | -0.0000 | +0.69 / +0.65 | 73 mV |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.1243 V | 1.1327 V | -8.5 | -0.1712 | +0.1225 | +0.0487 | -0.0000 | +0.65 / +0.64 | 77 mV |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.1117 V | 1.1208 V | -9.0 | -0.1665 | +0.1016 | +0.0649 | +0.0000 | +0.64 / +0.61 | 78 mV |
| rise | 0.0186 | 0.0234 | V_cross | 1.0790 V | 1.0793 V | -0.3 | -0.1576 | +0.1097 | +0.0479 | -0.0000 | -5.90 / -6.64 | 8 mV |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0730 V | 1.0802 V | -7.1 | -0.1641 | +0.1244 | +0.0397 | -0.0000 | +0.79 / +0.61 | 64 mV |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0735 V | 1.0723 V | +1.2 | -0.1612 | +0.1138 | +0.0475 | -0.0000 | +0.74 / +0.82 | 68 mV |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.0692 V | 1.0739 V | -4.8 | -0.1548 | +0.0942 | +0.0606 | -0.0000 | +0.69 / +0.76 | 72 mV |
| fall | 0.0186 | 0.0234 | V_cross | 1.0944 V | 1.0984 V | -4.0 | -0.1584 | +0.1061 | +0.0523 | -0.0000 | -5.69 / -4.94 | 9 mV |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.0956 V | 1.1098 V | -14.3 | -0.1631 | +0.1202 | +0.0429 | +0.0000 | +0.74 / +0.63 | 68 mV |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0919 V | 1.0953 V | -3.4 | -0.1612 | +0.1100 | +0.0512 | +0.0000 | +0.70 / +0.61 | 71 mV |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0753 V | 1.0818 V | -6.5 | -0.1576 | +0.0912 | +0.0664 | +0.0000 | +0.69 / +0.56 | 73 mV |
| rise | 0.0966 | 0.001 | V_cross | 1.1874 V | 1.1877 V | -0.3 | -0.1593 | +0.1260 | +0.0333 | +0.0000 | -4.01 / -4.20 | 12 mV |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.1961 V | 1.2079 V | -11.8 | -0.1622 | +0.1424 | +0.0198 | +0.0000 | +0.47 / +0.37 | 107 mV |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.1937 V | 1.1853 V | +8.4 | -0.1601 | +0.1304 | +0.0297 | -0.0000 | +0.46 / +0.50 | 108 mV |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.1655 V | 1.1642 V | +1.3 | -0.1589 | +0.1085 | +0.0504 | +0.0000 | +0.53 / +0.51 | 95 mV |
| fall | 0.0966 | 0.001 | V_cross | 1.1821 V | 1.1834 V | -1.3 | -0.1639 | +0.1364 | +0.0274 | +0.0000 | -4.10 / -4.32 | 12 mV |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.1864 V | 1.2002 V | -13.7 | -0.1678 | +0.1541 | +0.0137 | +0.0000 | +0.48 / +0.38 | 104 mV |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.1873 V | 1.1831 V | +4.2 | -0.1649 | +0.1412 | +0.0237 | +0.0000 | +0.48 / +0.52 | 105 mV |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.1666 V | 1.1645 V | +2.1 | -0.1621 | +0.1175 | +0.0446 | +0.0000 | +0.53 / +0.53 | 94 mV |
| rise | 0.0966 | 0.0234 | V_cross | 1.1201 V | 1.1145 V | +5.6 | -0.1542 | +0.1202 | +0.0340 | +0.0000 | -4.75 / -4.09 | 11 mV |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1149 V | 1.1158 V | -0.9 | -0.1602 | +0.1361 | +0.0241 | -0.0000 | +0.60 / +0.50 | 83 mV |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1180 V | 1.1069 V | +11.1 | -0.1568 | +0.1245 | +0.0323 | -0.0000 | +0.57 / +0.49 | 87 mV |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1120 V | 1.1086 V | +3.4 | -0.1511 | +0.1034 | +0.0477 | +0.0000 | +0.58 / +0.49 | 87 mV |
| fall | 0.0966 | 0.0234 | V_cross | 1.1307 V | 1.1292 V | +1.5 | -0.1562 | +0.1185 | +0.0377 | +0.0000 | -4.72 / -4.27 | 11 mV |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1338 V | 1.1430 V | -9.1 | -0.1604 | +0.1340 | +0.0263 | -0.0000 | +0.58 / +0.53 | 86 mV |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1320 V | 1.1263 V | +5.7 | -0.1581 | +0.1227 | +0.0354 | +0.0000 | +0.56 / +0.52 | 89 mV |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.1129 V | 1.1109 V | +2.0 | -0.1550 | +0.1019 | +0.0531 | -0.0000 | +0.59 / +0.51 | 85 mV |

- PASS inversion V_cross sg13g2_sdfbbp_1 CLK->Q_N, calculator vs direct sweep, 8 entries: measured 0.00807218, limit 0.03 (V; worst V_cross fall slew 0.0186 ns load 0.001 pF: calculator 1.1266 V, direct 1.1347 V; sensitivity -5.32 % per 100 mV, 9 mV per 0.5 % of the ratio)
- PASS inversion locus V_inv(T) sg13g2_sdfbbp_1 CLK->Q_N, calculator vs direct sweep, 24 entries: measured 0.0203625, limit 0.03 (V; worst V_inv(0 C) fall slew 0.0186 ns load 0.001 pF: calculator 1.1243 V, direct 1.1447 V; sensitivity +0.69 % per 100 mV, 73 mV per 0.5 % of the ratio)
- direct sweep: 516 ngspice runs of the independent deck

Temperature inversion of sg13g2_dlhq_1 GATE->Q (rising_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

Conditioning: the sensitivity d ln(delay(T1)/delay(T2))/dV at the supply (% per 100 mV; calculator at its supply, direct over the held-out supplies bracketing its root) and the supply error that a 0.5 % error of that ratio causes at the calculator's sensitivity.

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total | sensitivity calc / direct | V error at 0.5 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1368 V | 1.1396 V | -2.8 | -0.1624 | +0.1230 | +0.0393 | +0.0000 | -4.78 / -4.65 | 10 mV |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1188 V | 1.1264 V | -7.6 | -0.1711 | +0.1394 | +0.0317 | -0.0000 | +0.64 / +0.57 | 78 mV |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1292 V | 1.1284 V | +0.8 | -0.1662 | +0.1275 | +0.0387 | -0.0000 | +0.59 / +0.56 | 84 mV |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1422 V | 1.1504 V | -8.3 | -0.1565 | +0.1057 | +0.0508 | +0.0000 | +0.55 / +0.55 | 91 mV |
| fall | 0.0186 | 0.001 | V_cross | 1.1053 V | 1.1058 V | -0.6 | -0.1502 | +0.0862 | +0.0640 | +0.0000 | -5.51 / -4.86 | 9 mV |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1162 V | 1.1295 V | -13.4 | -0.1526 | +0.0977 | +0.0549 | +0.0000 | +0.71 / +0.62 | 71 mV |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.1055 V | 1.1034 V | +2.1 | -0.1523 | +0.0894 | +0.0629 | +0.0000 | +0.67 / +0.60 | 74 mV |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.0713 V | 1.0743 V | -3.0 | -0.1526 | +0.0741 | +0.0785 | +0.0000 | +0.68 / +0.77 | 73 mV |
| rise | 0.0186 | 0.0234 | V_cross | 1.0887 V | 1.0897 V | -1.0 | -0.1594 | +0.1246 | +0.0347 | -0.0000 | -5.41 / -4.47 | 9 mV |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0622 V | 1.0631 V | -0.9 | -0.1706 | +0.1413 | +0.0293 | +0.0000 | +0.76 / +0.76 | 66 mV |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0765 V | 1.0764 V | +0.1 | -0.1645 | +0.1292 | +0.0353 | +0.0000 | +0.69 / +0.76 | 73 mV |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.1072 V | 1.1181 V | -10.9 | -0.1505 | +0.1069 | +0.0436 | +0.0000 | +0.59 / +0.54 | 85 mV |
| fall | 0.0186 | 0.0234 | V_cross | 1.0635 V | 1.0663 V | -2.8 | -0.1358 | +0.0548 | +0.0810 | -0.0000 | -6.50 / -6.93 | 8 mV |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.0843 V | 1.0988 V | -14.6 | -0.1361 | +0.0623 | +0.0739 | -0.0000 | +0.84 / +0.66 | 59 mV |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0644 V | 1.0668 V | -2.4 | -0.1377 | +0.0569 | +0.0807 | -0.0000 | +0.81 / +0.86 | 62 mV |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0143 V | 1.0245 V | -10.2 | -0.1417 | +0.0470 | +0.0946 | -0.0000 | +0.83 / +0.76 | 60 mV |
| rise | 0.0966 | 0.001 | V_cross | 1.2523 V | 1.2488 V | +3.5 | -0.1582 | +0.1720 | -0.0138 | +0.0000 | -2.98 / -2.74 | 17 mV |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.2555 V | 1.2476 V | +7.9 | -0.1621 | +0.1941 | -0.0320 | +0.0000 | +0.30 / +0.30 | 168 mV |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.2657 V | 1.2397 V | +26.0 | -0.1576 | +0.1779 | -0.0203 | +0.0000 | +0.33 / +0.32 | 153 mV |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.2542 V | 1.2457 V | +8.6 | -0.1534 | +0.1483 | +0.0050 | -0.0000 | +0.42 / +0.36 | 119 mV |
| fall | 0.0966 | 0.001 | V_cross | 1.2012 V | 1.1910 V | +10.2 | -0.1551 | +0.1456 | +0.0094 | +0.0000 | -3.51 / -3.66 | 14 mV |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.2308 V | 1.2331 V | -2.3 | -0.1541 | +0.1642 | -0.0100 | +0.0000 | +0.35 / +0.32 | 143 mV |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.2194 V | 1.1914 V | +28.0 | -0.1536 | +0.1506 | +0.0031 | -0.0000 | +0.38 / +0.44 | 131 mV |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.1729 V | 1.1468 V | +26.1 | -0.1557 | +0.1256 | +0.0301 | -0.0000 | +0.50 / +0.44 | 100 mV |
| rise | 0.0966 | 0.0234 | V_cross | 1.1545 V | 1.1500 V | +4.6 | -0.1609 | +0.1612 | -0.0003 | -0.0000 | -3.91 / -3.69 | 13 mV |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1232 V | 1.1183 V | +4.9 | -0.1728 | +0.1823 | -0.0094 | -0.0000 | +0.49 / +0.42 | 102 mV |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1488 V | 1.1344 V | +14.4 | -0.1643 | +0.1668 | -0.0025 | -0.0000 | +0.47 / +0.44 | 107 mV |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1828 V | 1.1786 V | +4.1 | -0.1504 | +0.1387 | +0.0117 | -0.0000 | +0.47 / +0.47 | 106 mV |
| fall | 0.0966 | 0.0234 | V_cross | 1.1175 V | 1.1117 V | +5.8 | -0.1453 | +0.1011 | +0.0442 | -0.0000 | -4.77 / -4.01 | 10 mV |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1411 V | 1.1531 V | -11.9 | -0.1454 | +0.1142 | +0.0312 | +0.0000 | +0.56 / +0.51 | 90 mV |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1254 V | 1.1133 V | +12.1 | -0.1459 | +0.1046 | +0.0412 | +0.0000 | +0.56 / +0.49 | 90 mV |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.0776 V | 1.0639 V | +13.8 | -0.1486 | +0.0871 | +0.0615 | -0.0000 | +0.64 / +0.64 | 78 mV |

- PASS inversion V_cross sg13g2_dlhq_1 GATE->Q, calculator vs direct sweep, 8 entries: measured 0.0102395, limit 0.03 (V; worst V_cross fall slew 0.0966 ns load 0.001 pF: calculator 1.2012 V, direct 1.1910 V; sensitivity -3.51 % per 100 mV, 14 mV per 0.5 % of the ratio)
- PASS inversion locus V_inv(T) sg13g2_dlhq_1 GATE->Q, calculator vs direct sweep, 24 entries: measured 0.0279783, limit 0.03 (V; worst V_inv(25 C) fall slew 0.0966 ns load 0.001 pF: calculator 1.2194 V, direct 1.1914 V; sensitivity +0.38 % per 100 mV, 131 mV per 0.5 % of the ratio)
- direct sweep: 536 ngspice runs of the independent deck

Temperature inversion of sg13g2_dlhq_1 D->Q (combinational): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

Conditioning: the sensitivity d ln(delay(T1)/delay(T2))/dV at the supply (% per 100 mV; calculator at its supply, direct over the held-out supplies bracketing its root) and the supply error that a 0.5 % error of that ratio causes at the calculator's sensitivity.

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total | sensitivity calc / direct | V error at 0.5 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1175 V | 1.1153 V | +2.2 | -0.1609 | +0.1234 | +0.0375 | -0.0000 | -5.01 / -4.54 | 10 mV |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.0961 V | 1.0986 V | -2.6 | -0.1706 | +0.1398 | +0.0308 | +0.0000 | +0.68 / +0.56 | 73 mV |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1080 V | 1.1051 V | +2.9 | -0.1652 | +0.1279 | +0.0373 | -0.0000 | +0.63 / +0.55 | 80 mV |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1280 V | 1.1318 V | -3.8 | -0.1539 | +0.1059 | +0.0480 | -0.0000 | +0.56 / +0.54 | 89 mV |
| fall | 0.0186 | 0.001 | V_cross | 1.0862 V | 1.0884 V | -2.2 | -0.1510 | +0.1060 | +0.0450 | +0.0000 | -5.52 / -4.62 | 9 mV |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.0945 V | 1.1102 V | -15.7 | -0.1542 | +0.1199 | +0.0342 | -0.0000 | +0.69 / +0.59 | 73 mV |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.0870 V | 1.0874 V | -0.4 | -0.1531 | +0.1098 | +0.0433 | +0.0000 | +0.67 / +0.57 | 75 mV |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.0611 V | 1.0606 V | +0.6 | -0.1514 | +0.0911 | +0.0603 | +0.0000 | +0.69 / +0.73 | 72 mV |
| rise | 0.0186 | 0.0234 | V_cross | 1.0806 V | 1.0783 V | +2.2 | -0.1584 | +0.1249 | +0.0335 | +0.0000 | -5.51 / -6.13 | 9 mV |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0529 V | 1.0510 V | +1.9 | -0.1701 | +0.1416 | +0.0285 | -0.0000 | +0.77 / +0.76 | 65 mV |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0677 V | 1.0660 V | +1.7 | -0.1637 | +0.1295 | +0.0343 | -0.0000 | +0.70 / +0.75 | 71 mV |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.1011 V | 1.1089 V | -7.7 | -0.1490 | +0.1071 | +0.0419 | +0.0000 | +0.59 / +0.53 | 85 mV |
| fall | 0.0186 | 0.0234 | V_cross | 1.0496 V | 1.0537 V | -4.0 | -0.1355 | +0.0674 | +0.0681 | -0.0000 | -6.55 / -6.67 | 8 mV |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.0695 V | 1.0855 V | -16.0 | -0.1361 | +0.0764 | +0.0596 | -0.0000 | +0.83 / +0.63 | 60 mV |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0510 V | 1.0553 V | -4.3 | -0.1373 | +0.0699 | +0.0674 | +0.0000 | +0.81 / +0.83 | 62 mV |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0056 V | 1.0141 V | -8.5 | -0.1403 | +0.0579 | +0.0824 | +0.0000 | +0.84 / +0.74 | 60 mV |
| rise | 0.0966 | 0.001 | V_cross | 1.2112 V | 1.2035 V | +7.8 | -0.1631 | +0.1790 | -0.0160 | +0.0000 | -3.31 / -2.71 | 15 mV |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.1951 V | 1.1873 V | +7.8 | -0.1714 | +0.2022 | -0.0308 | +0.0000 | +0.36 / +0.39 | 140 mV |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.2166 V | 1.1925 V | +24.1 | -0.1641 | +0.1852 | -0.0211 | +0.0000 | +0.37 / +0.41 | 134 mV |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.2285 V | 1.2154 V | +13.1 | -0.1549 | +0.1543 | +0.0006 | -0.0000 | +0.45 / +0.35 | 112 mV |
| fall | 0.0966 | 0.001 | V_cross | 1.1684 V | 1.1675 V | +0.9 | -0.1485 | +0.1346 | +0.0140 | -0.0000 | -3.71 / -3.53 | 13 mV |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.1660 V | 1.1812 V | -15.2 | -0.1536 | +0.1520 | +0.0015 | +0.0000 | +0.43 / +0.45 | 116 mV |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.1722 V | 1.1612 V | +11.0 | -0.1498 | +0.1392 | +0.0106 | +0.0000 | +0.43 / +0.43 | 117 mV |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.1633 V | 1.1464 V | +16.9 | -0.1450 | +0.1159 | +0.0291 | -0.0000 | +0.48 / +0.41 | 104 mV |
| rise | 0.0966 | 0.0234 | V_cross | 1.1372 V | 1.1295 V | +7.7 | -0.1639 | +0.1675 | -0.0036 | +0.0000 | -4.11 / -3.61 | 12 mV |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1013 V | 1.0941 V | +7.2 | -0.1774 | +0.1895 | -0.0121 | +0.0000 | +0.52 / +0.41 | 96 mV |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1297 V | 1.1143 V | +15.5 | -0.1679 | +0.1734 | -0.0056 | -0.0000 | +0.49 / +0.43 | 101 mV |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1713 V | 1.1640 V | +7.3 | -0.1518 | +0.1441 | +0.0077 | +0.0000 | +0.49 / +0.46 | 102 mV |
| fall | 0.0966 | 0.0234 | V_cross | 1.0962 V | 1.0958 V | +0.4 | -0.1380 | +0.0900 | +0.0479 | +0.0000 | -5.00 / -3.93 | 10 mV |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1077 V | 1.1251 V | -17.3 | -0.1402 | +0.1019 | +0.0383 | -0.0000 | +0.63 / +0.52 | 80 mV |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.0978 V | 1.0946 V | +3.2 | -0.1397 | +0.0933 | +0.0464 | -0.0000 | +0.60 / +0.48 | 83 mV |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.0655 V | 1.0565 V | +9.0 | -0.1395 | +0.0774 | +0.0621 | +0.0000 | +0.63 / +0.60 | 79 mV |

- PASS inversion V_cross sg13g2_dlhq_1 D->Q, calculator vs direct sweep, 8 entries: measured 0.00779178, limit 0.03 (V; worst V_cross rise slew 0.0966 ns load 0.001 pF: calculator 1.2112 V, direct 1.2035 V; sensitivity -3.31 % per 100 mV, 15 mV per 0.5 % of the ratio)
- PASS inversion locus V_inv(T) sg13g2_dlhq_1 D->Q, calculator vs direct sweep, 24 entries: measured 0.0241425, limit 0.03 (V; worst V_inv(25 C) rise slew 0.0966 ns load 0.001 pF: calculator 1.2166 V, direct 1.1925 V; sensitivity +0.37 % per 100 mV, 134 mV per 0.5 % of the ratio)
- direct sweep: 532 ngspice runs of the independent deck

Temperature inversion of sg13g2_dllrq_1 GATE_N->Q (falling_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

Conditioning: the sensitivity d ln(delay(T1)/delay(T2))/dV at the supply (% per 100 mV; calculator at its supply, direct over the held-out supplies bracketing its root) and the supply error that a 0.5 % error of that ratio causes at the calculator's sensitivity.

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total | sensitivity calc / direct | V error at 0.5 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1427 V | 1.1468 V | -4.1 | -0.1714 | +0.1390 | +0.0324 | -0.0000 | -4.82 / -4.85 | 10 mV |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1213 V | 1.1320 V | -10.7 | -0.1815 | +0.1574 | +0.0241 | +0.0000 | +0.64 / +0.59 | 78 mV |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1351 V | 1.1368 V | -1.7 | -0.1754 | +0.1440 | +0.0314 | +0.0000 | +0.59 / +0.59 | 85 mV |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1537 V | 1.1600 V | -6.3 | -0.1640 | +0.1194 | +0.0445 | -0.0000 | +0.55 / +0.58 | 90 mV |
| fall | 0.0186 | 0.001 | V_cross | 1.1267 V | 1.1274 V | -0.7 | -0.1610 | +0.1210 | +0.0400 | +0.0000 | -4.93 / -4.71 | 10 mV |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1149 V | 1.1259 V | -11.0 | -0.1685 | +0.1371 | +0.0314 | -0.0000 | +0.65 / +0.58 | 77 mV |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.1214 V | 1.1195 V | +1.8 | -0.1643 | +0.1254 | +0.0390 | +0.0000 | +0.61 / +0.57 | 83 mV |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.1247 V | 1.1247 V | -0.1 | -0.1566 | +0.1040 | +0.0526 | -0.0000 | +0.58 / +0.56 | 86 mV |
| rise | 0.0186 | 0.0234 | V_cross | 1.0951 V | 1.0962 V | -1.1 | -0.1648 | +0.1334 | +0.0314 | +0.0000 | -5.38 / -4.62 | 9 mV |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0706 V | 1.0753 V | -4.7 | -0.1760 | +0.1512 | +0.0247 | +0.0000 | +0.74 / +0.79 | 68 mV |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0846 V | 1.0851 V | -0.6 | -0.1697 | +0.1383 | +0.0314 | -0.0000 | +0.68 / +0.56 | 74 mV |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.1114 V | 1.1175 V | -6.1 | -0.1561 | +0.1146 | +0.0416 | +0.0000 | +0.60 / +0.55 | 84 mV |
| fall | 0.0186 | 0.0234 | V_cross | 1.0739 V | 1.0767 V | -2.7 | -0.1450 | +0.0812 | +0.0638 | -0.0000 | -6.03 / -6.68 | 8 mV |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.0803 V | 1.0926 V | -12.3 | -0.1483 | +0.0921 | +0.0562 | +0.0000 | +0.80 / +0.62 | 63 mV |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0712 V | 1.0738 V | -2.6 | -0.1477 | +0.0842 | +0.0635 | +0.0000 | +0.75 / +0.83 | 67 mV |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0453 V | 1.0541 V | -8.8 | -0.1464 | +0.0697 | +0.0767 | +0.0000 | +0.73 / +0.76 | 68 mV |
| rise | 0.0966 | 0.001 | V_cross | 1.1967 V | 1.2004 V | -3.7 | -0.1602 | +0.1373 | +0.0229 | +0.0000 | -3.79 / -3.00 | 13 mV |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.1689 V | 1.1776 V | -8.7 | -0.1704 | +0.1554 | +0.0150 | -0.0000 | +0.50 / +0.49 | 101 mV |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.1893 V | 1.1868 V | +2.6 | -0.1636 | +0.1422 | +0.0215 | -0.0000 | +0.46 / +0.49 | 109 mV |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.2155 V | 1.2215 V | -6.1 | -0.1522 | +0.1180 | +0.0342 | +0.0000 | +0.44 / +0.37 | 113 mV |
| fall | 0.0966 | 0.001 | V_cross | 1.1993 V | 1.1979 V | +1.4 | -0.1402 | +0.0958 | +0.0444 | -0.0000 | -3.58 / -3.77 | 14 mV |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.1776 V | 1.1863 V | -8.6 | -0.1477 | +0.1086 | +0.0391 | -0.0000 | +0.49 / +0.46 | 102 mV |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.1906 V | 1.1848 V | +5.8 | -0.1433 | +0.0993 | +0.0440 | +0.0000 | +0.44 / +0.45 | 113 mV |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.2039 V | 1.2056 V | -1.7 | -0.1357 | +0.0822 | +0.0535 | -0.0000 | +0.41 / +0.32 | 123 mV |
| rise | 0.0966 | 0.0234 | V_cross | 1.1300 V | 1.1287 V | +1.3 | -0.1572 | +0.1311 | +0.0261 | +0.0000 | -4.52 / -4.01 | 11 mV |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.0999 V | 1.1013 V | -1.4 | -0.1686 | +0.1485 | +0.0200 | -0.0000 | +0.62 / +0.49 | 81 mV |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1188 V | 1.1146 V | +4.2 | -0.1617 | +0.1358 | +0.0259 | -0.0000 | +0.56 / +0.48 | 89 mV |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1530 V | 1.1571 V | -4.1 | -0.1480 | +0.1126 | +0.0354 | -0.0000 | +0.50 / +0.48 | 100 mV |
| fall | 0.0966 | 0.0234 | V_cross | 1.1167 V | 1.1146 V | +2.1 | -0.1312 | +0.0619 | +0.0693 | +0.0000 | -4.83 / -4.06 | 10 mV |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1180 V | 1.1267 V | -8.6 | -0.1347 | +0.0704 | +0.0643 | -0.0000 | +0.66 / +0.52 | 76 mV |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1116 V | 1.1090 V | +2.6 | -0.1338 | +0.0643 | +0.0695 | +0.0000 | +0.61 / +0.50 | 82 mV |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.0883 V | 1.0952 V | -6.9 | -0.1323 | +0.0530 | +0.0793 | -0.0000 | +0.57 / +0.45 | 88 mV |

- PASS inversion V_cross sg13g2_dllrq_1 GATE_N->Q, calculator vs direct sweep, 8 entries: measured 0.0041474, limit 0.03 (V; worst V_cross rise slew 0.0186 ns load 0.001 pF: calculator 1.1427 V, direct 1.1468 V; sensitivity -4.82 % per 100 mV, 10 mV per 0.5 % of the ratio)
- PASS inversion locus V_inv(T) sg13g2_dllrq_1 GATE_N->Q, calculator vs direct sweep, 24 entries: measured 0.0123327, limit 0.03 (V; worst V_inv(0 C) fall slew 0.0186 ns load 0.0234 pF: calculator 1.0803 V, direct 1.0926 V; sensitivity +0.80 % per 100 mV, 63 mV per 0.5 % of the ratio)
- direct sweep: 516 ngspice runs of the independent deck

Temperature inversion of sg13g2_dllrq_1 D->Q (combinational): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

Conditioning: the sensitivity d ln(delay(T1)/delay(T2))/dV at the supply (% per 100 mV; calculator at its supply, direct over the held-out supplies bracketing its root) and the supply error that a 0.5 % error of that ratio causes at the calculator's sensitivity.

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total | sensitivity calc / direct | V error at 0.5 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1137 V | 1.1139 V | -0.2 | -0.1630 | +0.1172 | +0.0458 | -0.0000 | -5.30 / -4.80 | 9 mV |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1037 V | 1.1112 V | -7.5 | -0.1703 | +0.1328 | +0.0375 | -0.0000 | +0.71 / +0.60 | 71 mV |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1080 V | 1.1067 V | +1.2 | -0.1666 | +0.1215 | +0.0451 | -0.0000 | +0.66 / +0.58 | 76 mV |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1086 V | 1.1135 V | -4.9 | -0.1592 | +0.1006 | +0.0585 | -0.0000 | +0.62 / +0.56 | 81 mV |
| fall | 0.0186 | 0.001 | V_cross | 1.0832 V | 1.0863 V | -3.2 | -0.1530 | +0.1083 | +0.0447 | -0.0000 | -5.64 / -4.71 | 9 mV |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.0927 V | 1.1102 V | -17.5 | -0.1560 | +0.1226 | +0.0334 | -0.0000 | +0.70 / +0.60 | 71 mV |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.0845 V | 1.0864 V | -1.8 | -0.1550 | +0.1122 | +0.0428 | -0.0000 | +0.68 / +0.58 | 73 mV |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.0572 V | 1.0567 V | +0.4 | -0.1536 | +0.0932 | +0.0605 | +0.0000 | +0.71 / +0.75 | 70 mV |
| rise | 0.0186 | 0.0234 | V_cross | 1.0738 V | 1.0722 V | +1.6 | -0.1570 | +0.1163 | +0.0408 | -0.0000 | -5.80 / -6.36 | 9 mV |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0581 V | 1.0599 V | -1.8 | -0.1658 | +0.1318 | +0.0340 | -0.0000 | +0.79 / +0.80 | 63 mV |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0649 V | 1.0632 V | +1.6 | -0.1614 | +0.1205 | +0.0409 | -0.0000 | +0.73 / +0.78 | 68 mV |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.0776 V | 1.0836 V | -6.1 | -0.1512 | +0.0997 | +0.0514 | -0.0000 | +0.65 / +0.53 | 77 mV |
| fall | 0.0186 | 0.0234 | V_cross | 1.0487 V | 1.0529 V | -4.3 | -0.1379 | +0.0725 | +0.0654 | -0.0000 | -6.58 / -6.70 | 8 mV |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.0678 V | 1.0845 V | -16.7 | -0.1386 | +0.0822 | +0.0564 | -0.0000 | +0.84 / +0.64 | 60 mV |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0502 V | 1.0548 V | -4.7 | -0.1397 | +0.0752 | +0.0645 | +0.0000 | +0.81 / +0.83 | 62 mV |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0065 V | 1.0139 V | -7.4 | -0.1423 | +0.0623 | +0.0801 | +0.0000 | +0.84 / +0.75 | 59 mV |
| rise | 0.0966 | 0.001 | V_cross | 1.1939 V | 1.1888 V | +5.2 | -0.1672 | +0.1718 | -0.0047 | -0.0000 | -3.66 / -3.78 | 14 mV |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.1909 V | 1.1908 V | +0.1 | -0.1729 | +0.1940 | -0.0210 | +0.0000 | +0.40 / +0.44 | 126 mV |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.2018 V | 1.1821 V | +19.7 | -0.1677 | +0.1777 | -0.0100 | +0.0000 | +0.41 / +0.45 | 121 mV |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.1963 V | 1.1833 V | +13.0 | -0.1616 | +0.1481 | +0.0136 | +0.0000 | +0.49 / +0.47 | 101 mV |
| fall | 0.0966 | 0.001 | V_cross | 1.1561 V | 1.1568 V | -0.7 | -0.1514 | +0.1354 | +0.0160 | +0.0000 | -3.92 / -3.68 | 13 mV |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.1558 V | 1.1739 V | -18.1 | -0.1561 | +0.1530 | +0.0031 | +0.0000 | +0.46 / +0.47 | 109 mV |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.1601 V | 1.1523 V | +7.8 | -0.1526 | +0.1401 | +0.0125 | +0.0000 | +0.46 / +0.45 | 110 mV |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.1484 V | 1.1324 V | +16.1 | -0.1481 | +0.1166 | +0.0315 | -0.0000 | +0.51 / +0.42 | 98 mV |
| rise | 0.0966 | 0.0234 | V_cross | 1.1221 V | 1.1157 V | +6.3 | -0.1630 | +0.1554 | +0.0075 | +0.0000 | -4.48 / -3.81 | 11 mV |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1012 V | 1.1000 V | +1.2 | -0.1730 | +0.1758 | -0.0027 | +0.0000 | +0.56 / +0.45 | 90 mV |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1181 V | 1.1050 V | +13.1 | -0.1662 | +0.1609 | +0.0053 | -0.0000 | +0.54 / +0.46 | 93 mV |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1378 V | 1.1292 V | +8.6 | -0.1545 | +0.1337 | +0.0207 | -0.0000 | +0.54 / +0.47 | 92 mV |
| fall | 0.0966 | 0.0234 | V_cross | 1.0911 V | 1.0921 V | -1.1 | -0.1401 | +0.0934 | +0.0467 | +0.0000 | -5.13 / -4.01 | 10 mV |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1026 V | 1.1213 V | -18.8 | -0.1424 | +0.1057 | +0.0367 | -0.0000 | +0.64 / +0.53 | 78 mV |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.0927 V | 1.0914 V | +1.3 | -0.1419 | +0.0968 | +0.0451 | -0.0000 | +0.62 / +0.49 | 81 mV |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.0612 V | 1.0534 V | +7.7 | -0.1415 | +0.0803 | +0.0612 | +0.0000 | +0.65 / +0.61 | 77 mV |

- PASS inversion V_cross sg13g2_dllrq_1 D->Q, calculator vs direct sweep, 8 entries: measured 0.00634097, limit 0.03 (V; worst V_cross rise slew 0.0966 ns load 0.0234 pF: calculator 1.1221 V, direct 1.1157 V; sensitivity -4.48 % per 100 mV, 11 mV per 0.5 % of the ratio)
- PASS inversion locus V_inv(T) sg13g2_dllrq_1 D->Q, calculator vs direct sweep, 24 entries: measured 0.0197404, limit 0.03 (V; worst V_inv(25 C) rise slew 0.0966 ns load 0.001 pF: calculator 1.2018 V, direct 1.1821 V; sensitivity +0.41 % per 100 mV, 121 mV per 0.5 % of the ratio)
- direct sweep: 532 ngspice runs of the independent deck

Temperature inversion of sg13g2_slgcp_1 CLK->GCLK (combinational): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

Conditioning: the sensitivity d ln(delay(T1)/delay(T2))/dV at the supply (% per 100 mV; calculator at its supply, direct over the held-out supplies bracketing its root) and the supply error that a 0.5 % error of that ratio causes at the calculator's sensitivity.

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total | sensitivity calc / direct | V error at 0.5 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1243 V | 1.1208 V | +3.5 | -0.1485 | +0.0762 | +0.0722 | -0.0000 | -5.25 / -4.82 | 10 mV |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1497 V | 1.1657 V | -16.0 | -0.1481 | +0.0863 | +0.0618 | -0.0000 | +0.64 / +0.64 | 78 mV |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1302 V | 1.1236 V | +6.6 | -0.1493 | +0.0790 | +0.0703 | +0.0000 | +0.62 / +0.59 | 80 mV |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.0729 V | 1.0701 V | +2.8 | -0.1543 | +0.0656 | +0.0887 | -0.0000 | +0.69 / +0.75 | 72 mV |
| fall | 0.0186 | 0.001 | V_cross | 1.1363 V | 1.1297 V | +6.6 | -0.1422 | +0.1069 | +0.0353 | +0.0000 | -4.19 / -3.84 | 12 mV |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1041 V | 1.0943 V | +9.8 | -0.1526 | +0.1213 | +0.0313 | -0.0000 | +0.60 / +0.45 | 84 mV |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.1222 V | 1.1160 V | +6.2 | -0.1467 | +0.1109 | +0.0358 | +0.0000 | +0.53 / +0.46 | 94 mV |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.1599 V | 1.1676 V | -7.7 | -0.1340 | +0.0917 | +0.0423 | -0.0000 | +0.45 / +0.48 | 112 mV |
| rise | 0.0186 | 0.0234 | V_cross | 1.0539 V | 1.0510 V | +2.9 | -0.1441 | +0.0917 | +0.0524 | -0.0000 | -6.19 / -6.28 | 8 mV |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0503 V | 1.0515 V | -1.2 | -0.1497 | +0.1041 | +0.0457 | +0.0000 | +0.84 / +0.81 | 60 mV |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0477 V | 1.0450 V | +2.8 | -0.1477 | +0.0952 | +0.0525 | -0.0000 | +0.78 / +0.77 | 64 mV |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.0402 V | 1.0466 V | -6.4 | -0.1423 | +0.0787 | +0.0636 | +0.0000 | +0.72 / +0.72 | 70 mV |
| fall | 0.0186 | 0.0234 | V_cross | 1.0399 V | 1.0402 V | -0.3 | -0.1177 | +0.0355 | +0.0822 | -0.0000 | -6.63 / -6.32 | 8 mV |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.0554 V | 1.0588 V | -3.4 | -0.1187 | +0.0406 | +0.0781 | +0.0000 | +0.90 / +0.83 | 56 mV |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0371 V | 1.0395 V | -2.4 | -0.1200 | +0.0370 | +0.0829 | +0.0000 | +0.84 / +0.79 | 59 mV |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 0.9942 V | 1.0149 V | -20.7 | -0.1225 | +0.0303 | +0.0922 | -0.0000 | +0.81 / +0.70 | 61 mV |
| rise | 0.0966 | 0.001 | V_cross | 1.4238 V | 1.4205 V | +3.3 | -0.1260 | +0.1298 | -0.0038 | -0.0000 | -1.83 / -2.12 | 27 mV |
| rise | 0.0966 | 0.001 | V_inv(0 C) | none | 1.5391 V | inf | - | - | - | - | +0.12 / +0.27 | 423 mV |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.5195 V | 1.4508 V | +68.7 | -0.1162 | +0.1338 | -0.0177 | -0.0000 | +0.16 / +0.24 | 320 mV |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.3140 V | 1.3166 V | -2.6 | -0.1376 | +0.1124 | +0.0252 | -0.0000 | +0.34 / +0.28 | 146 mV |
| fall | 0.0966 | 0.001 | V_cross | 1.3890 V | 1.3961 V | -7.1 | -0.1134 | +0.1218 | -0.0084 | -0.0000 | -1.73 / -1.84 | 29 mV |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.3160 V | 1.3191 V | -3.1 | -0.1251 | +0.1378 | -0.0127 | +0.0000 | +0.22 / +0.20 | 228 mV |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.3728 V | 1.3682 V | +4.6 | -0.1163 | +0.1261 | -0.0098 | -0.0000 | +0.21 / +0.22 | 241 mV |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.4618 V | 1.4678 V | -6.0 | -0.1034 | +0.1048 | -0.0014 | +0.0000 | +0.21 / +0.23 | 243 mV |
| rise | 0.0966 | 0.0234 | V_cross | 1.1562 V | 1.1437 V | +12.5 | -0.1446 | +0.1318 | +0.0128 | +0.0000 | -3.70 / -3.37 | 14 mV |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1490 V | 1.1384 V | +10.6 | -0.1505 | +0.1489 | +0.0015 | -0.0000 | +0.44 / +0.41 | 113 mV |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1578 V | 1.1331 V | +24.7 | -0.1463 | +0.1364 | +0.0099 | -0.0000 | +0.43 / +0.40 | 115 mV |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1560 V | 1.1447 V | +11.3 | -0.1402 | +0.1134 | +0.0268 | +0.0000 | +0.47 / +0.41 | 106 mV |
| fall | 0.0966 | 0.0234 | V_cross | 1.1189 V | 1.1065 V | +12.4 | -0.1081 | +0.0334 | +0.0747 | -0.0000 | -4.27 / -3.24 | 12 mV |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1214 V | 1.1183 V | +3.1 | -0.1107 | +0.0382 | +0.0725 | +0.0000 | +0.61 / +0.43 | 83 mV |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1121 V | 1.1010 V | +11.1 | -0.1104 | +0.0348 | +0.0756 | +0.0000 | +0.54 / +0.40 | 92 mV |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.0825 V | 1.0864 V | -4.0 | -0.1104 | +0.0285 | +0.0819 | +0.0000 | +0.49 / +0.35 | 101 mV |

- PASS inversion V_cross sg13g2_slgcp_1 CLK->GCLK, calculator vs direct sweep, 8 entries: measured 0.0125331, limit 0.03 (V; worst V_cross rise slew 0.0966 ns load 0.0234 pF: calculator 1.1562 V, direct 1.1437 V; sensitivity -3.70 % per 100 mV, 14 mV per 0.5 % of the ratio)
- FAIL inversion locus V_inv(T) sg13g2_slgcp_1 CLK->GCLK, calculator vs direct sweep, 24 entries: measured inf, limit 0.03 (V; worst V_inv(0 C) rise slew 0.0966 ns load 0.001 pF: calculator none, direct 1.5391 V; sensitivity +0.12 % per 100 mV, 423 mV per 0.5 % of the ratio)
- direct sweep: 528 ngspice runs of the independent deck

![inversion_locus](inversion_locus.png)

## Readers, path and shipped corner

- Liberty entries against independent simulations: 145 of 145 pass
- PASS OpenSTA reads zavsat_sensor_0p90V_m40C.lib with no error or warning
- path rise: OpenSTA 0.4420 ns, ngspice 0.4625 ns, error +4.63 %
- path fall: OpenSTA 0.5078 ns, ngspice 0.5273 ns, error +3.86 %
- PASS OpenSTA reads back zavsat_sensor_0p90V_m40C.lib, zavsat_path.spef and zavsat_path.sdf with no error or warning
- PASS shipped-corner median |error| of sg13g2_dfrbp_1 CLK->Q (plain netlist): measured 0.0476486, limit 0.25
- PASS plain-netlist bound: max ours/shipped of sg13g2_dfrbp_1 CLK->Q: measured 0.992998, limit 1.02 (max at CLK->Q cell_rise, slew 0.0186 ns, load 0.0234 pF: ours 0.246883 ns, shipped 0.248624 ns)
- PASS shipped-corner median |error| of sg13g2_dlhq_1 D->Q and GATE->Q (plain netlist): measured 0.0566323, limit 0.25
- PASS plain-netlist bound: max ours/shipped of sg13g2_dlhq_1 D->Q and GATE->Q: measured 0.969286, limit 1.02 (max at GATE->Q cell_rise, slew 0.0186 ns, load 0.0234 pF: ours 0.210456 ns, shipped 0.217125 ns)
- PASS shipped-corner median |error| of sg13g2_dllrq_1 D->Q and GATE_N->Q (plain netlist): measured 0.0413699, limit 0.25
- PASS plain-netlist bound: max ours/shipped of sg13g2_dllrq_1 D->Q and GATE_N->Q: measured 0.972226, limit 1.02 (max at GATE_N->Q cell_fall, slew 0.0186 ns, load 0.0234 pF: ours 0.209211 ns, shipped 0.215188 ns)
- PASS shipped-corner median |error| of sg13g2_slgcp_1 CLK->GCLK (plain netlist): measured 0.0398068, limit 0.25
- PASS plain-netlist bound: max ours/shipped of sg13g2_slgcp_1 CLK->GCLK: measured 0.989009, limit 1.02 (max at CLK->GCLK cell_fall, slew 0.0186 ns, load 0.0234 pF: ours 0.116372 ns, shipped 0.117665 ns)

## Device plots

![devices_nmos_vs_t](devices_nmos_vs_t.png)
![devices_pmos_vs_t](devices_pmos_vs_t.png)
![devices_ieff_vs_vdd](devices_ieff_vs_vdd.png)
![devices_playback](devices_playback.png)
