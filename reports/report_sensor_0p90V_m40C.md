# Zavsat spine at sensor_0p90V_m40C (mos_tt, 0.9 V, -40.0 C)

## Devices (W x L = 10 x 0.13 um), against the kit spec at 27 C

| parameter | measured | unit | spec min | target | max | deviation from target | inside |
|---|---|---|---|---|---|---|---|
| VTN10x013 | 0.4997 | V | 0.43 | 0.5 | 0.55 | -0.1 % | yes |
| IDSN013 | 479.1 | uA/um | 380.0 | 480.0 | 600.0 | -0.2 % | yes |
| SSN013 | 83.35 | mV/dec | 76.0 | 82.0 | 88.0 | +1.6 % | yes |
| IOFFN013 | -10.2 | log10(A/um) | None | -10.0 | -9.0 | -2.0 % | yes |
| DIBLN013 | 48.23 | mV/V | 20.0 | 50.0 | 80.0 | -3.5 % | yes |
| VTP10x013 | -0.4607 | V | -0.53 | -0.47 | -0.41 | +2.0 % | yes |
| IDSP013 | -203.1 | uA/um | -270.0 | -215.0 | -170.0 | +5.5 % | yes |
| SSP013 | -86.01 | mV/dec | -87.0 | -81.0 | -75.0 | -6.2 % | yes |
| IOFFP013 | -10.46 | log10(A/um) | None | -10.3 | -9.3 | -1.5 % | yes |
| DIBLP013 | 39.22 | mV/V | 25.0 | 50.0 | 75.0 | -21.6 % | yes |

| device | T (C) | VT max-gm (V) | SS (mV/dec) | gm/ID max (1/V) | IDSAT (uA/um) | fit VT (V) | fit mu (cm2/Vs) | fit vsat (cm/s) | fit rms |
|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | -40 | 0.5463 | 60.2 | 37.5 | 506 | 0.4984 | 284 | 1.34e+07 | 2.0 % |
| sg13_lv_nmos | 27 | 0.4997 | 83.4 | 28.0 | 479 | 0.4529 | 244 | 1.12e+07 | 2.0 % |
| sg13_lv_pmos | -40 | 0.5010 | 61.9 | 36.4 | 216 | 0.4677 | 82 | 6.23e+06 | 1.3 % |
| sg13_lv_pmos | 27 | 0.4607 | 86.0 | 27.1 | 203 | 0.4233 | 67 | 5.85e+06 | 1.5 % |

Temperature coefficients (fit on IH at VDS = VGS/2, the calculator's model):

- sg13_lv_nmos: dVT/dT = -0.680 mV/K, mu ~ T^-0.59, dvsat/dT = -3.26e+04 cm/s/K
- sg13_lv_pmos: dVT/dT = -0.662 mV/K, mu ~ T^-0.82, dvsat/dT = -5.77e+03 cm/s/K

Model playback in ngspice (behavioural source against the transistor, Vov >= 0.2 V):

- sg13_lv_nmos at -40 C: worst 3.3 %, at the sweep top 3.3 %
- sg13_lv_nmos at 27 C: worst 3.2 %, at the sweep top 3.2 %
- sg13_lv_pmos at -40 C: worst 2.2 %, at the sweep top 2.0 %
- sg13_lv_pmos at 27 C: worst 2.5 %, at the sweep top 2.2 %

## Calculator (sg13g2_dfrbp_1 CK->Q)

Anchors: 0.8 V/-40 C, 1.0 V/-40 C, 1.2 V/-40 C, 0.8 V/27 C, 1.0 V/27 C, 1.2 V/27 C; worst anchor residual 6.1 %.

| held-out point | kind | calculator (ns) | independent direct run (ns) | worst rel. error |
|---|---|---|---|---|
| 0.9 V, -40 C | cell_rise | 0.4006 0.5262 0.4408 0.5664 | 0.4043 0.5286 0.4471 0.5714 | 1.40 % |
| 0.9 V, -40 C | cell_fall | 0.3687 0.4858 0.4088 0.5259 | 0.3699 0.4862 0.4125 0.5287 | 0.88 % |
| 0.9 V, -40 C | rise_transition | 0.0336 0.1911 0.0336 0.1911 | 0.0328 0.1888 0.0329 0.1888 | 2.25 % |
| 0.9 V, -40 C | fall_transition | 0.0305 0.1702 0.0305 0.1702 | 0.0300 0.1685 0.0300 0.1685 | 1.61 % |
| 1.1 V, 0 C | cell_rise | 0.2230 0.2996 0.2596 0.3362 | 0.2210 0.2974 0.2580 0.3345 | 0.92 % |
| 1.1 V, 0 C | cell_fall | 0.1981 0.2635 0.2348 0.3002 | 0.1954 0.2598 0.2325 0.2969 | 1.42 % |
| 1.1 V, 0 C | rise_transition | 0.0210 0.1180 0.0210 0.1180 | 0.0209 0.1179 0.0209 0.1179 | 0.46 % |
| 1.1 V, 0 C | fall_transition | 0.0176 0.0934 0.0175 0.0934 | 0.0173 0.0919 0.0173 0.0919 | 1.69 % |

## Gates

- PASS heldout CK->Q (calculator vs independent direct runs): measured 0.369109, limit 1 (error/allowance; worst relative error 0.0225, worst absolute 0.006269 ns; allowance max(0.05, 0.002 ns))
- PASS Yosys maps the check design onto zavsat_sensor_0p90V_m40C.lib alone: measured 1, limit 1 (cells {'sg13g2_inv_1': 2, 'sg13g2_nand2_1': 3, 'sg13g2_dfrbp_1': 1})
- PASS OpenSTA report_dcalc vs the calculator, 8 arcs on the path: measured 4.55087e-05, limit 0.01
- PASS path ff1/CLK -> ff2/D: ngspice of write_path_spice vs OpenSTA: measured 0.0525578, limit 0.1
- PASS shipped-corner median |error| of sg13g2_dfrbp_1 CK->Q (plain netlist): measured 0.0476512, limit 0.25
- PASS plain-netlist bound: max ours/shipped of sg13g2_dfrbp_1 CK->Q: measured 0.993026, limit 1.02

## Readers, path and shipped corner

- Liberty entries against independent simulations: 37 of 37 pass
- PASS OpenSTA reads zavsat_sensor_0p90V_m40C.lib with no error or warning
- path rise: OpenSTA 0.4394 ns, ngspice 0.4625 ns, error +5.26 %
- path fall: OpenSTA 0.5013 ns, ngspice 0.5273 ns, error +5.19 %
- PASS OpenSTA reads back zavsat_sensor_0p90V_m40C.lib, zavsat_path.spef and zavsat_path.sdf with no error or warning
