# POST_SYNTH_TCL / PRE_FLOORPLAN_TCL: mark the path cells and nets dont_touch.
source [file join [file dirname [info script]] zavsat_dont_touch.tcl]
zavsat_protect $::zavsat_path_cells $::zavsat_path_nets
