* Zavsat clock-gate constraint: $$cell $$pin $$timing_type $$edge, $$pin crossing $$offset_ns ns from the CLK edge
* $$vdd_v V, $$temp_c C, slew $$slew_ns ns (20-80 %) on CLK and $$pin, load $$load_pf pF on $$out
.lib $$model_lib $$process
.include sg13g2_stdcell.spice
.temp $$temp_c
VVDD VDD 0 dc $$vdd_v
VVSS VSS 0 dc 0
* clock: low from the start; the test pulse, high $$high_ns ns between its delay-threshold
* crossings; then a short pulse after the pin is high again, so that every measure
* finds its crossing. Linear 0-100 % ramps of $$ramp_ns ns.
VCK ck 0 PWL(0 0 $${t_rise_ns}n 0 $${t_rise_end_ns}n $$vdd_v $${t_fall_ns}n $$vdd_v $${t_fall_end_ns}n 0 $${t_rise2_ns}n 0 $${t_rise2_end_ns}n $$vdd_v $${t_fall2_ns}n $$vdd_v $${t_fall2_end_ns}n 0)
* the constrained pin: its old value from the start, its new value from the tested time
* on, high again while CLK is low before the short pulse
VEN en 0 PWL(0 $$v_old $${t_new_ns}n $$v_old $${t_new_end_ns}n $$v_new $${t_back_ns}n $$v_new $${t_back_end_ns}n $$vdd_v)
* the other enable pin held low
VOFF off 0 dc 0
$$instance
CL $$out 0 $${load_pf}p
.control
set num_threads=1
option numdgt=10
tran $${step_ps}p $${stop_ns}n 0 $${step_ps}p
meas tran d_test TRIG v(ck) VAL=$$v_half RISE=1 TARG v($$out) VAL=$$v_half RISE=1
meas tran t_out_fall WHEN v($$out)=$$v_half FALL=1
meas tran t_clk_fall WHEN v(ck)=$$v_half FALL=1
meas tran peak MAX v($$out) FROM=$${win_from_ns}n TO=$${win_to_ns}n
quit
.endc
.end
