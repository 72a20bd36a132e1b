# Zavsat: read every given file, link, and stop. Prints "ZAVSAT read_ok" at the end.
source vars.tcl
source [file join [file dirname [info script]] common.tcl]
zavsat_read_design
puts "ZAVSAT read_ok"
