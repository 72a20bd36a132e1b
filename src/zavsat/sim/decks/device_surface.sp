* Zavsat Id(VGS, VDS) surface: $$device $$size_label as the cells instantiate it
* (W=$$w_um um L=$$l_um um ng=$$ng with the netlist's own ad/as/pd/ps), $$temp_c C
.lib $$model_lib $$process
.temp $$temp_c
Vd d 0 dc 0
Vg g 0 dc 0
XM1 d g 0 0 $$device w=$${w_um}u l=$${l_um}u ng=$$ng m=1 ad=$$ad as=$$as pd=$$pd ps=$$ps
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* inner sweep VDS, outer VGS: rows run VDS fastest
dc Vd 0 $$v_stop $$v_step Vg 0 $$v_stop $$v_step
wrdata surface.dat i(Vd)
quit
.endc
.end
