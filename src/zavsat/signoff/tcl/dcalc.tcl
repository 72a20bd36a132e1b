# Zavsat: report_dcalc of every cell arc along the worst (max) paths from $from_pin
# to $to_pin (rise and fall at $to_pin), along their launch clock path and along
# the capture clock path. Each arc prints
#   ZAVSAT dcalc_begin <instance> <cell> <from_pin> <to_pin>
#   <the report_dcalc text>
#   ZAVSAT dcalc_end
source vars.tcl
source [file join [file dirname [info script]] common.tcl]
zavsat_read_design

set seqs {}
foreach rf {rise fall} {
  foreach pe [find_timing_paths -path_delay max -unconstrained -from $from_pin -${rf}_to $to_pin] {
    lappend seqs [zavsat_path_pins [$pe path]]
    set tcp [$pe target_clk_path]
    if {$tcp ne "NULL" && $tcp ne ""} {
      lappend seqs [zavsat_path_pins $tcp]
    }
  }
}
if {[llength $seqs] == 0} {
  error "no timing path from $from_pin to $to_pin"
}
set done [dict create]
foreach pins $seqs {
  set prev ""
  foreach pin $pins {
    if {$prev ne "" && ![dict exists $done "$prev $pin"]} {
      set ia [get_cells -quiet -of_objects [get_pins -quiet $prev]]
      set ib [get_cells -quiet -of_objects [get_pins -quiet $pin]]
      if {$ia ne "" && $ib ne "" && [get_full_name $ia] eq [get_full_name $ib]} {
        dict set done "$prev $pin" 1
        sta::redirect_string_begin
        report_dcalc -from $prev -to $pin -max -digits $digits
        set text [sta::redirect_string_end]
        puts "ZAVSAT dcalc_begin [get_full_name $ia] [get_property $ia ref_name] $prev $pin"
        puts [string trimright $text]
        puts "ZAVSAT dcalc_end"
      }
    }
    set prev $pin
  }
}
puts "ZAVSAT dcalc_done"
