* Zavsat independent check: $$cell $$pin -> $$out, waveforms measured in Python
* $$vdd_v V, $$temp_c C, input ramp $$ramp_ns ns (0-100 %), load $$load_pf pF
.lib $$model_lib $$process
.include sg13g2_stdcell.spice
.temp $$temp_c
.param supply=$$vdd_v
Vsupply VDD 0 dc {supply}
Vground VSS 0 dc 0
Vstim stim 0 PWL(0 0 $${t_r}n 0 $${t_re}n {supply} $${t_f}n {supply} $${t_fe}n 0)
$$side_sources
$$instance
Cload $$out 0 $${load_pf}p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran $${step_ps}p $${stop_ns}n 0 $${step_ps}p
wrdata waves.dat v(stim) v($$out)
quit
.endc
.end
