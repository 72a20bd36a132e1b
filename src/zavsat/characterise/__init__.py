"""Direct characterisation in ngspice: the arcs' deck values, jobs and measures at any
table point (arcs.py), where each table entry's anchor runs go (anchors.py), and the clock
gate's setup and hold constraints by bisection (constraints.py). Reads the configuration,
the kit and the shipped header's thresholds; returns ArcTables and constraints per point."""
