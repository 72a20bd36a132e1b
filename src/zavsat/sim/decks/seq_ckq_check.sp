* Zavsat independent check: $$cell CK->Q, waveforms written out and measured in Python
* $$vdd_v V, $$temp_c C, clock ramp $$ramp_ns ns (0-100 %), load $$load_pf pF
.lib $$model_lib $$process
.include sg13g2_stdcell.spice
.temp $$temp_c
.param supply=$$vdd_v
Vsupply VDD 0 dc {supply}
Vground VSS 0 dc 0
* reset low at power-up, released; data high; clock edge; data low; clock edge
Vrb rstb 0 PWL(0 0 $${t_rb}n 0 $${t_rb1}n {supply})
Vdat din 0 PWL(0 0 $${t_d1}n 0 $${t_d1e}n {supply} $${t_d0}n {supply} $${t_d0e}n 0)
Vclk clk 0 PWL(0 0 $${t_c1}n 0 $${t_c1e}n {supply} $${t_c1f}n {supply} $${t_c1fe}n 0 $${t_c2}n 0 $${t_c2e}n {supply})
$$side_sources
$$instance
Cload $$out 0 $${load_pf}p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran $${step_ps}p $${stop_ns}n 0 $${step_ps}p
wrdata waves.dat v(clk) v($$out)
quit
.endc
.end
