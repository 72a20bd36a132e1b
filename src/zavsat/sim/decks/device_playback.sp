* Zavsat playback: the fitted drive model of $$device at W=$$w_um um L=$$l_um um, $$temp_c C,
* as behavioural current sources beside the transistor, under the same biases.
*   I = W Cox vsat Vov^2/(Vov + Ec L), Ec = 2 vsat/mu_eff, mu_eff = mu/(1 + theta Vov),
*   Vov = a ln(1 + exp((VGS - VT + eta VDS)/a)), a = 2 n phi_t
.lib $$model_lib $$process
.temp $$temp_c
.param vt=$$vt_v mu=$$mu_cm2 vsat=$$vsat_cm_s theta=$$theta_per_v eta=$$eta a=$$a_v
.param wcox=$$w_cox_f_per_cm lcm=$$l_cm dsign=$$sign
.func vov(vg, vd) {a*ln(1+exp((vg-vt+eta*vd)/a))}
.func idm(vg, vd) {wcox*vsat*vov(vg,vd)*vov(vg,vd)/(vov(vg,vd)+2*vsat*(1+theta*vov(vg,vd))/mu*lcm)}
* Id-Vg: transistor (ammeter Vat) and model (ammeter Vam) on one drain and gate
Vd d 0 dc 0
Vg g 0 dc 0
Vat d dt dc 0
XM1 dt g 0 0 $$device w=$${w_um}u l=$${l_um}u ng=1 m=1
Vam d dm dc 0
Bm dm 0 I=dsign*idm(abs(v(g)), abs(v(dm)))
* Na et al.'s IH (VGS = VDD, VDS = VDD/2) and IL (VGS = VDD/2, VDS = VDD) over the supply
Vsup sup 0 dc 0
EH dh 0 sup 0 0.5
VtH dh dht dc 0
XMH dht sup 0 0 $$device w=$${w_um}u l=$${l_um}u ng=1 m=1
VbH dh dhb dc 0
BH dhb 0 I=dsign*idm(abs(v(sup)), abs(v(dhb)))
EL gl 0 sup 0 0.5
VtL sup dlt dc 0
XML dlt gl 0 0 $$device w=$${w_um}u l=$${l_um}u ng=1 m=1
VbL sup dlb dc 0
BL dlb 0 I=dsign*idm(abs(v(gl)), abs(v(dlb)))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
$$idvg_sweeps
dc Vsup $$sup_start $$sup_stop $$sup_step
wrdata playback_ieff.dat i(VtH) i(VbH) i(VtL) i(VbL)
quit
.endc
.end
