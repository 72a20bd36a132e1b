"""The independent reference: simulations that the Liberty entries, the anchors and the
calculator's predictions are compared with, one module per kind of cell: flops.py,
latches.py, clock_gate.py, combinational.py, pin_caps.py, the clock gate's setup and hold
(constraints.py), one arc's runs for the inversion sweep (simulator.py), on the stimuli of
stimulus.py and the function-string reading of logic.py.

It shares no code with the direct characterisation (characterise/) beyond the runner that
executes ngspice and the kit's netlist: its own decks (PWL stimuli, waveforms written
out), its own instance lines from the port order it reads off the netlist's .subckt
line, its own ramps built from the shipped header's thresholds, its own measurement
(sim/measure.py, numpy on the waveforms), and its own reading of Liberty function strings.
What it reports about a cell's logic (timing sense, functions, the flop's next state,
clear and Q_N) it finds by simulation, never from cells.toml's strings. Reads the
configuration, the kit and the shipped header; returns the reference values."""
