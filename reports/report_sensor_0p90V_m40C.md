# Zavsat spine at sensor_0p90V_m40C (mos_tt, 0.9 V, -40.0 C)

Run: `zavsat --quiet run --out build/zavsat`, commit 9b530b9ae95c, 2026-12-17 10:09 UTC.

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

Anchors: 0.75 V/-40 C, 1.14 V/-40 C, 1.58 V/-40 C, 0.75 V/55 C, 1.14 V/55 C, 1.58 V/55 C, 0.75 V/150 C, 1.14 V/150 C, 1.58 V/150 C; worst anchor residual 1.6 %.

Held out: the spec's grid, 55 (VDD, T) points, every table entry run (all in the main job, heldout_sweep.ci_entries in CI) of every kind, against the independent deck (its own stimulus and measurement). Worst and RMS relative error per arc class and temperature (150 C: extrapolated):

| class | T (C) | points | worst | RMS | worst at |
|---|---|---|---|---|---|
| cell_rise | all | 220 | -2.13 % | 0.52 % | 0.7 V -40 C #2 |
| cell_rise | -40 | 36 | -2.13 % | 0.70 % | 0.7 V -40 C #2 |
| cell_rise | 0 | 40 | +1.76 % | 0.59 % | 0.9 V 0 C #2 |
| cell_rise | 25 | 36 | +1.75 % | 0.61 % | 0.8 V 25 C #2 |
| cell_rise | 85 | 36 | +1.25 % | 0.47 % | 0.8 V 85 C #2 |
| cell_rise | 125 | 36 | -0.75 % | 0.31 % | 1.2 V 125 C #2 |
| cell_rise | 150 (extrapolated) | 36 | +0.76 % | 0.33 % | 1.65 V 150 C #2 |
| cell_fall | all | 220 | -2.71 % | 0.56 % | 0.7 V -40 C #2 |
| cell_fall | -40 | 36 | -2.71 % | 0.85 % | 0.7 V -40 C #2 |
| cell_fall | 0 | 40 | +1.98 % | 0.65 % | 0.9 V 0 C #2 |
| cell_fall | 25 | 36 | +1.77 % | 0.60 % | 0.9 V 25 C #2 |
| cell_fall | 85 | 36 | +1.13 % | 0.41 % | 0.8 V 85 C #2 |
| cell_fall | 125 | 36 | -0.78 % | 0.30 % | 1.2 V 125 C #2 |
| cell_fall | 150 (extrapolated) | 36 | +0.74 % | 0.29 % | 1.65 V 150 C #2 |
| rise_transition | all | 220 | -2.19 % | 0.69 % | 0.7 V 0 C #2 |
| rise_transition | -40 | 36 | +2.10 % | 1.15 % | 0.9 V -40 C #2 |
| rise_transition | 0 | 40 | -2.19 % | 0.68 % | 0.7 V 0 C #2 |
| rise_transition | 25 | 36 | -1.87 % | 0.67 % | 0.7 V 25 C #2 |
| rise_transition | 85 | 36 | +1.33 % | 0.53 % | 1.65 V 85 C #0 |
| rise_transition | 125 | 36 | +0.75 % | 0.42 % | 1.08 V 125 C #1 |
| rise_transition | 150 (extrapolated) | 36 | +0.81 % | 0.43 % | 1 V 150 C #3 |
| fall_transition | all | 220 | -1.84 % | 0.76 % | 0.7 V 150 C #3 |
| fall_transition | -40 | 36 | -1.38 % | 0.53 % | 1.65 V -40 C #1 |
| fall_transition | 0 | 40 | -1.66 % | 0.63 % | 1.65 V 0 C #1 |
| fall_transition | 25 | 36 | -1.70 % | 0.71 % | 1.65 V 25 C #1 |
| fall_transition | 85 | 36 | -1.49 % | 0.81 % | 1.65 V 85 C #1 |
| fall_transition | 125 | 36 | +1.52 % | 0.88 % | 1.08 V 125 C #3 |
| fall_transition | 150 (extrapolated) | 36 | -1.84 % | 0.95 % | 0.7 V 150 C #3 |

![heldout_histograms](heldout_histograms.png)


## Gates

- PASS heldout CK->Q (calculator vs independent direct runs): measured 0.541403, limit 1 (error/allowance; worst relative error 0.0271, worst absolute 0.03254 ns; allowance max(0.05, 0.002 ns))
- PASS heldout sg13g2_dfrbp_1 CLK->Q cell_rise over 55 (VDD, T) points: measured 0.42639, limit 1 (error/allowance; worst relative error 0.0213, worst absolute 0.02596 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, -40 C, table point 2
- PASS heldout sg13g2_dfrbp_1 CLK->Q cell_fall over 55 (VDD, T) points: measured 0.541403, limit 1 (error/allowance; worst relative error 0.0271, worst absolute 0.03254 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, -40 C, table point 2
- PASS heldout sg13g2_dfrbp_1 CLK->Q rise_transition over 55 (VDD, T) points: measured 0.437195, limit 1 (error/allowance; worst relative error 0.0219, worst absolute 0.007605 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, 0 C, table point 2
- PASS heldout sg13g2_dfrbp_1 CLK->Q fall_transition over 55 (VDD, T) points: measured 0.367128, limit 1 (error/allowance; worst relative error 0.0184, worst absolute 0.005708 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, 150 C, table point 3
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
- PASS plain-netlist bound: max ours/shipped of sg13g2_dfrbp_1 CLK->Q: measured 0.992998, limit 1.02
- PASS shipped-corner median |error| of sg13g2_dlhq_1 D->Q and GATE->Q (plain netlist): measured 0.0566323, limit 0.25
- PASS plain-netlist bound: max ours/shipped of sg13g2_dlhq_1 D->Q and GATE->Q: measured 0.969286, limit 1.02
- PASS shipped-corner median |error| of sg13g2_dllrq_1 D->Q and GATE_N->Q (plain netlist): measured 0.0413699, limit 0.25
- PASS plain-netlist bound: max ours/shipped of sg13g2_dllrq_1 D->Q and GATE_N->Q: measured 0.972226, limit 1.02
- PASS Yosys maps the check design onto zavsat_sensor_0p90V_m40C.lib alone: a flop, a latch (dfflibmap): measured 1, limit 1 (cells {'sg13g2_inv_1': 3, 'sg13g2_nand2_1': 9, 'sg13g2_dfrbp_1': 3, 'sg13g2_dlhq_1': 1})
- PASS OpenSTA report_dcalc vs the calculator, 8 arcs on the path: measured 1.99397e-05, limit 0.01
- PASS OpenSTA report_dcalc vs the calculator on every arc of every cell, 26 arc edges: measured 4.00999e-06, limit 0.01
- PASS path ff1/CLK -> ff2/D: ngspice of write_path_spice vs OpenSTA: measured 0.0466442, limit 0.1

## Left out of the Liberty file

Each arc or cell below missed an accuracy gate of the specification: it is not in zavsat_sensor_0p90V_m40C.lib (a cell whose only delay arcs these are goes with them).

- sg13g2_dfrbp_2 CLK->Q_N: FAIL inversion locus V_inv(T) sg13g2_dfrbp_2 CLK->Q_N, calculator vs direct sweep, 24 entries: measured 0.0396701, limit 0.03 (V; worst V_inv(0 C) rise slew 0.0966 ns load 0.001 pF: calculator 1.2488 V, direct 1.2884 V)
- sg13g2_slgcp_1 CLK->GCLK: FAIL inversion V_cross sg13g2_slgcp_1 CLK->GCLK, calculator vs direct sweep, 8 entries: measured 0.0416406, limit 0.03 (V; worst V_cross fall slew 0.0966 ns load 0.001 pF: calculator 1.3545 V, direct 1.3961 V); FAIL inversion locus V_inv(T) sg13g2_slgcp_1 CLK->GCLK, calculator vs direct sweep, 24 entries: measured inf, limit 0.03 (V; worst V_inv(0 C) rise slew 0.0966 ns load 0.001 pF: calculator none, direct 1.5391 V)

## Every sequential arc

Each arc through the calculator: each flop's CLK->output through each data path that differs, each latch's enable->Q and D->Q, the clock gate's CLK->GCLK. Its calculator's worst anchor residual, and its held-out gate per class (worst error over the allowance; every arc on every table entry in the main job, the arcs of heldout_sweep.ci_arcs on heldout_sweep.ci_entries in CI).

| arc | anchor residual | entries run | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->Q | 1.6 % | 220 | PASS 0.426 | PASS 0.541 | PASS 0.437 | PASS 0.367 |
| sg13g2_dfrbp_1 CLK->Q_N | 1.3 % | 220 | PASS 0.666 | PASS 0.513 | PASS 0.290 | PASS 0.175 |
| sg13g2_dfrbp_2 CLK->Q | 1.3 % | 220 | PASS 0.368 | PASS 0.475 | PASS 0.479 | PASS 0.268 |
| sg13g2_dfrbp_2 CLK->Q_N | 1.3 % | 220 | PASS 0.618 | PASS 0.470 | PASS 0.198 | PASS 0.258 |
| sg13g2_sdfbbp_1 CLK->Q | 1.6 % | 220 | PASS 0.297 | PASS 0.354 | PASS 0.418 | PASS 0.356 |
| sg13g2_sdfbbp_1 CLK->Q_N | 1.1 % | 220 | PASS 0.400 | PASS 0.330 | PASS 0.307 | PASS 0.209 |
| sg13g2_dlhq_1 GATE->Q | 1.7 % | 220 | PASS 0.512 | PASS 0.569 | PASS 0.414 | PASS 0.378 |
| sg13g2_dlhq_1 D->Q | 1.7 % | 220 | PASS 0.509 | PASS 0.494 | PASS 0.415 | PASS 0.379 |
| sg13g2_dllrq_1 GATE_N->Q | 1.6 % | 220 | PASS 0.343 | PASS 0.393 | PASS 0.348 | PASS 0.376 |
| sg13g2_dllrq_1 D->Q | 1.7 % | 220 | PASS 0.512 | PASS 0.451 | PASS 0.350 | PASS 0.377 |
| sg13g2_slgcp_1 CLK->GCLK | 8.1 % | 220 | PASS 0.844 | PASS 0.744 | PASS 0.471 | PASS 0.783 |

Held-out worst and RMS relative error per arc and class, over every (VDD, T) of the grid and every entry run:

| arc | class | points | worst | RMS | worst at |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->Q | cell_rise | 220 | -2.13 % | 0.52 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_1 CLK->Q | cell_fall | 220 | -2.71 % | 0.56 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_1 CLK->Q | rise_transition | 220 | -2.19 % | 0.69 % | 0.7 V 0 C #2 |
| sg13g2_dfrbp_1 CLK->Q | fall_transition | 220 | -1.84 % | 0.76 % | 0.7 V 150 C #3 |
| sg13g2_dfrbp_1 CLK->Q_N | cell_rise | 220 | -3.33 % | 0.68 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_1 CLK->Q_N | cell_fall | 220 | -2.57 % | 0.59 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_1 CLK->Q_N | rise_transition | 220 | -1.45 % | 0.44 % | 0.7 V 25 C #3 |
| sg13g2_dfrbp_1 CLK->Q_N | fall_transition | 220 | -0.88 % | 0.41 % | 1.65 V 150 C #2 |
| sg13g2_dfrbp_2 CLK->Q | cell_rise | 220 | -1.84 % | 0.56 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_2 CLK->Q | cell_fall | 220 | -2.38 % | 0.53 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_2 CLK->Q | rise_transition | 220 | -2.40 % | 0.62 % | 0.7 V -40 C #0 |
| sg13g2_dfrbp_2 CLK->Q | fall_transition | 220 | -1.34 % | 0.64 % | 0.7 V 150 C #3 |
| sg13g2_dfrbp_2 CLK->Q_N | cell_rise | 220 | -3.09 % | 0.68 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_2 CLK->Q_N | cell_fall | 220 | -2.35 % | 0.63 % | 0.7 V -40 C #2 |
| sg13g2_dfrbp_2 CLK->Q_N | rise_transition | 220 | -1.28 % | 0.47 % | 1.65 V 150 C #0 |
| sg13g2_dfrbp_2 CLK->Q_N | fall_transition | 220 | -1.29 % | 0.48 % | 1.65 V 150 C #2 |
| sg13g2_sdfbbp_1 CLK->Q | cell_rise | 220 | -1.48 % | 0.37 % | 0.7 V -40 C #2 |
| sg13g2_sdfbbp_1 CLK->Q | cell_fall | 220 | -1.77 % | 0.39 % | 0.7 V -40 C #2 |
| sg13g2_sdfbbp_1 CLK->Q | rise_transition | 220 | -2.09 % | 0.68 % | 0.7 V -40 C #2 |
| sg13g2_sdfbbp_1 CLK->Q | fall_transition | 220 | -1.78 % | 0.73 % | 0.7 V 150 C #3 |
| sg13g2_sdfbbp_1 CLK->Q_N | cell_rise | 220 | -2.00 % | 0.42 % | 0.7 V -40 C #2 |
| sg13g2_sdfbbp_1 CLK->Q_N | cell_fall | 220 | -1.65 % | 0.40 % | 0.7 V -40 C #2 |
| sg13g2_sdfbbp_1 CLK->Q_N | rise_transition | 220 | -1.53 % | 0.47 % | 0.7 V 25 C #3 |
| sg13g2_sdfbbp_1 CLK->Q_N | fall_transition | 220 | -1.56 % | 0.54 % | 1.65 V 150 C #2 |
| sg13g2_dlhq_1 GATE->Q | cell_rise | 220 | -2.56 % | 0.59 % | 0.7 V -40 C #2 |
| sg13g2_dlhq_1 GATE->Q | cell_fall | 220 | -2.85 % | 0.64 % | 0.7 V -40 C #2 |
| sg13g2_dlhq_1 GATE->Q | rise_transition | 220 | -2.07 % | 0.68 % | 0.7 V 25 C #2 |
| sg13g2_dlhq_1 GATE->Q | fall_transition | 220 | -1.89 % | 0.76 % | 0.7 V 150 C #3 |
| sg13g2_dlhq_1 D->Q | cell_rise | 220 | -2.54 % | 0.63 % | 0.7 V -40 C #2 |
| sg13g2_dlhq_1 D->Q | cell_fall | 220 | -2.47 % | 0.55 % | 0.7 V -40 C #2 |
| sg13g2_dlhq_1 D->Q | rise_transition | 220 | -2.07 % | 0.68 % | 0.7 V 0 C #0 |
| sg13g2_dlhq_1 D->Q | fall_transition | 220 | -1.89 % | 0.78 % | 0.7 V 150 C #3 |
| sg13g2_dllrq_1 GATE_N->Q | cell_rise | 220 | -1.72 % | 0.37 % | 0.7 V -40 C #2 |
| sg13g2_dllrq_1 GATE_N->Q | cell_fall | 220 | -1.97 % | 0.40 % | 0.7 V -40 C #2 |
| sg13g2_dllrq_1 GATE_N->Q | rise_transition | 220 | -1.74 % | 0.52 % | 0.7 V 25 C #1 |
| sg13g2_dllrq_1 GATE_N->Q | fall_transition | 220 | -1.88 % | 0.73 % | 0.7 V 150 C #3 |
| sg13g2_dllrq_1 D->Q | cell_rise | 220 | -2.56 % | 0.61 % | 0.7 V -40 C #2 |
| sg13g2_dllrq_1 D->Q | cell_fall | 220 | -2.25 % | 0.51 % | 0.7 V -40 C #2 |
| sg13g2_dllrq_1 D->Q | rise_transition | 220 | -1.75 % | 0.53 % | 0.7 V 25 C #1 |
| sg13g2_dllrq_1 D->Q | fall_transition | 220 | -1.88 % | 0.74 % | 0.7 V 150 C #3 |
| sg13g2_slgcp_1 CLK->GCLK | cell_rise | 220 | -4.22 % | 0.91 % | 0.7 V -40 C #2 |
| sg13g2_slgcp_1 CLK->GCLK | cell_fall | 220 | -3.72 % | 0.88 % | 0.7 V -40 C #2 |
| sg13g2_slgcp_1 CLK->GCLK | rise_transition | 220 | -5.64 % | 1.57 % | 1.65 V -40 C #2 |
| sg13g2_slgcp_1 CLK->GCLK | fall_transition | 220 | -8.45 % | 2.50 % | 1.65 V -40 C #2 |

## Temperature inversion

Every arc: V_cross on every entry run (every entry in the main job, inversion_sweep.ci_entries in CI), and the locus V_inv(T) (every arc at every inversion.local_c in the main job; the arcs of inversion_sweep.ci_locus_arcs at its ci_local_c in CI).

Temperature inversion of sg13g2_dfrbp_1 CLK->Q (rising_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.2005 V | 1.2029 V | -2.3 | -0.1743 | +0.1579 | +0.0165 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1724 V | 1.1856 V | -13.2 | -0.1856 | +0.1786 | +0.0070 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1996 V | 1.1942 V | +5.5 | -0.1767 | +0.1634 | +0.0133 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.2182 V | 1.2182 V | +0.0 | -0.1658 | +0.1358 | +0.0300 | -0.0000 |
| fall | 0.0186 | 0.001 | V_cross | 1.1340 V | 1.1348 V | -0.8 | -0.1590 | +0.0881 | +0.0709 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1367 V | 1.1566 V | -19.9 | -0.1631 | +0.1000 | +0.0631 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.1333 V | 1.1294 V | +3.9 | -0.1613 | +0.0914 | +0.0699 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.1079 V | 1.1035 V | +4.4 | -0.1598 | +0.0756 | +0.0842 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_cross | 1.1374 V | 1.1387 V | -1.3 | -0.1706 | +0.1494 | +0.0211 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.1013 V | 1.1084 V | -7.1 | -0.1843 | +0.1693 | +0.0150 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.1287 V | 1.1262 V | +2.5 | -0.1748 | +0.1548 | +0.0201 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.1677 V | 1.1704 V | -2.8 | -0.1591 | +0.1283 | +0.0307 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_cross | 1.0864 V | 1.0897 V | -3.3 | -0.1427 | +0.0540 | +0.0887 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.1016 V | 1.1214 V | -19.8 | -0.1440 | +0.0615 | +0.0826 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0851 V | 1.0882 V | -3.1 | -0.1450 | +0.0561 | +0.0888 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0455 V | 1.0472 V | -1.7 | -0.1468 | +0.0462 | +0.1005 | +0.0000 |
| rise | 0.0966 | 0.001 | V_cross | 1.2882 V | 1.2952 V | -7.1 | -0.1615 | +0.1719 | -0.0104 | -0.0000 |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.2879 V | 1.2938 V | -5.9 | -0.1658 | +0.1939 | -0.0281 | -0.0000 |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.3066 V | 1.2911 V | +15.5 | -0.1599 | +0.1777 | -0.0178 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.2888 V | 1.2942 V | -5.4 | -0.1571 | +0.1482 | +0.0089 | -0.0000 |
| fall | 0.0966 | 0.001 | V_cross | 1.2121 V | 1.2100 V | +2.2 | -0.1532 | +0.1124 | +0.0408 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.2234 V | 1.2452 V | -21.8 | -0.1554 | +0.1270 | +0.0284 | -0.0000 |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.2244 V | 1.2063 V | +18.1 | -0.1528 | +0.1163 | +0.0366 | -0.0000 |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.1806 V | 1.1694 V | +11.2 | -0.1547 | +0.0968 | +0.0579 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_cross | 1.1945 V | 1.1938 V | +0.7 | -0.1640 | +0.1633 | +0.0007 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1602 V | 1.1607 V | -0.5 | -0.1762 | +0.1847 | -0.0085 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1940 V | 1.1807 V | +13.3 | -0.1662 | +0.1690 | -0.0028 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.2223 V | 1.2232 V | -0.9 | -0.1539 | +0.1405 | +0.0133 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_cross | 1.1363 V | 1.1310 V | +5.3 | -0.1433 | +0.0770 | +0.0663 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1518 V | 1.1696 V | -17.8 | -0.1447 | +0.0873 | +0.0574 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1411 V | 1.1301 V | +11.1 | -0.1443 | +0.0798 | +0.0645 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.0958 V | 1.0838 V | +12.0 | -0.1467 | +0.0662 | +0.0805 | +0.0000 |

- PASS inversion V_cross sg13g2_dfrbp_1 CLK->Q, calculator vs direct sweep, 8 entries: measured 0.00705072, limit 0.03 (V; worst V_cross rise slew 0.0966 ns load 0.001 pF: calculator 1.2882 V, direct 1.2952 V)
- PASS inversion locus V_inv(T) sg13g2_dfrbp_1 CLK->Q, calculator vs direct sweep, 24 entries: measured 0.0217686, limit 0.03 (V; worst V_inv(0 C) fall slew 0.0966 ns load 0.001 pF: calculator 1.2234 V, direct 1.2452 V)
- direct sweep: 524 ngspice runs of the independent deck

Temperature inversion of sg13g2_dfrbp_1 CLK->Q_N (rising_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1363 V | 1.1375 V | -1.3 | -0.1570 | +0.0748 | +0.0823 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1349 V | 1.1541 V | -19.2 | -0.1617 | +0.0850 | +0.0767 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1322 V | 1.1309 V | +1.3 | -0.1598 | +0.0776 | +0.0822 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1118 V | 1.1119 V | -0.1 | -0.1575 | +0.0640 | +0.0935 | +0.0000 |
| fall | 0.0186 | 0.001 | V_cross | 1.2025 V | 1.2049 V | -2.3 | -0.1708 | +0.1470 | +0.0238 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1862 V | 1.2045 V | -18.4 | -0.1792 | +0.1663 | +0.0129 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.2055 V | 1.2031 V | +2.4 | -0.1723 | +0.1522 | +0.0202 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.2055 V | 1.2036 V | +1.9 | -0.1654 | +0.1265 | +0.0389 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_cross | 1.0741 V | 1.0705 V | +3.6 | -0.1484 | +0.0846 | +0.0638 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0699 V | 1.0743 V | -4.4 | -0.1540 | +0.0961 | +0.0579 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0674 V | 1.0622 V | +5.1 | -0.1520 | +0.0878 | +0.0642 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.0623 V | 1.0602 V | +2.1 | -0.1462 | +0.0724 | +0.0738 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_cross | 1.1197 V | 1.1209 V | -1.2 | -0.1578 | +0.1170 | +0.0409 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.1108 V | 1.1255 V | -14.7 | -0.1646 | +0.1325 | +0.0321 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.1177 V | 1.1167 V | +1.1 | -0.1604 | +0.1212 | +0.0393 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.1143 V | 1.1122 V | +2.0 | -0.1541 | +0.1005 | +0.0536 | -0.0000 |
| rise | 0.0966 | 0.001 | V_cross | 1.2382 V | 1.2415 V | -3.2 | -0.1514 | +0.1126 | +0.0388 | -0.0000 |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.2474 V | 1.2771 V | -29.7 | -0.1538 | +0.1273 | +0.0266 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.2514 V | 1.2381 V | +13.3 | -0.1509 | +0.1165 | +0.0344 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.2077 V | 1.2027 V | +5.0 | -0.1527 | +0.0970 | +0.0556 | -0.0000 |
| fall | 0.0966 | 0.001 | V_cross | 1.3195 V | 1.3284 V | -8.9 | -0.1551 | +0.1679 | -0.0127 | -0.0000 |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.3580 V | 1.3601 V | -2.1 | -0.1526 | +0.1891 | -0.0365 | -0.0000 |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.3531 V | 1.3344 V | +18.7 | -0.1512 | +0.1735 | -0.0222 | -0.0000 |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.2968 V | 1.3018 V | -4.9 | -0.1549 | +0.1449 | +0.0100 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_cross | 1.1283 V | 1.1143 V | +14.1 | -0.1488 | +0.1098 | +0.0390 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1209 V | 1.1175 V | +3.5 | -0.1548 | +0.1243 | +0.0305 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1275 V | 1.1044 V | +23.1 | -0.1510 | +0.1137 | +0.0373 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1208 V | 1.1045 V | +16.2 | -0.1457 | +0.0944 | +0.0514 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_cross | 1.1789 V | 1.1758 V | +3.1 | -0.1532 | +0.1341 | +0.0192 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1745 V | 1.1851 V | -10.6 | -0.1587 | +0.1515 | +0.0071 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1863 V | 1.1723 V | +14.0 | -0.1538 | +0.1387 | +0.0151 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.1713 V | 1.1631 V | +8.1 | -0.1501 | +0.1154 | +0.0346 | +0.0000 |

- PASS inversion V_cross sg13g2_dfrbp_1 CLK->Q_N, calculator vs direct sweep, 8 entries: measured 0.0140654, limit 0.03 (V; worst V_cross rise slew 0.0966 ns load 0.0234 pF: calculator 1.1283 V, direct 1.1143 V)
- PASS inversion locus V_inv(T) sg13g2_dfrbp_1 CLK->Q_N, calculator vs direct sweep, 24 entries: measured 0.0297379, limit 0.03 (V; worst V_inv(0 C) rise slew 0.0966 ns load 0.001 pF: calculator 1.2474 V, direct 1.2771 V)
- direct sweep: 516 ngspice runs of the independent deck

Temperature inversion of sg13g2_dfrbp_2 CLK->Q (rising_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.2093 V | 1.2121 V | -2.8 | -0.1779 | +0.1676 | +0.0104 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1806 V | 1.1925 V | -11.9 | -0.1895 | +0.1895 | -0.0000 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.2098 V | 1.2035 V | +6.3 | -0.1800 | +0.1734 | +0.0066 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.2287 V | 1.2300 V | -1.3 | -0.1689 | +0.1442 | +0.0247 | -0.0000 |
| fall | 0.0186 | 0.001 | V_cross | 1.1340 V | 1.1363 V | -2.3 | -0.1613 | +0.0938 | +0.0675 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1369 V | 1.1593 V | -22.4 | -0.1654 | +0.1064 | +0.0590 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.1340 V | 1.1311 V | +2.9 | -0.1634 | +0.0972 | +0.0661 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.1088 V | 1.1038 V | +5.0 | -0.1618 | +0.0806 | +0.0813 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_cross | 1.1679 V | 1.1659 V | +2.0 | -0.1735 | +0.1601 | +0.0133 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.1353 V | 1.1417 V | -6.4 | -0.1862 | +0.1812 | +0.0050 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.1642 V | 1.1544 V | +9.8 | -0.1766 | +0.1658 | +0.0108 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.1928 V | 1.1899 V | +3.0 | -0.1632 | +0.1377 | +0.0255 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_cross | 1.1063 V | 1.1071 V | -0.8 | -0.1523 | +0.0786 | +0.0737 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.1139 V | 1.1331 V | -19.2 | -0.1553 | +0.0893 | +0.0661 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.1054 V | 1.1031 V | +2.2 | -0.1546 | +0.0816 | +0.0730 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0761 V | 1.0707 V | +5.4 | -0.1540 | +0.0675 | +0.0865 | +0.0000 |
| rise | 0.0966 | 0.001 | V_cross | 1.2820 V | 1.2878 V | -5.8 | -0.1666 | +0.1787 | -0.0121 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.2769 V | 1.2798 V | -2.9 | -0.1721 | +0.2016 | -0.0295 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.2987 V | 1.2831 V | +15.6 | -0.1653 | +0.1847 | -0.0194 | -0.0000 |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.2870 V | 1.2927 V | -5.7 | -0.1612 | +0.1540 | +0.0072 | +0.0000 |
| fall | 0.0966 | 0.001 | V_cross | 1.2006 V | 1.1983 V | +2.3 | -0.1555 | +0.1127 | +0.0428 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.2103 V | 1.2323 V | -22.0 | -0.1581 | +0.1274 | +0.0307 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.2112 V | 1.1946 V | +16.6 | -0.1555 | +0.1166 | +0.0389 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.1704 V | 1.1583 V | +12.2 | -0.1568 | +0.0970 | +0.0597 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_cross | 1.2265 V | 1.2240 V | +2.5 | -0.1655 | +0.1715 | -0.0060 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.2030 V | 1.2005 V | +2.5 | -0.1751 | +0.1938 | -0.0186 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.2333 V | 1.2127 V | +20.5 | -0.1662 | +0.1774 | -0.0113 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.2444 V | 1.2433 V | +1.1 | -0.1574 | +0.1478 | +0.0096 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_cross | 1.1588 V | 1.1520 V | +6.8 | -0.1500 | +0.0974 | +0.0526 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1685 V | 1.1846 V | -16.1 | -0.1526 | +0.1103 | +0.0423 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1650 V | 1.1482 V | +16.7 | -0.1508 | +0.1009 | +0.0499 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.1274 V | 1.1109 V | +16.4 | -0.1516 | +0.0838 | +0.0678 | +0.0000 |

- PASS inversion V_cross sg13g2_dfrbp_2 CLK->Q, calculator vs direct sweep, 8 entries: measured 0.00681711, limit 0.03 (V; worst V_cross fall slew 0.0966 ns load 0.0234 pF: calculator 1.1588 V, direct 1.1520 V)
- PASS inversion locus V_inv(T) sg13g2_dfrbp_2 CLK->Q, calculator vs direct sweep, 24 entries: measured 0.0223815, limit 0.03 (V; worst V_inv(0 C) fall slew 0.0186 ns load 0.001 pF: calculator 1.1369 V, direct 1.1593 V)
- direct sweep: 528 ngspice runs of the independent deck

Temperature inversion of sg13g2_dfrbp_2 CLK->Q_N (rising_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1422 V | 1.1484 V | -6.2 | -0.1615 | +0.0707 | +0.0908 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1422 V | 1.1705 V | -28.3 | -0.1659 | +0.0805 | +0.0855 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1384 V | 1.1449 V | -6.5 | -0.1643 | +0.0734 | +0.0909 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1141 V | 1.1179 V | -3.8 | -0.1628 | +0.0605 | +0.1023 | -0.0000 |
| fall | 0.0186 | 0.001 | V_cross | 1.2199 V | 1.2197 V | +0.2 | -0.1751 | +0.1528 | +0.0223 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.2036 V | 1.2202 V | -16.6 | -0.1835 | +0.1728 | +0.0107 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.2241 V | 1.2190 V | +5.2 | -0.1763 | +0.1581 | +0.0182 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.2227 V | 1.2181 V | +4.6 | -0.1697 | +0.1315 | +0.0381 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_cross | 1.1005 V | 1.0978 V | +2.7 | -0.1523 | +0.0800 | +0.0722 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0999 V | 1.1111 V | -11.2 | -0.1569 | +0.0909 | +0.0660 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0957 V | 1.0903 V | +5.5 | -0.1553 | +0.0831 | +0.0723 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.0806 V | 1.0753 V | +5.3 | -0.1518 | +0.0686 | +0.0833 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_cross | 1.1726 V | 1.1723 V | +0.4 | -0.1692 | +0.1488 | +0.0205 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.1536 V | 1.1658 V | -12.2 | -0.1785 | +0.1683 | +0.0102 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.1735 V | 1.1658 V | +7.7 | -0.1713 | +0.1540 | +0.0173 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.1806 V | 1.1763 V | +4.3 | -0.1626 | +0.1280 | +0.0346 | +0.0000 |
| rise | 0.0966 | 0.001 | V_cross | 1.2400 V | 1.2463 V | -6.4 | -0.1555 | +0.1074 | +0.0480 | -0.0000 |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.2488 V | 1.2884 V | -39.7 | -0.1580 | +0.1215 | +0.0365 | -0.0000 |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.2520 V | 1.2468 V | +5.3 | -0.1551 | +0.1112 | +0.0439 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.2061 V | 1.2017 V | +4.3 | -0.1574 | +0.0925 | +0.0648 | +0.0000 |
| fall | 0.0966 | 0.001 | V_cross | 1.3324 V | 1.3377 V | -5.4 | -0.1593 | +0.1729 | -0.0137 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.3737 V | 1.3683 V | +5.4 | -0.1562 | +0.1948 | -0.0386 | -0.0000 |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.3672 V | 1.3449 V | +22.3 | -0.1551 | +0.1787 | -0.0236 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.3087 V | 1.3125 V | -3.8 | -0.1592 | +0.1493 | +0.0099 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_cross | 1.1671 V | 1.1557 V | +11.4 | -0.1501 | +0.1061 | +0.0440 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1670 V | 1.1733 V | -6.2 | -0.1545 | +0.1201 | +0.0344 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1709 V | 1.1472 V | +23.8 | -0.1514 | +0.1099 | +0.0414 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1477 V | 1.1299 V | +17.7 | -0.1494 | +0.0913 | +0.0581 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_cross | 1.2487 V | 1.2494 V | -0.7 | -0.1596 | +0.1641 | -0.0045 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.2494 V | 1.2532 V | -3.8 | -0.1639 | +0.1851 | -0.0212 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.2657 V | 1.2455 V | +20.2 | -0.1583 | +0.1696 | -0.0113 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.2453 V | 1.2434 V | +1.9 | -0.1557 | +0.1414 | +0.0143 | +0.0000 |

- PASS inversion V_cross sg13g2_dfrbp_2 CLK->Q_N, calculator vs direct sweep, 8 entries: measured 0.0113793, limit 0.03 (V; worst V_cross rise slew 0.0966 ns load 0.0234 pF: calculator 1.1671 V, direct 1.1557 V)
- FAIL inversion locus V_inv(T) sg13g2_dfrbp_2 CLK->Q_N, calculator vs direct sweep, 24 entries: measured 0.0396701, limit 0.03 (V; worst V_inv(0 C) rise slew 0.0966 ns load 0.001 pF: calculator 1.2488 V, direct 1.2884 V)
- direct sweep: 532 ngspice runs of the independent deck

Temperature inversion of sg13g2_sdfbbp_1 CLK->Q (rising_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1310 V | 1.1379 V | -6.9 | -0.1710 | +0.1302 | +0.0408 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1169 V | 1.1374 V | -20.4 | -0.1794 | +0.1474 | +0.0320 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1280 V | 1.1319 V | -3.9 | -0.1740 | +0.1348 | +0.0392 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1316 V | 1.1351 V | -3.5 | -0.1657 | +0.1118 | +0.0539 | +0.0000 |
| fall | 0.0186 | 0.001 | V_cross | 1.1207 V | 1.1242 V | -3.5 | -0.1652 | +0.1150 | +0.0502 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1192 V | 1.1388 V | -19.6 | -0.1706 | +0.1302 | +0.0404 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.1209 V | 1.1199 V | +1.0 | -0.1675 | +0.1191 | +0.0483 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.1056 V | 1.1032 V | +2.4 | -0.1635 | +0.0988 | +0.0646 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_cross | 1.1047 V | 1.1092 V | -4.5 | -0.1671 | +0.1279 | +0.0392 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0850 V | 1.0981 V | -13.1 | -0.1770 | +0.1450 | +0.0320 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0979 V | 1.1007 V | -2.8 | -0.1711 | +0.1325 | +0.0385 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.1142 V | 1.1189 V | -4.7 | -0.1599 | +0.1098 | +0.0501 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_cross | 1.0873 V | 1.0921 V | -4.8 | -0.1522 | +0.0846 | +0.0677 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.0957 V | 1.1156 V | -19.9 | -0.1552 | +0.0959 | +0.0593 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0865 V | 1.0904 V | -4.0 | -0.1546 | +0.0877 | +0.0669 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0593 V | 1.0608 V | -1.5 | -0.1535 | +0.0726 | +0.0809 | -0.0000 |
| rise | 0.0966 | 0.001 | V_cross | 1.1763 V | 1.1791 V | -2.9 | -0.1673 | +0.1457 | +0.0216 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.1654 V | 1.1816 V | -16.2 | -0.1746 | +0.1647 | +0.0099 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.1807 V | 1.1739 V | +6.8 | -0.1685 | +0.1508 | +0.0178 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.1751 V | 1.1734 V | +1.7 | -0.1626 | +0.1254 | +0.0372 | +0.0000 |
| fall | 0.0966 | 0.001 | V_cross | 1.1733 V | 1.1725 V | +0.8 | -0.1597 | +0.1273 | +0.0324 | -0.0000 |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.1771 V | 1.1941 V | -17.0 | -0.1637 | +0.1439 | +0.0198 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.1816 V | 1.1694 V | +12.3 | -0.1602 | +0.1317 | +0.0284 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.1543 V | 1.1463 V | +8.0 | -0.1588 | +0.1096 | +0.0492 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_cross | 1.1396 V | 1.1390 V | +0.6 | -0.1656 | +0.1426 | +0.0230 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1187 V | 1.1269 V | -8.2 | -0.1754 | +0.1614 | +0.0140 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1374 V | 1.1301 V | +7.2 | -0.1684 | +0.1476 | +0.0207 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1505 V | 1.1488 V | +1.7 | -0.1583 | +0.1226 | +0.0357 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_cross | 1.1252 V | 1.1243 V | +0.9 | -0.1507 | +0.0975 | +0.0532 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1345 V | 1.1524 V | -17.9 | -0.1534 | +0.1104 | +0.0430 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1291 V | 1.1232 V | +5.9 | -0.1520 | +0.1010 | +0.0510 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.0965 V | 1.0898 V | +6.7 | -0.1518 | +0.0839 | +0.0680 | +0.0000 |

- PASS inversion V_cross sg13g2_sdfbbp_1 CLK->Q, calculator vs direct sweep, 8 entries: measured 0.00691292, limit 0.03 (V; worst V_cross rise slew 0.0186 ns load 0.001 pF: calculator 1.1310 V, direct 1.1379 V)
- PASS inversion locus V_inv(T) sg13g2_sdfbbp_1 CLK->Q, calculator vs direct sweep, 24 entries: measured 0.0204427, limit 0.03 (V; worst V_inv(0 C) rise slew 0.0186 ns load 0.001 pF: calculator 1.1169 V, direct 1.1374 V)
- direct sweep: 540 ngspice runs of the independent deck

Temperature inversion of sg13g2_sdfbbp_1 CLK->Q_N (rising_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1213 V | 1.1274 V | -6.1 | -0.1658 | +0.1093 | +0.0565 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1174 V | 1.1386 V | -21.1 | -0.1716 | +0.1239 | +0.0478 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1195 V | 1.1230 V | -3.5 | -0.1685 | +0.1133 | +0.0552 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1075 V | 1.1108 V | -3.3 | -0.1638 | +0.0939 | +0.0700 | +0.0000 |
| fall | 0.0186 | 0.001 | V_cross | 1.1261 V | 1.1347 V | -8.6 | -0.1680 | +0.1171 | +0.0509 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1196 V | 1.1447 V | -25.1 | -0.1746 | +0.1326 | +0.0419 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.1243 V | 1.1327 V | -8.4 | -0.1707 | +0.1213 | +0.0494 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.1162 V | 1.1208 V | -4.6 | -0.1651 | +0.1006 | +0.0646 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_cross | 1.0789 V | 1.0793 V | -0.4 | -0.1571 | +0.1082 | +0.0489 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0708 V | 1.0802 V | -9.4 | -0.1640 | +0.1227 | +0.0414 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0736 V | 1.0723 V | +1.3 | -0.1606 | +0.1121 | +0.0485 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.0742 V | 1.0739 V | +0.3 | -0.1531 | +0.0928 | +0.0603 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_cross | 1.0942 V | 1.0984 V | -4.2 | -0.1576 | +0.1040 | +0.0536 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.0922 V | 1.1098 V | -17.6 | -0.1630 | +0.1179 | +0.0451 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0917 V | 1.0953 V | -3.6 | -0.1604 | +0.1078 | +0.0526 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0804 V | 1.0818 V | -1.4 | -0.1557 | +0.0893 | +0.0664 | +0.0000 |
| rise | 0.0966 | 0.001 | V_cross | 1.1850 V | 1.1877 V | -2.7 | -0.1599 | +0.1269 | +0.0331 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.1867 V | 1.2079 V | -21.2 | -0.1642 | +0.1434 | +0.0208 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.1930 V | 1.1853 V | +7.7 | -0.1604 | +0.1313 | +0.0291 | -0.0000 |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.1672 V | 1.1642 V | +3.0 | -0.1587 | +0.1092 | +0.0495 | +0.0000 |
| fall | 0.0966 | 0.001 | V_cross | 1.1800 V | 1.1834 V | -3.5 | -0.1645 | +0.1374 | +0.0271 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.1782 V | 1.2002 V | -22.0 | -0.1697 | +0.1553 | +0.0144 | -0.0000 |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.1873 V | 1.1831 V | +4.2 | -0.1651 | +0.1422 | +0.0229 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.1679 V | 1.1645 V | +3.5 | -0.1621 | +0.1183 | +0.0437 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_cross | 1.1207 V | 1.1145 V | +6.2 | -0.1552 | +0.1227 | +0.0325 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1113 V | 1.1158 V | -4.5 | -0.1620 | +0.1389 | +0.0232 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1202 V | 1.1069 V | +13.2 | -0.1575 | +0.1271 | +0.0304 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1174 V | 1.1086 V | +8.8 | -0.1511 | +0.1055 | +0.0456 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_cross | 1.1312 V | 1.1292 V | +2.0 | -0.1571 | +0.1210 | +0.0361 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1295 V | 1.1430 V | -13.5 | -0.1624 | +0.1369 | +0.0254 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1339 V | 1.1263 V | +7.6 | -0.1588 | +0.1253 | +0.0334 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.1185 V | 1.1109 V | +7.6 | -0.1549 | +0.1041 | +0.0508 | -0.0000 |

- PASS inversion V_cross sg13g2_sdfbbp_1 CLK->Q_N, calculator vs direct sweep, 8 entries: measured 0.00859007, limit 0.03 (V; worst V_cross fall slew 0.0186 ns load 0.001 pF: calculator 1.1261 V, direct 1.1347 V)
- PASS inversion locus V_inv(T) sg13g2_sdfbbp_1 CLK->Q_N, calculator vs direct sweep, 24 entries: measured 0.0251096, limit 0.03 (V; worst V_inv(0 C) fall slew 0.0186 ns load 0.001 pF: calculator 1.1196 V, direct 1.1447 V)
- direct sweep: 516 ngspice runs of the independent deck

Temperature inversion of sg13g2_dlhq_1 GATE->Q (rising_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1367 V | 1.1396 V | -3.0 | -0.1625 | +0.1233 | +0.0392 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1147 V | 1.1264 V | -11.8 | -0.1722 | +0.1397 | +0.0325 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1303 V | 1.1284 V | +1.9 | -0.1661 | +0.1277 | +0.0383 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1465 V | 1.1504 V | -3.9 | -0.1557 | +0.1058 | +0.0499 | +0.0000 |
| fall | 0.0186 | 0.001 | V_cross | 1.1052 V | 1.1058 V | -0.6 | -0.1496 | +0.0847 | +0.0650 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1119 V | 1.1295 V | -17.6 | -0.1528 | +0.0960 | +0.0568 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.1049 V | 1.1034 V | +1.5 | -0.1518 | +0.0878 | +0.0640 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.0778 V | 1.0743 V | +3.5 | -0.1507 | +0.0727 | +0.0780 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_cross | 1.0892 V | 1.0897 V | -0.5 | -0.1591 | +0.1240 | +0.0351 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0609 V | 1.0631 V | -2.2 | -0.1708 | +0.1406 | +0.0302 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0782 V | 1.0764 V | +1.8 | -0.1639 | +0.1285 | +0.0354 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.1116 V | 1.1181 V | -6.6 | -0.1495 | +0.1063 | +0.0432 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_cross | 1.0638 V | 1.0663 V | -2.5 | -0.1335 | +0.0494 | +0.0841 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.0825 V | 1.0988 V | -16.4 | -0.1341 | +0.0562 | +0.0779 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0628 V | 1.0668 V | -4.1 | -0.1356 | +0.0514 | +0.0842 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0216 V | 1.0245 V | -2.9 | -0.1378 | +0.0423 | +0.0955 | +0.0000 |
| rise | 0.0966 | 0.001 | V_cross | 1.2464 V | 1.2488 V | -2.5 | -0.1601 | +0.1761 | -0.0160 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.2475 V | 1.2476 V | -0.1 | -0.1645 | +0.1987 | -0.0341 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.2656 V | 1.2397 V | +25.9 | -0.1585 | +0.1821 | -0.0236 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.2480 V | 1.2457 V | +2.3 | -0.1553 | +0.1519 | +0.0034 | -0.0000 |
| fall | 0.0966 | 0.001 | V_cross | 1.1961 V | 1.1910 V | +5.1 | -0.1571 | +0.1502 | +0.0069 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.2206 V | 1.2331 V | -12.5 | -0.1571 | +0.1693 | -0.0122 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.2185 V | 1.1914 V | +27.1 | -0.1549 | +0.1552 | -0.0004 | -0.0000 |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.1696 V | 1.1468 V | +22.7 | -0.1574 | +0.1295 | +0.0279 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_cross | 1.1544 V | 1.1500 V | +4.4 | -0.1626 | +0.1655 | -0.0029 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1193 V | 1.1183 V | +1.0 | -0.1755 | +0.1872 | -0.0117 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1531 V | 1.1344 V | +18.7 | -0.1651 | +0.1713 | -0.0062 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1843 V | 1.1786 V | +5.7 | -0.1516 | +0.1425 | +0.0092 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_cross | 1.1178 V | 1.1117 V | +6.1 | -0.1461 | +0.1031 | +0.0430 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1359 V | 1.1531 V | -17.2 | -0.1473 | +0.1166 | +0.0307 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1265 V | 1.1133 V | +13.2 | -0.1465 | +0.1068 | +0.0398 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.0837 V | 1.0639 V | +19.9 | -0.1483 | +0.0888 | +0.0595 | -0.0000 |

- PASS inversion V_cross sg13g2_dlhq_1 GATE->Q, calculator vs direct sweep, 8 entries: measured 0.0061151, limit 0.03 (V; worst V_cross fall slew 0.0966 ns load 0.0234 pF: calculator 1.1178 V, direct 1.1117 V)
- PASS inversion locus V_inv(T) sg13g2_dlhq_1 GATE->Q, calculator vs direct sweep, 24 entries: measured 0.027127, limit 0.03 (V; worst V_inv(25 C) fall slew 0.0966 ns load 0.001 pF: calculator 1.2185 V, direct 1.1914 V)
- direct sweep: 536 ngspice runs of the independent deck

Temperature inversion of sg13g2_dlhq_1 D->Q (combinational): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1179 V | 1.1153 V | +2.5 | -0.1610 | +0.1233 | +0.0376 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.0933 V | 1.0986 V | -5.3 | -0.1714 | +0.1398 | +0.0315 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1096 V | 1.1051 V | +4.5 | -0.1650 | +0.1278 | +0.0372 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1327 V | 1.1318 V | +0.9 | -0.1531 | +0.1058 | +0.0472 | -0.0000 |
| fall | 0.0186 | 0.001 | V_cross | 1.0860 V | 1.0884 V | -2.4 | -0.1504 | +0.1043 | +0.0461 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.0911 V | 1.1102 V | -19.1 | -0.1542 | +0.1181 | +0.0361 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.0870 V | 1.0874 V | -0.4 | -0.1524 | +0.1081 | +0.0444 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.0659 V | 1.0606 V | +5.4 | -0.1498 | +0.0896 | +0.0602 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_cross | 1.0813 V | 1.0783 V | +2.9 | -0.1583 | +0.1244 | +0.0338 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0519 V | 1.0510 V | +0.9 | -0.1703 | +0.1412 | +0.0291 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0696 V | 1.0660 V | +3.6 | -0.1633 | +0.1290 | +0.0343 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.1057 V | 1.1089 V | -3.2 | -0.1481 | +0.1067 | +0.0414 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_cross | 1.0497 V | 1.0537 V | -3.9 | -0.1333 | +0.0623 | +0.0710 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.0681 V | 1.0855 V | -17.4 | -0.1341 | +0.0707 | +0.0634 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0496 V | 1.0553 V | -5.8 | -0.1354 | +0.0647 | +0.0707 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0118 V | 1.0141 V | -2.3 | -0.1367 | +0.0534 | +0.0833 | +0.0000 |
| rise | 0.0966 | 0.001 | V_cross | 1.2074 V | 1.2035 V | +3.9 | -0.1638 | +0.1797 | -0.0159 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.1878 V | 1.1873 V | +0.5 | -0.1729 | +0.2030 | -0.0300 | -0.0000 |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.2177 V | 1.1925 V | +25.2 | -0.1639 | +0.1859 | -0.0220 | -0.0000 |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.2245 V | 1.2154 V | +9.1 | -0.1557 | +0.1549 | +0.0008 | -0.0000 |
| fall | 0.0966 | 0.001 | V_cross | 1.1661 V | 1.1675 V | -1.5 | -0.1502 | +0.1385 | +0.0117 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.1595 V | 1.1812 V | -21.6 | -0.1561 | +0.1565 | -0.0004 | -0.0000 |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.1735 V | 1.1612 V | +12.3 | -0.1508 | +0.1433 | +0.0075 | -0.0000 |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.1633 V | 1.1464 V | +16.9 | -0.1461 | +0.1193 | +0.0269 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_cross | 1.1385 V | 1.1295 V | +9.0 | -0.1662 | +0.1738 | -0.0076 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.0985 V | 1.0941 V | +4.3 | -0.1810 | +0.1966 | -0.0156 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1358 V | 1.1143 V | +21.5 | -0.1692 | +0.1799 | -0.0107 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1746 V | 1.1640 V | +10.6 | -0.1535 | +0.1496 | +0.0040 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_cross | 1.0974 V | 1.0958 V | +1.6 | -0.1388 | +0.0923 | +0.0466 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1046 V | 1.1251 V | -20.5 | -0.1419 | +0.1045 | +0.0374 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.0992 V | 1.0946 V | +4.6 | -0.1405 | +0.0956 | +0.0449 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.0734 V | 1.0565 V | +16.9 | -0.1390 | +0.0793 | +0.0598 | -0.0000 |

- PASS inversion V_cross sg13g2_dlhq_1 D->Q, calculator vs direct sweep, 8 entries: measured 0.00900431, limit 0.03 (V; worst V_cross rise slew 0.0966 ns load 0.0234 pF: calculator 1.1385 V, direct 1.1295 V)
- PASS inversion locus V_inv(T) sg13g2_dlhq_1 D->Q, calculator vs direct sweep, 24 entries: measured 0.0252421, limit 0.03 (V; worst V_inv(25 C) rise slew 0.0966 ns load 0.001 pF: calculator 1.2177 V, direct 1.1925 V)
- direct sweep: 532 ngspice runs of the independent deck

Temperature inversion of sg13g2_dllrq_1 GATE_N->Q (falling_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1422 V | 1.1468 V | -4.6 | -0.1719 | +0.1399 | +0.0319 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1169 V | 1.1320 V | -15.1 | -0.1829 | +0.1585 | +0.0244 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1365 V | 1.1368 V | -0.3 | -0.1755 | +0.1450 | +0.0305 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1572 V | 1.1600 V | -2.8 | -0.1636 | +0.1202 | +0.0434 | +0.0000 |
| fall | 0.0186 | 0.001 | V_cross | 1.1264 V | 1.1274 V | -1.0 | -0.1612 | +0.1212 | +0.0399 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1107 V | 1.1259 V | -15.2 | -0.1695 | +0.1373 | +0.0321 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.1221 V | 1.1195 V | +2.6 | -0.1643 | +0.1256 | +0.0387 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.1290 V | 1.1247 V | +4.3 | -0.1558 | +0.1041 | +0.0517 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_cross | 1.0950 V | 1.0962 V | -1.2 | -0.1647 | +0.1328 | +0.0318 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0682 V | 1.0753 V | -7.1 | -0.1764 | +0.1506 | +0.0258 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0858 V | 1.0851 V | +0.7 | -0.1692 | +0.1377 | +0.0315 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.1149 V | 1.1175 V | -2.6 | -0.1552 | +0.1140 | +0.0412 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_cross | 1.0739 V | 1.0767 V | -2.7 | -0.1435 | +0.0777 | +0.0658 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.0781 V | 1.0926 V | -14.5 | -0.1472 | +0.0883 | +0.0590 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0703 V | 1.0738 V | -3.5 | -0.1464 | +0.0807 | +0.0657 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0514 V | 1.0541 V | -2.7 | -0.1437 | +0.0666 | +0.0770 | +0.0000 |
| rise | 0.0966 | 0.001 | V_cross | 1.1930 V | 1.2004 V | -7.3 | -0.1608 | +0.1377 | +0.0231 | -0.0000 |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.1607 V | 1.1776 V | -16.8 | -0.1721 | +0.1559 | +0.0161 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.1882 V | 1.1868 V | +1.4 | -0.1638 | +0.1426 | +0.0212 | -0.0000 |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.2146 V | 1.2215 V | -6.9 | -0.1523 | +0.1184 | +0.0339 | -0.0000 |
| fall | 0.0966 | 0.001 | V_cross | 1.1952 V | 1.1979 V | -2.7 | -0.1397 | +0.0930 | +0.0467 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.1672 V | 1.1863 V | -19.1 | -0.1482 | +0.1056 | +0.0427 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.1867 V | 1.1848 V | +1.9 | -0.1427 | +0.0964 | +0.0463 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.2051 V | 1.2056 V | -0.4 | -0.1344 | +0.0798 | +0.0546 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_cross | 1.1303 V | 1.1287 V | +1.5 | -0.1582 | +0.1335 | +0.0247 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.0966 V | 1.1013 V | -4.7 | -0.1704 | +0.1512 | +0.0191 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1212 V | 1.1146 V | +6.6 | -0.1622 | +0.1383 | +0.0240 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1573 V | 1.1571 V | +0.2 | -0.1481 | +0.1146 | +0.0335 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_cross | 1.1174 V | 1.1146 V | +2.8 | -0.1307 | +0.0607 | +0.0699 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1143 V | 1.1267 V | -12.4 | -0.1349 | +0.0691 | +0.0658 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1112 V | 1.1090 V | +2.2 | -0.1334 | +0.0631 | +0.0703 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.0969 V | 1.0952 V | +1.7 | -0.1305 | +0.0520 | +0.0785 | +0.0000 |

- PASS inversion V_cross sg13g2_dllrq_1 GATE_N->Q, calculator vs direct sweep, 8 entries: measured 0.007324, limit 0.03 (V; worst V_cross rise slew 0.0966 ns load 0.001 pF: calculator 1.1930 V, direct 1.2004 V)
- PASS inversion locus V_inv(T) sg13g2_dllrq_1 GATE_N->Q, calculator vs direct sweep, 24 entries: measured 0.0190984, limit 0.03 (V; worst V_inv(0 C) fall slew 0.0966 ns load 0.001 pF: calculator 1.1672 V, direct 1.1863 V)
- direct sweep: 516 ngspice runs of the independent deck

Temperature inversion of sg13g2_dllrq_1 D->Q (combinational): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1138 V | 1.1139 V | -0.1 | -0.1627 | +0.1163 | +0.0465 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1004 V | 1.1112 V | -10.8 | -0.1707 | +0.1318 | +0.0389 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1088 V | 1.1067 V | +2.1 | -0.1661 | +0.1205 | +0.0456 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.1136 V | 1.1135 V | +0.1 | -0.1579 | +0.0998 | +0.0581 | -0.0000 |
| fall | 0.0186 | 0.001 | V_cross | 1.0828 V | 1.0863 V | -3.5 | -0.1523 | +0.1064 | +0.0459 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.0893 V | 1.1102 V | -20.9 | -0.1559 | +0.1205 | +0.0355 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.0844 V | 1.0864 V | -2.0 | -0.1543 | +0.1102 | +0.0440 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.0618 V | 1.0567 V | +5.0 | -0.1519 | +0.0915 | +0.0604 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_cross | 1.0743 V | 1.0722 V | +2.2 | -0.1567 | +0.1153 | +0.0414 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0568 V | 1.0599 V | -3.0 | -0.1659 | +0.1308 | +0.0351 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0660 V | 1.0632 V | +2.8 | -0.1609 | +0.1195 | +0.0414 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.0827 V | 1.0836 V | -1.0 | -0.1499 | +0.0989 | +0.0510 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_cross | 1.0487 V | 1.0529 V | -4.2 | -0.1357 | +0.0675 | +0.0682 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.0664 V | 1.0845 V | -18.1 | -0.1367 | +0.0766 | +0.0601 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0488 V | 1.0548 V | -6.1 | -0.1378 | +0.0701 | +0.0677 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0124 V | 1.0139 V | -1.5 | -0.1388 | +0.0579 | +0.0809 | +0.0000 |
| rise | 0.0966 | 0.001 | V_cross | 1.1922 V | 1.1888 V | +3.4 | -0.1693 | +0.1771 | -0.0078 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(0 C) | 1.1854 V | 1.1908 V | -5.4 | -0.1760 | +0.1999 | -0.0240 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.2052 V | 1.1821 V | +23.1 | -0.1688 | +0.1831 | -0.0144 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.1955 V | 1.1833 V | +12.3 | -0.1634 | +0.1526 | +0.0108 | +0.0000 |
| fall | 0.0966 | 0.001 | V_cross | 1.1548 V | 1.1568 V | -2.0 | -0.1530 | +0.1393 | +0.0136 | -0.0000 |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.1500 V | 1.1739 V | -23.9 | -0.1587 | +0.1574 | +0.0012 | -0.0000 |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.1621 V | 1.1523 V | +9.8 | -0.1536 | +0.1442 | +0.0095 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.1500 V | 1.1324 V | +17.6 | -0.1491 | +0.1200 | +0.0292 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_cross | 1.1243 V | 1.1157 V | +8.6 | -0.1656 | +0.1625 | +0.0031 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.0989 V | 1.1000 V | -1.1 | -0.1769 | +0.1837 | -0.0068 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1242 V | 1.1050 V | +19.2 | -0.1680 | +0.1681 | -0.0001 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1437 V | 1.1292 V | +14.5 | -0.1562 | +0.1398 | +0.0164 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_cross | 1.0930 V | 1.0921 V | +0.9 | -0.1413 | +0.0966 | +0.0447 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1002 V | 1.1213 V | -21.1 | -0.1445 | +0.1094 | +0.0351 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.0950 V | 1.0914 V | +3.6 | -0.1430 | +0.1001 | +0.0429 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.0701 V | 1.0534 V | +16.7 | -0.1413 | +0.0830 | +0.0583 | +0.0000 |

- PASS inversion V_cross sg13g2_dllrq_1 D->Q, calculator vs direct sweep, 8 entries: measured 0.00858775, limit 0.03 (V; worst V_cross rise slew 0.0966 ns load 0.0234 pF: calculator 1.1243 V, direct 1.1157 V)
- PASS inversion locus V_inv(T) sg13g2_dllrq_1 D->Q, calculator vs direct sweep, 24 entries: measured 0.0238699, limit 0.03 (V; worst V_inv(0 C) fall slew 0.0966 ns load 0.001 pF: calculator 1.1500 V, direct 1.1739 V)
- direct sweep: 532 ngspice runs of the independent deck

Temperature inversion of sg13g2_slgcp_1 CLK->GCLK (combinational): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.1243 V | 1.1208 V | +3.5 | -0.1481 | +0.0753 | +0.0728 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1434 V | 1.1657 V | -22.3 | -0.1489 | +0.0853 | +0.0635 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1294 V | 1.1236 V | +5.8 | -0.1491 | +0.0781 | +0.0711 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.0802 V | 1.0701 V | +10.1 | -0.1525 | +0.0648 | +0.0877 | +0.0000 |
| fall | 0.0186 | 0.001 | V_cross | 1.1360 V | 1.1297 V | +6.4 | -0.1421 | +0.1065 | +0.0356 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1007 V | 1.0943 V | +6.4 | -0.1531 | +0.1208 | +0.0323 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.1231 V | 1.1160 V | +7.2 | -0.1464 | +0.1104 | +0.0360 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.1643 V | 1.1676 V | -3.3 | -0.1331 | +0.0913 | +0.0418 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_cross | 1.0552 V | 1.0510 V | +4.1 | -0.1441 | +0.0918 | +0.0523 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.0501 V | 1.0515 V | -1.5 | -0.1501 | +0.1042 | +0.0458 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(25 C) | 1.0487 V | 1.0450 V | +3.7 | -0.1478 | +0.0953 | +0.0525 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(85 C) | 1.0475 V | 1.0466 V | +0.9 | -0.1410 | +0.0787 | +0.0623 | -0.0000 |
| fall | 0.0186 | 0.0234 | V_cross | 1.0414 V | 1.0402 V | +1.2 | -0.1159 | +0.0317 | +0.0841 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(0 C) | 1.0567 V | 1.0588 V | -2.1 | -0.1169 | +0.0364 | +0.0805 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(25 C) | 1.0365 V | 1.0395 V | -3.1 | -0.1185 | +0.0332 | +0.0853 | +0.0000 |
| fall | 0.0186 | 0.0234 | V_inv(85 C) | 1.0032 V | 1.0149 V | -11.7 | -0.1192 | +0.0270 | +0.0922 | -0.0000 |
| rise | 0.0966 | 0.001 | V_cross | 1.3961 V | 1.4205 V | -24.4 | -0.1336 | +0.1520 | -0.0184 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(0 C) | none | 1.5391 V | inf | - | - | - | - |
| rise | 0.0966 | 0.001 | V_inv(25 C) | 1.5022 V | 1.4508 V | +51.4 | -0.1215 | +0.1567 | -0.0352 | +0.0000 |
| rise | 0.0966 | 0.001 | V_inv(85 C) | 1.2933 V | 1.3166 V | -23.3 | -0.1451 | +0.1316 | +0.0135 | -0.0000 |
| fall | 0.0966 | 0.001 | V_cross | 1.3545 V | 1.3961 V | -41.6 | -0.1170 | +0.1256 | -0.0086 | -0.0000 |
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.2851 V | 1.3191 V | -34.0 | -0.1291 | +0.1421 | -0.0130 | +0.0000 |
| fall | 0.0966 | 0.001 | V_inv(25 C) | 1.3449 V | 1.3682 V | -23.3 | -0.1193 | +0.1300 | -0.0107 | -0.0000 |
| fall | 0.0966 | 0.001 | V_inv(85 C) | 1.4227 V | 1.4678 V | -45.1 | -0.1067 | +0.1081 | -0.0014 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_cross | 1.1557 V | 1.1437 V | +12.0 | -0.1459 | +0.1350 | +0.0109 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(0 C) | 1.1439 V | 1.1384 V | +5.5 | -0.1527 | +0.1526 | +0.0002 | -0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(25 C) | 1.1606 V | 1.1331 V | +27.5 | -0.1470 | +0.1397 | +0.0073 | +0.0000 |
| rise | 0.0966 | 0.0234 | V_inv(85 C) | 1.1583 V | 1.1447 V | +13.6 | -0.1409 | +0.1162 | +0.0247 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_cross | 1.1189 V | 1.1065 V | +12.4 | -0.1070 | +0.0306 | +0.0764 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(0 C) | 1.1168 V | 1.1183 V | -1.6 | -0.1102 | +0.0352 | +0.0750 | +0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(25 C) | 1.1099 V | 1.1010 V | +8.9 | -0.1096 | +0.0320 | +0.0776 | -0.0000 |
| fall | 0.0966 | 0.0234 | V_inv(85 C) | 1.0920 V | 1.0864 V | +5.5 | -0.1079 | +0.0260 | +0.0819 | +0.0000 |

- FAIL inversion V_cross sg13g2_slgcp_1 CLK->GCLK, calculator vs direct sweep, 8 entries: measured 0.0416406, limit 0.03 (V; worst V_cross fall slew 0.0966 ns load 0.001 pF: calculator 1.3545 V, direct 1.3961 V)
- FAIL inversion locus V_inv(T) sg13g2_slgcp_1 CLK->GCLK, calculator vs direct sweep, 24 entries: measured inf, limit 0.03 (V; worst V_inv(0 C) rise slew 0.0966 ns load 0.001 pF: calculator none, direct 1.5391 V)
- direct sweep: 528 ngspice runs of the independent deck

![inversion_locus](inversion_locus.png)

## Readers, path and shipped corner

- Liberty entries against independent simulations: 140 of 140 pass
- PASS OpenSTA reads zavsat_sensor_0p90V_m40C.lib with no error or warning
- path rise: OpenSTA 0.4419 ns, ngspice 0.4625 ns, error +4.66 %
- path fall: OpenSTA 0.5078 ns, ngspice 0.5273 ns, error +3.84 %
- PASS OpenSTA reads back zavsat_sensor_0p90V_m40C.lib, zavsat_path.spef and zavsat_path.sdf with no error or warning
- PASS shipped-corner median |error| of sg13g2_dfrbp_1 CLK->Q (plain netlist): measured 0.0476486, limit 0.25
- PASS plain-netlist bound: max ours/shipped of sg13g2_dfrbp_1 CLK->Q: measured 0.992998, limit 1.02
- PASS shipped-corner median |error| of sg13g2_dlhq_1 D->Q and GATE->Q (plain netlist): measured 0.0566323, limit 0.25
- PASS plain-netlist bound: max ours/shipped of sg13g2_dlhq_1 D->Q and GATE->Q: measured 0.969286, limit 1.02
- PASS shipped-corner median |error| of sg13g2_dllrq_1 D->Q and GATE_N->Q (plain netlist): measured 0.0413699, limit 0.25
- PASS plain-netlist bound: max ours/shipped of sg13g2_dllrq_1 D->Q and GATE_N->Q: measured 0.972226, limit 1.02
- PASS shipped-corner median |error| of sg13g2_slgcp_1 CLK->GCLK (plain netlist): measured 0.0398068, limit 0.25
- PASS plain-netlist bound: max ours/shipped of sg13g2_slgcp_1 CLK->GCLK: measured 0.989009, limit 1.02

## Device plots

![devices_nmos_vs_t](devices_nmos_vs_t.png)
![devices_pmos_vs_t](devices_pmos_vs_t.png)
![devices_ieff_vs_vdd](devices_ieff_vs_vdd.png)
![devices_playback](devices_playback.png)
