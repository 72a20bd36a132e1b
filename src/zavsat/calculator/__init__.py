"""The scaling calculator: an arc's delay and transition at any (VDD, T) from the effective
drive currents of the cell's own output transistors, fitted on the direct anchors
(scaling.py); the held-out gate against the independent deck (heldout.py); temperature
inversion per arc, edge and table point (inversion.py). Reads the device currents and the
anchors' ArcTables; writes the saved calculators, gates and figures."""
