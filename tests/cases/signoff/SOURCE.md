# tests/cases/signoff: planted sign-off inputs

Small inputs for the gates in `zavsat.signoff` (tests/test_flow.py), one on each
side of every limit. Cut from real runs of `flow/run_flow.sh` (KLayout 0.30.8,
the kit's run_drc.py / run_lvs.py) on the zavsat_path block:

| file | from |
| --- | --- |
| drc_clean.lyrdb | `run_drc.py --table=metal1 --run_mode=deep --no_density --disable_extra_rules` on 6_final.gds: 0 items |
| drc_one_violation.lyrdb | the same on a copy of 6_final.gds with one 0.1 x 0.6 µm Metal1 box added: 1 item (M1.a) |
| lvs_match.log | `lvs.log` of a run: first 2 lines, the verdict lines and the summary (Status PASS) |
| lvs_mismatch.log | the same run with ff2/D tied to n_q1 in the schematic CDL: "ERROR : Netlists don't match", Status FAIL |
| fixture/zavsat_path.v | tests/cases/path/zavsat_path.v |
| fixture/zavsat_path.spef | tests/cases/path/zavsat_path.spef cut down: header, name map without most fillers, ports, D_NETs *1 and *4 |
| routed_date_only.spef | fixture SPEF with another `*DATE` line (no difference) |
| routed_one_value.spef | as routed_date_only.spef, and `1 *14:D` cap 0.000233861 -> 0.000233862 (one difference) |
| routed_one_line.v | fixture netlist with `sg13g2_nand2_1 u_nand` -> `sg13g2_nand2_2 u_nand` (one difference) |

The root .gitignore hides `*.spef` and `*.log`: these files are added with `git add -f`.

The machine paths in the reports' text (the kit's DRC script, the flow's build folder)
are written as `$PDK_ROOT` and `$ZAVSAT_FLOW_DIR`; the gates never read them.
