* Zavsat independent check: $$cell pin $$pin capacitance from an RC charge
* through $$r_ohm ohm; $$vdd_v V, $$temp_c C
.lib $$model_lib $$process
.include sg13g2_stdcell.spice
.temp $$temp_c
.param supply=$$vdd_v
Vsupply VDD 0 dc {supply}
Vground VSS 0 dc 0
Vstep drv 0 PWL(0 0 $${t_step}n 0 $${t_step_e}n {supply})
Rdrv drv pinnode $$r_ohm
$$side_sources
$$instance
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.2p $${stop_ns}n 0 0.2p
wrdata waves.dat v(pinnode)
quit
.endc
.end
