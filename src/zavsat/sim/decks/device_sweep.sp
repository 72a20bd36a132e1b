* Zavsat device sweep: $$device W=$$w_um um L=$$l_um um, $$temp_c C, one session
* holding every sweep of this device and temperature.
.lib $$model_lib $$process
.temp $$temp_c
* Id-Vg: gate swept, drain held by Vd (re-set before each sweep)
Vd d 0 dc 0
Vg g 0 dc 0
XM1 d g 0 0 $$device w=$${w_um}u l=$${l_um}u ng=1 m=1
* Na et al.'s two points, swept over the supply Vsup:
*   IH at VGS = VDD, VDS = VDD/2 (XMH); IL at VGS = VDD/2, VDS = VDD (XML)
Vsup sup 0 dc 0
EH dh 0 sup 0 0.5
VmH dh dhm dc 0
XMH dhm sup 0 0 $$device w=$${w_um}u l=$${l_um}u ng=1 m=1
EL gl 0 sup 0 0.5
VmL sup dlm dc 0
XML dlm gl 0 0 $$device w=$${w_um}u l=$${l_um}u ng=1 m=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
$$idvg_sweeps
dc Vsup $$sup_start $$sup_stop $$sup_step
wrdata ieff.dat i(VmH) i(VmL)
quit
.endc
.end
