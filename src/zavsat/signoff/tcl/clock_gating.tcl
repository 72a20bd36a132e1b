# Zavsat: the clock-gating checks of an integrated clock gate. The netlist (written by
# zavsat.sta.clock_gating_netlist) gates a flop's clock through the clock gate whose
# enable a second flop drives. For max and min, prints
#   ZAVSAT gating_begin <max|min>
#   <report_checks -to <gate instance>/<enable pin> text>
#   ZAVSAT gating_end
source vars.tcl
source [file join [file dirname [info script]] common.tcl]
zavsat_read_design
create_clock -name clk -period $clock_period_ns [get_ports clk]
set_input_delay 0 -clock clk [get_ports {d rst_n}]
foreach mm {max min} {
  sta::redirect_string_begin
  report_checks -path_delay $mm -to [get_pins $enable_pin] -format full_clock_expanded -digits $digits
  set text [sta::redirect_string_end]
  puts "ZAVSAT gating_begin $mm"
  puts [string trimright $text]
  puts "ZAVSAT gating_end"
}
puts "ZAVSAT gating_done"
