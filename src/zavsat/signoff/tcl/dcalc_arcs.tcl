# Zavsat: report_dcalc of the arcs named in $arcs (a list of {instance from_pin to_pin}),
# each printed as
#   ZAVSAT dcalc_begin <instance> <cell> <from_pin> <to_pin>
#   <the report_dcalc text>
#   ZAVSAT dcalc_end
source vars.tcl
source [file join [file dirname [info script]] common.tcl]
zavsat_read_design

foreach arc $arcs {
  lassign $arc inst from to
  set cell [get_cells $inst]
  sta::redirect_string_begin
  report_dcalc -from $inst/$from -to $inst/$to -max -digits $digits
  set text [sta::redirect_string_end]
  puts "ZAVSAT dcalc_begin $inst [get_property $cell ref_name] $inst/$from $inst/$to"
  puts [string trimright $text]
  puts "ZAVSAT dcalc_end"
}
puts "ZAVSAT dcalc_done"
