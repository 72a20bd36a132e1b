# Worst setup/hold at the typical corner on the final design with the flow's
# OpenRCX SPEF, propagated clock (run by run_flow.sh with openroad).
# Inputs from the environment: ZAVSAT_TYP_LIB, ZAVSAT_ODB, ZAVSAT_SPEF, ZAVSAT_SDC.
read_liberty $::env(ZAVSAT_TYP_LIB)
read_db $::env(ZAVSAT_ODB)
read_sdc $::env(ZAVSAT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ZAVSAT_SPEF)
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
