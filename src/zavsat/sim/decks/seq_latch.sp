* Zavsat anchor: $$cell $$enable->$$out of a latch, rise and fall in one transient
* $$vdd_v V, $$temp_c C, input slew $$slew_ns ns (20-80 %), load $$load_pf pF
* D changes while the latch is closed; the enable then opens it: the latch's "CK->Q"
.lib $$model_lib $$process
.include sg13g2_stdcell.spice
.temp $$temp_c
VVDD VDD 0 dc $$vdd_v
VVSS VSS 0 dc 0
* enable: open from the start (the latch follows D = 0), closed, opened at one period
* (Q rises), closed, opened at two periods (Q falls); linear 0-100 % ramps of $$ramp_ns ns
VEN en 0 PWL($$enable_pwl)
* data: 1 while the latch is closed before the first opening, 0 before the second
VD d 0 PWL(0 0 $${d_rise_ns}n 0 $${d_rise_end_ns}n $$vdd_v $${d_fall_ns}n $$vdd_v $${d_fall_end_ns}n 0)
$$side_sources
$$instance
CL $$out 0 $${load_pf}p
.control
set num_threads=1
option numdgt=10
tran $${step_ps}p $${stop_ns}n 0 $${step_ps}p
meas tran ckq_rise TRIG v(en) VAL=$$v_in $$open_edge=1 TARG v($$out) VAL=$$v_out RISE=1
meas tran ckq_fall TRIG v(en) VAL=$$v_in $$open_edge=2 TARG v($$out) VAL=$$v_out FALL=1
meas tran q_rise_tran TRIG v($$out) VAL=$$v_slew_lo RISE=1 TARG v($$out) VAL=$$v_slew_hi RISE=1
meas tran q_fall_tran TRIG v($$out) VAL=$$v_slew_hi FALL=1 TARG v($$out) VAL=$$v_slew_lo FALL=1
quit
.endc
.end
