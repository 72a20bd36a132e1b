* Zavsat independent check: $$cell pin $$pin capacitance from the current of an ideal
* source driving it with a rising and then a falling ramp; $$vdd_v V, $$temp_c C
.lib $$model_lib $$process
.include sg13g2_stdcell.spice
.temp $$temp_c
.param supply=$$vdd_v
Vsupply VDD 0 dc {supply}
Vground VSS 0 dc 0
Vdrive pinnode 0 PWL(0 0 $${t_r}n 0 $${t_re}n {supply} $${t_f}n {supply} $${t_fe}n 0)
$$side_sources
$$instance
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran $${step_ps}p $${stop_ns}n 0 $${step_ps}p
wrdata waves.dat v(pinnode) i(Vdrive)
quit
.endc
.end
