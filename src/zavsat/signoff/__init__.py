"""Sign-off with the written library: OpenSTA (sta.py, the Tcl scripts in tcl/), the
register-to-register path in ngspice against OpenSTA (path.py), the SDC (sdc.py), Yosys
mapping (yosys.py), the shipped-corner comparison (shipped.py), and the layout flow's DRC
and LVS reports (layout.py). Reads a written Liberty file and the configuration; writes the
tools' work folders and returns gates."""
