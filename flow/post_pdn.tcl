# POST_PDN_TCL: protect the path cells again once they are connected to VDD/VSS.
source [file join [file dirname [info script]] zavsat_dont_touch.tcl]
zavsat_protect $::zavsat_path_cells {}
