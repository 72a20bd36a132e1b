# Zavsat spine at sensor_0p90V_m40C (mos_tt, 0.9 V, -40.0 C)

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
| sg13_lv_nmos | 10 x 0.13 | vsat_cm_per_s | 1.238e+07 | -2.942e+04 cm/s/K | -0.238 | 6.77e+05 | 9.44e+05 (6.8 %) | -13.4 % |
| sg13_lv_nmos | 10 x 0.13 | ec_v_per_um | 8.841 | -0.003399 V/um/K | -0.038 | 0.906 | 1.25 (13.3 %) | -19.4 % |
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
| sg13_lv_pmos | 10 x 0.13 | vsat_cm_per_s | 8.256e+06 | -1.189e+04 cm/s/K | -0.144 | 2.4e+05 | 4.73e+05 (6.1 %) | -9.9 % |
| sg13_lv_pmos | 10 x 0.13 | ec_v_per_um | 21.3 | 0.002622 V/um/K | +0.012 | 0.594 | 1.14 (5.7 %) | -7.7 % |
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

- sg13_lv_nmos ec_v_per_um: worst residual 401.86 % at 10 x 10 um
- sg13_lv_pmos ec_v_per_um: worst residual 264.20 % at 0.15 x 10 um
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
- sg13_lv_nmos vsat_cm_per_s: worst residual 133.95 % at 1.12 x 10 um
- sg13_lv_pmos vsat_cm_per_s: worst residual 117.97 % at 10 x 10 um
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

Held out: the spec's grid, 55 (VDD, T) points, every table point of every kind, against the independent deck (its own stimulus and measurement). Worst and RMS relative error per arc class and temperature (150 C: extrapolated):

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
- PASS heldout sg13g2_dfrbp_1 CK->Q cell_rise over 55 (VDD, T) points: measured 0.42639, limit 1 (error/allowance; worst relative error 0.0213, worst absolute 0.02596 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, -40 C, table point 2
- PASS heldout sg13g2_dfrbp_1 CK->Q cell_fall over 55 (VDD, T) points: measured 0.541403, limit 1 (error/allowance; worst relative error 0.0271, worst absolute 0.03254 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, -40 C, table point 2
- PASS heldout sg13g2_dfrbp_1 CK->Q rise_transition over 55 (VDD, T) points: measured 0.437195, limit 1 (error/allowance; worst relative error 0.0219, worst absolute 0.007605 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, 0 C, table point 2
- PASS heldout sg13g2_dfrbp_1 CK->Q fall_transition over 55 (VDD, T) points: measured 0.367128, limit 1 (error/allowance; worst relative error 0.0184, worst absolute 0.005708 ns; allowance max(0.05, 0.002 ns)) worst at 0.7 V, 150 C, table point 3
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
- PASS device playback in ngspice, model vs transistor Ieff, 10 in-sample points: measured 0.0287594, limit 0.05 (worst sg13_lv_nmos 10 x 0.13 um at -40 C)
- PASS Yosys maps the check design onto zavsat_sensor_0p90V_m40C.lib alone: measured 1, limit 1 (cells {'sg13g2_inv_1': 2, 'sg13g2_nand2_1': 3, 'sg13g2_dfrbp_1': 1})
- PASS OpenSTA report_dcalc vs the calculator, 8 arcs on the path: measured 1.99397e-05, limit 0.01
- PASS OpenSTA report_dcalc vs the calculator on every arc of every cell, 20 arc edges: measured 4.14633e-06, limit 0.01
- PASS path ff1/CLK -> ff2/D: ngspice of write_path_spice vs OpenSTA: measured 0.0466442, limit 0.1
- PASS shipped-corner median |error| of sg13g2_dfrbp_1 CK->Q (plain netlist): measured 0.0476486, limit 0.25
- PASS plain-netlist bound: max ours/shipped of sg13g2_dfrbp_1 CK->Q: measured 0.992998, limit 1.02

## Every flop arc

Each CK->output arc of each flop, through each data path that differs: its calculator's worst anchor residual, and its held-out gate per class (worst error over the allowance; the spine's arc on every table entry, the others on every entry in the main job and on heldout_sweep.ci_entries in CI).

| arc | anchor residual | entries run | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CK->Q | 1.6 % | 220 | PASS 0.426 | PASS 0.541 | PASS 0.437 | PASS 0.367 |
| sg13g2_dfrbp_1 CK->Q_N | 1.3 % | 220 | PASS 0.666 | PASS 0.513 | PASS 0.290 | PASS 0.175 |
| sg13g2_dfrbp_2 CK->Q | 1.3 % | 220 | PASS 0.368 | PASS 0.475 | PASS 0.479 | PASS 0.268 |
| sg13g2_dfrbp_2 CK->Q_N | 1.3 % | 220 | PASS 0.618 | PASS 0.470 | PASS 0.198 | PASS 0.258 |
| sg13g2_sdfbbp_1 CK->Q | 1.6 % | 220 | PASS 0.297 | PASS 0.354 | PASS 0.418 | PASS 0.356 |
| sg13g2_sdfbbp_1 CK->Q_N | 1.1 % | 220 | PASS 0.400 | PASS 0.330 | PASS 0.307 | PASS 0.209 |

## Temperature inversion

Temperature inversion of sg13g2_dfrbp_1 CLK->Q (rising_edge): the supply where the delay's temperature dependence changes sign, calculator against a direct sweep, with the calculator's terms of d ln(delay)/dT (%/K): threshold, mobility, remainder, total (each averaged over the temperatures that define its supply: -40..125 C for V_cross, T +- 10 C for V_inv(T); their total is zero at the supply).

| edge | slew (ns) | load (pF) | supply | calculator | direct | error (mV) | threshold | mobility | remainder | total |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | 0.0186 | 0.001 | V_cross | 1.2005 V | 1.2029 V | -2.3 | -0.1743 | +0.1579 | +0.0165 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(0 C) | 1.1724 V | 1.1856 V | -13.1 | -0.1856 | +0.1786 | +0.0070 | +0.0000 |
| rise | 0.0186 | 0.001 | V_inv(25 C) | 1.1996 V | 1.1942 V | +5.5 | -0.1767 | +0.1634 | +0.0133 | -0.0000 |
| rise | 0.0186 | 0.001 | V_inv(85 C) | 1.2182 V | 1.2182 V | +0.0 | -0.1658 | +0.1358 | +0.0300 | -0.0000 |
| fall | 0.0186 | 0.001 | V_cross | 1.1340 V | 1.1348 V | -0.8 | -0.1590 | +0.0881 | +0.0709 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(0 C) | 1.1367 V | 1.1566 V | -19.9 | -0.1631 | +0.1000 | +0.0631 | +0.0000 |
| fall | 0.0186 | 0.001 | V_inv(25 C) | 1.1333 V | 1.1294 V | +3.9 | -0.1613 | +0.0914 | +0.0699 | -0.0000 |
| fall | 0.0186 | 0.001 | V_inv(85 C) | 1.1079 V | 1.1035 V | +4.4 | -0.1598 | +0.0756 | +0.0842 | -0.0000 |
| rise | 0.0186 | 0.0234 | V_cross | 1.1374 V | 1.1387 V | -1.3 | -0.1706 | +0.1494 | +0.0211 | +0.0000 |
| rise | 0.0186 | 0.0234 | V_inv(0 C) | 1.1013 V | 1.1083 V | -7.1 | -0.1843 | +0.1693 | +0.0150 | +0.0000 |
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
| fall | 0.0966 | 0.001 | V_inv(0 C) | 1.2234 V | 1.2451 V | -21.8 | -0.1554 | +0.1270 | +0.0284 | -0.0000 |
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

- PASS inversion V_cross sg13g2_dfrbp_1 CLK->Q, calculator vs direct sweep, 8 entries: measured 0.00705079, limit 0.03 (V; worst V_cross rise slew 0.0966 ns load 0.001 pF: calculator 1.2882 V, direct 1.2952 V)
- PASS inversion locus V_inv(T) sg13g2_dfrbp_1 CLK->Q, calculator vs direct sweep, 24 entries: measured 0.0217543, limit 0.03 (V; worst V_inv(0 C) fall slew 0.0966 ns load 0.001 pF: calculator 1.2234 V, direct 1.2451 V)
- direct sweep: 636 ngspice runs of the independent deck

![inversion_locus](inversion_locus.png)

## Planted faults

Each fault is planted on a copy of what it corrupts; the gate that sees it, by value, on its arc:

| planted fault | gate | measured | limit | result | where |
|---|---|---|---|---|---|
| swap_rise_fall on sg13g2_dfrbp_1 | sg13g2_dfrbp_1 CLK->Q_N rise_transition | 5.177 | 1 | caught | (error/allowance; worst relative error 0.2589, worst absolute 0.01289 ns; allowance max(0.05, 0.002 ns)) |
| time_unit_x1000 on sg13g2_dfrbp_1 | sg13g2_dfrbp_1 CLK->Q cell_rise | 19.98 | 1 | caught | (error/allowance; worst relative error 0.9990, worst absolute 0.5708 ns; allowance max(0.05, 0.002 ns)) |
| wrong_sense on sg13g2_dfrbp_1 | sg13g2_dfrbp_1 CLK->Q timing_sense | 0 | 1 | caught | (written positive_unate, simulated non_unate) |
| wrong_sense on sg13g2_nand2_1 | sg13g2_nand2_1 A->Y timing_sense | 0 | 1 | caught | (written positive_unate, simulated negative_unate) |
| VT tempco sign flipped (nMOS), in the saved calculator | inversion V_cross sg13g2_dfrbp_1 CLK->Q, saved calculator with the fault, calculator vs direct sweep, 8 entries | 0.1523 | 0.03 | caught | (V; worst V_cross fall slew 0.0186 ns load 0.001 pF: calculator 1.2871 V, direct 1.1348 V) |
| VT tempco sign flipped (nMOS), in the device fit | device playback in ngspice, model vs transistor Ieff, 10 in-sample points | 0.6284 | 0.05 | caught | (worst sg13_lv_nmos 10 x 0.13 um at -40 C) |
| VT tempco sign flipped (nMOS), in the device fit | heldout sg13g2_dfrbp_1 CK->Q cell_fall over 55 (VDD, T) points | 0.5516 | 1 | NOT CAUGHT | no gate fails (the calculator refitted on the faulty models) |
| VT tempco sign flipped (pMOS), in the saved calculator | inversion V_cross sg13g2_dfrbp_1 CLK->Q, saved calculator with the fault, calculator vs direct sweep, 8 entries | 0.3355 | 0.03 | caught | (V; worst V_cross rise slew 0.0966 ns load 0.001 pF: calculator 0.9597 V, direct 1.2952 V) |
| VT tempco sign flipped (pMOS), in the device fit | device playback in ngspice, model vs transistor Ieff, 10 in-sample points | 0.7382 | 0.05 | caught | (worst sg13_lv_pmos 10 x 0.13 um at -40 C) |
| VT tempco sign flipped (pMOS), in the device fit | heldout sg13g2_dfrbp_1 CK->Q cell_fall over 55 (VDD, T) points | 0.5419 | 1 | NOT CAUGHT | no gate fails (the calculator refitted on the faulty models) |
| VT tempco sign flipped (n+pMOS), in the saved calculator | inversion V_cross sg13g2_dfrbp_1 CLK->Q, saved calculator with the fault, calculator vs direct sweep, 8 entries | 0.2712 | 0.03 | caught | (V; worst V_cross rise slew 0.0966 ns load 0.001 pF: calculator 1.0240 V, direct 1.2952 V) |
| VT tempco sign flipped (n+pMOS), in the device fit | device playback in ngspice, model vs transistor Ieff, 10 in-sample points | 0.7382 | 0.05 | caught | (worst sg13_lv_pmos 10 x 0.13 um at -40 C) |
| VT tempco sign flipped (n+pMOS), in the device fit | heldout sg13g2_dfrbp_1 CK->Q cell_fall over 55 (VDD, T) points | 0.5521 | 1 | NOT CAUGHT | no gate fails (the calculator refitted on the faulty models) |
| Ec L with L in um treated as nm | device playback in ngspice, model vs transistor Ieff, 10 in-sample points | 0.714 | 0.05 | caught | (worst sg13_lv_nmos 10 x 0.13 um at 125 C) |
| Ec L with L in um treated as nm | heldout sg13g2_dfrbp_1 CK->Q cell_fall over 55 (VDD, T) points | 0.5379 | 1 | NOT CAUGHT | no gate fails |
| Ec L off by x1000 | device playback in ngspice, model vs transistor Ieff, 10 in-sample points | 259 | 0.05 | caught | (worst sg13_lv_pmos 10 x 0.13 um at 125 C) |
| Ec L off by x1000 | heldout sg13g2_dfrbp_1 CK->Q fall_transition over 55 (VDD, T) points | 0.5676 | 1 | NOT CAUGHT | no gate fails |
| shared-stimulus bug: anchor ramp slew/1.0 in place of slew/0.6 | heldout sg13g2_dfrbp_1 CK->Q cell_fall over 55 (VDD, T) points | 1.942 | 1 | caught | (error/allowance; worst relative error 0.0971, worst absolute 0.04203 ns; allowance max(0.05, 0.002 ns)) worst at 1.32 V, -40 C, table point 2 |
| the slave output inverter's length doubled (anchors) | heldout sg13g2_dfrbp_1 CK->Q rise_transition over 55 (VDD, T) points | 22.5 | 1 | caught | (error/allowance; worst relative error 1.1252, worst absolute 0.2794 ns; allowance max(0.05, 0.002 ns)) worst at 1.32 V, 150 C, table point 1 |

## Readers, path and shipped corner

- Liberty entries against independent simulations: 104 of 104 pass
- PASS OpenSTA reads zavsat_sensor_0p90V_m40C.lib with no error or warning
- path rise: OpenSTA 0.4419 ns, ngspice 0.4625 ns, error +4.66 %
- path fall: OpenSTA 0.5078 ns, ngspice 0.5273 ns, error +3.84 %
- PASS OpenSTA reads back zavsat_sensor_0p90V_m40C.lib, zavsat_path.spef and zavsat_path.sdf with no error or warning

## Device plots

![devices_nmos_vs_t](devices_nmos_vs_t.png)
![devices_pmos_vs_t](devices_pmos_vs_t.png)
![devices_ieff_vs_vdd](devices_ieff_vs_vdd.png)
![devices_playback](devices_playback.png)
