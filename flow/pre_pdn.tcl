# PRE_PDN_TCL: global_connect skips dont_touch instances, which would leave
# them without VDD/VSS; release the cells while the PDN is built.
source [file join [file dirname [info script]] zavsat_dont_touch.tcl]
zavsat_release $::zavsat_path_cells
