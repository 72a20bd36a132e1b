# Zavsat: map the check design onto one written Liberty file, and onto nothing else
# (read_slang: an always_latch is a latch by intent, which read_verilog would warn of)
read_slang $$design
read_liberty -lib $$liberty
synth -top $$top -run :fine
clockgate -liberty $$liberty
synth -top $$top -run fine:
dfflibmap -liberty $$liberty
abc -liberty $$liberty
opt_clean
stat -liberty $$liberty
check -assert
write_verilog -noattr $$netlist
