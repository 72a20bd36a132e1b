* Zavsat direct arc: $$cell $$pin -> $$out, both edges in one transient
* $$vdd_v V, $$temp_c C, input slew $$slew_ns ns (20-80 %), load $$load_pf pF
.lib $$model_lib $$process
.include sg13g2_stdcell.spice
.temp $$temp_c
VVDD VDD 0 dc $$vdd_v
VVSS VSS 0 dc 0
* the input rises at one period and falls at two, linear 0-100 % ramps of $$ramp_ns ns
VIN in 0 PULSE(0 $$vdd_v $${period_ns}n $${ramp_ns}n $${ramp_ns}n $${period_ns}n $${stop_ns}n)
$$side_sources
$$instance
CL $$out 0 $${load_pf}p
.control
set num_threads=1
option numdgt=10
tran $${step_ps}p $${stop_ns}n 0 $${step_ps}p
meas tran d_in_rise TRIG v(in) VAL=$$v_in RISE=1 TARG v($$out) VAL=$$v_out $$out_edge_a=1
meas tran d_in_fall TRIG v(in) VAL=$$v_in FALL=1 TARG v($$out) VAL=$$v_out $$out_edge_b=1
meas tran t_out_rise TRIG v($$out) VAL=$$v_slew_lo RISE=1 TARG v($$out) VAL=$$v_slew_hi RISE=1
meas tran t_out_fall TRIG v($$out) VAL=$$v_slew_hi FALL=1 TARG v($$out) VAL=$$v_slew_lo FALL=1
quit
.endc
.end
