"""The independent reference: its own decks, stimuli and measurements, sharing no code with
the characterisation; the flop, latch, clock-gate, function and pin-capacitance checks
(checks.py) and the clock gate's setup and hold (constraints.py). Reads the configuration,
the kit and the shipped header's thresholds; returns the reference values that the Liberty
entries, the anchors and the calculator's predictions are compared with."""
