# Zavsat: reading procedures shared by the scripts in this folder.
# The caller's vars.tcl sets: liberties (a list), verilog, top, spef, sdc, sdf
# (an empty value skips that file) and propagated_clock (0 or 1).
# Every step is announced on a "ZAVSAT step" line so that a warning printed by
# OpenSTA can be attributed to the file being read.

proc zavsat_value {name} {
  upvar #0 $name v
  if {![info exists v]} { return "" }
  return $v
}

proc zavsat_read_design {} {
  foreach lib [zavsat_value liberties] {
    puts "ZAVSAT step liberty $lib"
    read_liberty $lib
  }
  # report in ns and pF whatever the Liberty's own units
  set_cmd_units -time ns -capacitance pF
  set verilog [zavsat_value verilog]
  if {$verilog eq ""} { return }
  puts "ZAVSAT step verilog $verilog"
  read_verilog $verilog
  puts "ZAVSAT step link [zavsat_value top]"
  link_design [zavsat_value top]
  set spef [zavsat_value spef]
  if {$spef ne ""} {
    puts "ZAVSAT step spef $spef"
    read_spef $spef
  }
  set sdc [zavsat_value sdc]
  if {$sdc ne ""} {
    puts "ZAVSAT step sdc $sdc"
    read_sdc $sdc
  }
  set early [zavsat_value timing_derate_early]
  set late [zavsat_value timing_derate_late]
  if {$early ne "" && $late ne ""} {
    puts "ZAVSAT step derate early=$early late=$late"
    set_timing_derate -early $early
    set_timing_derate -late $late
  }
  if {[zavsat_value propagated_clock] == 1} {
    puts "ZAVSAT step propagated_clock"
    set_propagated_clock [all_clocks]
  }
  set sdf [zavsat_value sdf]
  if {$sdf ne ""} {
    puts "ZAVSAT step sdf $sdf"
    read_sdf $sdf
  }
  puts "ZAVSAT step analysis"
}

# Pins of a path, from its start to its end (the path object lists them end first).
proc zavsat_path_pins {path} {
  set names {}
  foreach pin [$path pins] {
    set names [linsert $names 0 [get_full_name $pin]]
  }
  return $names
}
