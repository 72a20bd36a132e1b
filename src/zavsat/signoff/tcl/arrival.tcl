# Zavsat: the paths from $from_pin to $to_pin, max and min, ending rise and fall.
# Each prints
#   ZAVSAT arrival_begin <max|min> <rise|fall> data_arrival_s=<seconds>
#   <report_checks -format full_clock_expanded text>
#   ZAVSAT arrival_end
# or "ZAVSAT arrival_none <max|min> <rise|fall>" when there is no such path.
source vars.tcl
source [file join [file dirname [info script]] common.tcl]
zavsat_read_design

foreach mm {max min} {
  foreach rf {rise fall} {
    set pes [find_timing_paths -path_delay $mm -unconstrained -from $from_pin -${rf}_to $to_pin]
    if {[llength $pes] == 0} {
      puts "ZAVSAT arrival_none $mm $rf"
      continue
    }
    # read the path object before report_checks, which frees it
    set data_arrival_s [[lindex $pes 0] data_arrival_time]
    sta::redirect_string_begin
    report_checks -path_delay $mm -unconstrained -from $from_pin -${rf}_to $to_pin \
      -format full_clock_expanded -fields {slew capacitance} -digits $digits
    set text [sta::redirect_string_end]
    puts "ZAVSAT arrival_begin $mm $rf data_arrival_s=$data_arrival_s"
    puts [string trimright $text]
    puts "ZAVSAT arrival_end"
  }
}
puts "ZAVSAT arrival_done"
