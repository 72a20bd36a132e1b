* Zavsat playback: the fitted velocity-saturated model of $$device as a behavioural
* source beside the transistor, both at VDS = VGS/2, $$temp_c C
.lib $$model_lib $$process
.temp $$temp_c
Vg g 0 dc 0
E2 d2x 0 g 0 0.5
Vm2 d2x d2 dc 0
XM1 d2 g 0 0 $$device w=$${w_um}u l=$${l_um}u ng=1 m=1
* the model: I = W*Cox*vsat*Vov^2/(Vov + Ec*L), Ec = 2*vsat/mu, zero below threshold
.param vt=$$vt_v wcox=$$w_cox vsat=$$vsat_cm_s ecl=$$ec_l_v
Bmodel 0 bnode I = wcox*vsat*max(abs(v(g))-vt,0)**2/(max(abs(v(g))-vt,0)+ecl)
Rb bnode 0 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc Vg 0 $$vgs_end $$vgs_step
wrdata playback.dat i(Vm2) v(bnode)
quit
.endc
.end
