* Zavsat independent check: $$cell $$pin against CLK, one clock pulse, waveforms measured in Python
* $$vdd_v V, $$temp_c C, ramps $$ramp_ns ns (0-100 %), load $$load_pf pF on $$out
.lib $$model_lib $$process
.include sg13g2_stdcell.spice
.temp $$temp_c
.param supply=$$vdd_v
Vsupply VDD 0 dc {supply}
Vground VSS 0 dc 0
* clock low from the start, one pulse
Vclk clk 0 PWL(0 0 $${t_c}n 0 $${t_ce}n {supply} $${t_cf}n {supply} $${t_cfe}n 0)
* the pin under test: its value before the change, then its value after it
Vpin pinnode 0 PWL(0 $$v_before $${t_p}n $$v_before $${t_pe}n $$v_after)
$$side_sources
$$instance
Cload $$out 0 $${load_pf}p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran $${step_ps}p $${stop_ns}n 0 $${step_ps}p
wrdata waves.dat v(clk) v(pinnode) v($$out)
quit
.endc
.end
