* Zavsat anchor: $$cell CK->$$out rise and fall in one transient (data through $$data_pin)
* $$vdd_v V, $$temp_c C, input slew $$slew_ns ns (20-80 %), load $$load_pf pF
.lib $$model_lib $$process
.include sg13g2_stdcell.spice
.temp $$temp_c
VVDD VDD 0 dc $$vdd_v
VVSS VSS 0 dc 0
* clock: rising edges at 1 and 2 periods, a linear 0-100 % ramp of $$ramp_ns ns
VCK ck 0 PULSE(0 $$vdd_v $${period_ns}n $${ramp_ns}n $${ramp_ns}n $${half_ns}n $${period_ns}n)
* data: 1 before the first edge, 0 before the second; reset released before both
VD d 0 PWL(0 0 $${d_rise_ns}n 0 $${d_rise_end_ns}n $$vdd_v $${d_fall_ns}n $$vdd_v $${d_fall_end_ns}n 0)
VR rb 0 PWL(0 0 $${rst_ns}n 0 $${rst_end_ns}n $$vdd_v)
$$side_sources
$$instance
CL $$out 0 $${load_pf}p
.control
set num_threads=1
option numdgt=10
tran $${step_ps}p $${stop_ns}n 0 $${step_ps}p
meas tran ckq_rise TRIG v(ck) VAL=$$v_in RISE=$$rise_edge TARG v($$out) VAL=$$v_out RISE=1
meas tran ckq_fall TRIG v(ck) VAL=$$v_in RISE=$$fall_edge TARG v($$out) VAL=$$v_out FALL=1
meas tran q_rise_tran TRIG v($$out) VAL=$$v_slew_lo RISE=1 TARG v($$out) VAL=$$v_slew_hi RISE=1
meas tran q_fall_tran TRIG v($$out) VAL=$$v_slew_hi FALL=1 TARG v($$out) VAL=$$v_slew_lo FALL=1
quit
.endc
.end
