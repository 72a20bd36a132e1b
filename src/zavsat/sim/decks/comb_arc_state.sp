* Zavsat direct arc, stored-state edges: $$cell $$pin -> $$out, both input edges
* $$vdd_v V, $$temp_c C, input slew $$slew_ns ns (20-80 %), loads $$loads_pf pF
* One session; at each load: the settle, comb_arc.sp's stimulus once at a variable step, every
* node of the cell read $${lead_ns} ns before each input edge, and how far the output moved in the
* $${lead_ns} ns before it (rest_*: the output must be at rest there for the state to be the full
* stimulus's); then each input edge alone at the characterisation's step, started from the state
* read before it. (The settle runs at each load: the output of a slow corner is still moving a
* period after its edge at a large load.)
.lib $$model_lib $$process
.include sg13g2_stdcell.spice
.temp $$temp_c
.param edge=0 in_from=0 in_to=0
.param $$state_params
VVDD VDD 0 dc $$vdd_v
VVSS VSS 0 dc 0
.if (edge == 0)
* the settle: the input rises at one period and falls at two, linear 0-100 % ramps of $$ramp_ns ns
VIN in 0 PULSE(0 $$vdd_v $${period_ns}n $${ramp_ns}n $${ramp_ns}n $${period_ns}n $${pulse_period_ns}n)
.else
* an edge: the input's ramp after the lead, the state imposed
VIN in 0 PWL(0 {in_from} $${edge_start_ns}n {in_from} $${edge_end_ns}n {in_to})
$$state_ic
.endif
$$side_sources
$$instance
CL $$out 0 $${settle_load_pf}p
.control
set num_threads=1
option numdgt=10
set loads = ( $$loads )
foreach j $$load_numbers
  * the settle at this load (the circuit of the first is the one loaded)
  if $j > 1
    alterparam edge=0
    reset
  end
  alter cl=$loads[$j]
  option trtol=$$settle_trtol chgtol=$$settle_chgtol
  tran $${settle_step_ps}p $${settle_stop_ns}n 0 $${settle_max_step_ps}p
  set settle = $curplot
  option trtol=$$trtol chgtol=$$chgtol
  * the input's rise: $$out makes its $$out_edge_a
  meas tran out_then FIND v($$out) AT=$${in_rise_rest_from_ns}n
  meas tran out_now FIND v($$out) AT=$${in_rise_read_ns}n
  let moved = out_now - out_then
  echo rest_in_rise_$j = $&moved
  let k = 1
  foreach n $$state_nodes
    meas tran state FIND v($n) AT=$${in_rise_read_ns}n
    alterparam s$&k = $&state
    let k = k + 1
  end
  alterparam edge=1
  alterparam in_from=0
  alterparam in_to=$$vdd_v
  reset
  alter cl=$loads[$j]
  stop when v($$out) $$stop_a
  tran $${step_ps}p $${edge_stop_ns}n 0 $${step_ps}p
  meas tran d_in_rise_$j TRIG v(in) VAL=$$v_in RISE=1 TARG v($$out) VAL=$$v_out $$out_edge_a=1
  meas tran $${tran_a}_$j TRIG v($$out) VAL=$$v_from_a $$out_edge_a=1 TARG v($$out) VAL=$$v_to_a $$out_edge_a=1
  delete all
  * the input's fall: $$out makes its $$out_edge_b
  setplot $settle
  meas tran out_then FIND v($$out) AT=$${in_fall_rest_from_ns}n
  meas tran out_now FIND v($$out) AT=$${in_fall_read_ns}n
  let moved = out_now - out_then
  echo rest_in_fall_$j = $&moved
  let k = 1
  foreach n $$state_nodes
    meas tran state FIND v($n) AT=$${in_fall_read_ns}n
    alterparam s$&k = $&state
    let k = k + 1
  end
  alterparam edge=2
  alterparam in_from=$$vdd_v
  alterparam in_to=0
  reset
  alter cl=$loads[$j]
  stop when v($$out) $$stop_b
  tran $${step_ps}p $${edge_stop_ns}n 0 $${step_ps}p
  meas tran d_in_fall_$j TRIG v(in) VAL=$$v_in FALL=1 TARG v($$out) VAL=$$v_out $$out_edge_b=1
  meas tran $${tran_b}_$j TRIG v($$out) VAL=$$v_from_b $$out_edge_b=1 TARG v($$out) VAL=$$v_to_b $$out_edge_b=1
  delete all
end
quit
.endc
.end
