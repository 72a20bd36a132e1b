# Read the committed fixture the way zavsat's users will: OpenSTA with the
# kit's typ Liberty, 6_final.v, 6_final.spef and the fixture SDC (ideal clock).
# Inputs from the environment: ZAVSAT_TYP_LIB, ZAVSAT_CASE_DIR.
set dir $::env(ZAVSAT_CASE_DIR)
read_liberty $::env(ZAVSAT_TYP_LIB)
read_verilog $dir/zavsat_path.v
link_design zavsat_path
read_spef $dir/zavsat_path.spef
read_sdc $dir/zavsat_path.sdc
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_parasitic_annotation -report_unannotated
exit
