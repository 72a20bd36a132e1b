# PRE_CTS_TCL: CTS must reconnect the flops' CLK pins (ODB-0370 on dont_touch
# instances otherwise); release the flops only.
source [file join [file dirname [info script]] zavsat_dont_touch.tcl]
zavsat_release $::zavsat_flop_cells
