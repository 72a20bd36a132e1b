* Zavsat independent check: $$cell $$enable -> $$out of a latch, waveforms measured in Python
* $$vdd_v V, $$temp_c C, enable ramp $$ramp_ns ns (0-100 %), load $$load_pf pF
.lib $$model_lib $$process
.include sg13g2_stdcell.spice
.temp $$temp_c
.param supply=$$vdd_v
Vsupply VDD 0 dc {supply}
Vground VSS 0 dc 0
* the latch open at power-up with data low; closed; data high; opened; closed; data low; opened
Venable gate 0 PWL($$enable_pwl)
Vdat din 0 PWL(0 0 $${t_d1}n 0 $${t_d1e}n {supply} $${t_d0}n {supply} $${t_d0e}n 0)
$$side_sources
$$instance
Cload $$out 0 $${load_pf}p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran $${step_ps}p $${stop_ns}n 0 $${step_ps}p
wrdata waves.dat v(gate) v($$out)
quit
.endc
.end
