# Zavsat: map the check design onto one written Liberty file, and onto nothing else
read_verilog -sv $$design
read_liberty -lib $$liberty
synth -top $$top
dfflibmap -liberty $$liberty
abc -liberty $$liberty
opt_clean
stat -liberty $$liberty
check -assert
write_verilog -noattr $$netlist
