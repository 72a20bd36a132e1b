# Shared procs for the zavsat_path flow hooks.
# The path cells and their signal nets are kept as written in zavsat_path.v:
# no resizing, no buffering, no renaming.  The clock net is left free for CTS.
set ::zavsat_path_cells {ff1 u_nand ff2}
set ::zavsat_flop_cells {ff1 ff2}
set ::zavsat_path_nets  {d b rst_n q n_q1 n_d2}

proc zavsat_protect { cells nets } {
  if { [llength $cells] > 0 } { set_dont_touch [get_cells $cells] }
  if { [llength $nets] > 0 } { set_dont_touch [get_nets $nets] }
}

proc zavsat_release { cells } {
  unset_dont_touch [get_cells $cells]
}
