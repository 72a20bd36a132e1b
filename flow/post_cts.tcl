# POST_CTS_TCL: protect the flops again after the clock tree is built.
source [file join [file dirname [info script]] zavsat_dont_touch.tcl]
zavsat_protect $::zavsat_flop_cells {}
