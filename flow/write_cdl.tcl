# Write the CDL of the final design for LVS (run by run_flow.sh, not by ORFS).
# Inputs from the environment: ZAVSAT_ODB, ZAVSAT_KIT_CDL, ZAVSAT_CDL_OUT.
read_db $::env(ZAVSAT_ODB)
write_cdl -masters $::env(ZAVSAT_KIT_CDL) $::env(ZAVSAT_CDL_OUT)
