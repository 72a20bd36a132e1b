# tests/cases/path: source

Produced by `flow/run_flow.sh` (OpenROAD-flow-scripts, platform ihp-sg13g2;
DRC and LVS with the kit's KLayout decks). They change only by a rerun of
`bash flow/run_flow.sh` with $FLOW_HOME, $PDK_ROOT and $PYTHON_EXE set.

| file | from |
| --- | --- |
| zavsat_path.v | the flow's final netlist `6_final.v` (physical-only cells removed by ORFS) |
| zavsat_path.spef | the flow's `6_final.spef`: OpenRCX with the platform's `rcx_patterns.rules` (typical RC corner) |
| zavsat_path.sdc | `flow/zavsat_path.sdc`, the SDC given to the flow |

Input netlist: `flow/zavsat_path.v` (structural, no synthesis); config: `flow/config.mk`.

- OR_SEED: 42
- NUM_CORES: 4
- OpenROAD: 26Q2 
- Yosys: Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0)
- KLayout: KLayout 0.30.8
- OpenSTA: 3.1.0
- Liberty revision: platform typ lib (used by the flow) 0.1.3, kit typ lib 0.1.4
- DRC: clean (0 markers in 1 report(s); density off, antenna on)
- LVS: Congratulations! Netlists match.
