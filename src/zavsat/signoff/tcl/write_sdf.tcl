# Zavsat: write the design's delays to $sdf_out. Prints "ZAVSAT sdf_written <file>".
source vars.tcl
source [file join [file dirname [info script]] common.tcl]
zavsat_read_design
write_sdf -digits $digits -no_timestamp $sdf_out
puts "ZAVSAT sdf_written $sdf_out"
