* Zavsat anchor, stored-state edges: $$cell CK->$$out rise and fall (data through $$data_pin)
* $$vdd_v V, $$temp_c C, input slew $$slew_ns ns (20-80 %), loads $$loads_pf pF
* One session. The settle: seq_ckq.sp's stimulus once, at a variable step and the largest load,
* every node of the cell read $${lead_ns} ns before each measured clock edge, and how far the
* output moved in the $${lead_ns} ns before it (rest_*: the output must be at rest there, at every
* load, for the state to be the full stimulus's). Then each measured edge alone at the
* characterisation's step, started from the state read before it, at every load.
.lib $$model_lib $$process
.include sg13g2_stdcell.spice
.temp $$temp_c
.param edge=0 d_held=0
.param $$state_params
VVDD VDD 0 dc $$vdd_v
VVSS VSS 0 dc 0
.if (edge == 0)
* the settle: clock rising edges at 1 and 2 periods, a linear 0-100 % ramp of $$ramp_ns ns;
* data 1 before the first edge, 0 before the second; reset released before both
VCK ck 0 PULSE(0 $$vdd_v $${period_ns}n $${ramp_ns}n $${ramp_ns}n $${half_ns}n $${period_ns}n)
VD d 0 PWL(0 0 $${d_rise_ns}n 0 $${d_rise_end_ns}n $$vdd_v $${d_fall_ns}n $$vdd_v $${d_fall_end_ns}n 0)
VR rb 0 PWL(0 0 $${rst_ns}n 0 $${rst_end_ns}n $$vdd_v)
.else
* an edge: the clock's rising ramp after the lead, data and reset held, the state imposed
VCK ck 0 PWL(0 0 $${edge_start_ns}n 0 $${edge_end_ns}n $$vdd_v)
VD d 0 dc {d_held}
VR rb 0 dc $$vdd_v
$$state_ic
.endif
$$side_sources
$$instance
CL $$out 0 $${settle_load_pf}p
.control
set num_threads=1
option numdgt=10
set loads = ( $$loads )
option trtol=$$settle_trtol chgtol=$$settle_chgtol
tran $${settle_step_ps}p $${settle_stop_ns}n 0 $${settle_max_step_ps}p
set settle = $curplot
option trtol=$$trtol chgtol=$$chgtol
* the edge where $$out rises: clock edge $$rise_edge, data $$d_rise_v V
setplot $settle
meas tran out_then FIND v($$out) AT=$${rise_rest_from_ns}n
meas tran out_now FIND v($$out) AT=$${rise_read_ns}n
let moved = out_now - out_then
echo rest_rise = $&moved
let k = 1
foreach n $$state_nodes
  meas tran state FIND v($n) AT=$${rise_read_ns}n
  alterparam s$&k = $&state
  let k = k + 1
end
alterparam edge=1
alterparam d_held=$$d_rise_v
reset
foreach j $$load_numbers
  alter cl=$loads[$j]
  stop when v($$out) > $$v_stop_rise
  tran $${step_ps}p $${edge_stop_ns}n 0 $${step_ps}p
  meas tran ckq_rise_$j TRIG v(ck) VAL=$$v_in RISE=1 TARG v($$out) VAL=$$v_out RISE=1
  meas tran q_rise_tran_$j TRIG v($$out) VAL=$$v_slew_lo RISE=1 TARG v($$out) VAL=$$v_slew_hi RISE=1
  delete all
end
* the edge where $$out falls: clock edge $$fall_edge, data $$d_fall_v V
setplot $settle
meas tran out_then FIND v($$out) AT=$${fall_rest_from_ns}n
meas tran out_now FIND v($$out) AT=$${fall_read_ns}n
let moved = out_now - out_then
echo rest_fall = $&moved
let k = 1
foreach n $$state_nodes
  meas tran state FIND v($n) AT=$${fall_read_ns}n
  alterparam s$&k = $&state
  let k = k + 1
end
alterparam edge=2
alterparam d_held=$$d_fall_v
reset
foreach j $$load_numbers
  alter cl=$loads[$j]
  stop when v($$out) < $$v_stop_fall
  tran $${step_ps}p $${edge_stop_ns}n 0 $${step_ps}p
  meas tran ckq_fall_$j TRIG v(ck) VAL=$$v_in RISE=1 TARG v($$out) VAL=$$v_out FALL=1
  meas tran q_fall_tran_$j TRIG v($$out) VAL=$$v_slew_hi FALL=1 TARG v($$out) VAL=$$v_slew_lo FALL=1
  delete all
end
quit
.endc
.end
