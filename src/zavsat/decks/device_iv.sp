* Zavsat device sweep: $$device W=$$w_um um L=$$l_um um, $$temp_c C, one session
.lib $$model_lib $$process
.temp $$temp_c
Vd d 0 dc 0
Vg g 0 dc 0
XM1 d g 0 0 $$device w=$${w_um}u l=$${l_um}u ng=1 m=1
* the effective-drive bias: VDS = VGS/2 (IH of Ieff = (IH + IL)/2)
E2 d2x 0 g 0 0.5
Vm2 d2x d2 dc 0
XM2 d2 g 0 0 $$device w=$${w_um}u l=$${l_um}u ng=1 m=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
alter Vd dc=$$vds_lin
dc Vg 0 $$vgs_end $$vgs_step
wrdata idvg_lin.dat i(Vd)
alter Vd dc=$$vds_ss
dc Vg 0 $$vgs_end $$vgs_step
wrdata idvg_ss.dat i(Vd)
alter Vd dc=$$vds_sat
dc Vg 0 $$vgs_end $$vgs_step
wrdata idvg_sat.dat i(Vd)
wrdata idvg_eff.dat i(Vm2)
quit
.endc
.end
