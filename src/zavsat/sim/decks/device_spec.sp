* Zavsat kit-spec conditions: $$device W=$$w_um um L=$$l_um um, $$temp_c C
* A.g1/A.h1: Id-Vg at |VDS| = $$vds_lin_abs V up to |VGS| = $$vgs_stop_abs V (VGS - VT up to 1.5 V);
* A.f1: Id-Vd at VGS = VBS = 0 up to |VDS| = $$vds_bv_stop_abs V (breakdown).
.lib $$model_lib $$process
.temp $$temp_c
Vd d 0 dc 0
Vg g 0 dc 0
XM1 d g 0 0 $$device w=$${w_um}u l=$${l_um}u ng=1 m=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
alter Vd dc=$$vds_lin
dc Vg 0 $$vgs_stop $$vgs_step
wrdata spec_lin.dat i(Vd)
alter Vg dc=0
dc Vd 0 $$vds_bv_stop $$vds_bv_step
wrdata spec_bv.dat i(Vd)
quit
.endc
.end
