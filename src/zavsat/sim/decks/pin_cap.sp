* Zavsat pin capacitance: $$cell pin $$pin by the charge its source delivers
* from the start of each ramp to the delay threshold
* $$vdd_v V, $$temp_c C, ramps of $$ramp_ns ns
.lib $$model_lib $$process
.include sg13g2_stdcell.spice
.temp $$temp_c
VVDD VDD 0 dc $$vdd_v
VVSS VSS 0 dc 0
VIN in 0 PULSE(0 $$vdd_v $${period_ns}n $${ramp_ns}n $${ramp_ns}n $${period_ns}n $${stop_ns}n)
$$side_sources
$$instance
.control
set num_threads=1
option numdgt=10
tran $${step_ps}p $${stop_ns}n 0 $${step_ps}p
meas tran q_rise INTEG i(VIN) FROM=$${t0_ns}n TO=$${t1_ns}n
meas tran q_fall INTEG i(VIN) FROM=$${t2_ns}n TO=$${t3_ns}n
quit
.endc
.end
