# Zavsat: write_path_spice for the max path from $from_pin to $to_pin ending with
# a $edge transition. Prints "ZAVSAT path_spice_written <spice_file>".
source vars.tcl
source [file join [file dirname [info script]] common.tcl]
zavsat_read_design
set pes [find_timing_paths -path_delay max -unconstrained -from $from_pin -${edge}_to $to_pin]
if {[llength $pes] == 0} {
  error "no timing path from $from_pin to $to_pin ending $edge"
}
write_path_spice -path_args [list -from $from_pin -${edge}_to $to_pin -path_delay max -unconstrained] \
  -spice_file $spice_file -lib_subckt_file $lib_subckt_file -model_file $model_file \
  -power $power -ground $ground -simulator ngspice
puts "ZAVSAT path_spice_written $spice_file"
