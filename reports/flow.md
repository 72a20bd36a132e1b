# zavsat_path through OpenROAD-flow-scripts (ihp-sg13g2)

What produced it: `bash flow/run_flow.sh` (OR_SEED=42, NUM_CORES=4), with build
folder `/tmp/zavsat_flow` (change it with `ZAVSAT_FLOW_DIR`). It writes
`tests/cases/path/{zavsat_path.v,zavsat_path.spef,zavsat_path.sdc,SOURCE.md}`.
Tools: OpenROAD 26Q2, Yosys 0.69 (used only to copy the netlist), KLayout 0.30.8,
and OpenSTA 3.1.0.

CI runs this flow too: `tests/test_flow.py` runs `flow/run_flow.sh` once into a
fresh `/tmp/zavsat_flow_ci.*` folder (ZAVSAT_NO_COPY=1, OR_SEED=42, cores
min(4, nproc)) and fails, never skips, if a tool is missing or the flow stops.
Besides run_flow.sh's own checks, `zavsat.signoff` gates its outputs: 0
markers in the DRC `.lyrdb`, an LVS match in `lvs.log`, and the routed
`6_final.v`/`6_final.spef` equal to `tests/cases/path` apart from the SPEF's
`*DATE` line. Each gate is also tested on small planted reports in
`tests/cases/signoff` (one violation, a mismatch, one changed value or line).

## Input
- `flow/zavsat_path.v` is a structural netlist (not synthesised):
  `ff1` (sg13g2_dfrbp_1) → `u_nand` (sg13g2_nand2_1, B = port `b`) → `ff2`
  (sg13g2_dfrbp_1) → `q`. Both flops take `clk` and `rst_n`, and both `Q_N` pins
  are unconnected.
- `flow/zavsat_path.sdc` contains the spec values. The one change:
  `remove_from_collection` is replaced by `[get_ports {d b rst_n}]`. No
  input or output delays are set.
- `flow/config.mk` sets SYNTH_NETLIST_FILES, DONT_BUFFER_PORTS=1,
  FILL_CELLS=`sg13g2_fill_1 sg13g2_fill_2` (no decap) and OR_SEED=42. Hooks in
  `flow/*.tcl` put dont_touch on ff1, u_nand, ff2 and on the nets d, b, rst_n,
  q, n_q1, n_d2 (not on clk). The cells are released for PDN and the flops for
  CTS; the hooks then set dont_touch again. After synth, `report_dont_touch`
  on every stage's .odb shows the same set. `run_flow.sh` checks that all three
  instances come out of 6_final.v with their names and cell types unchanged.
- Stages: `make synth`, then `do-floorplan do-place do-cts do-route do-finish do-gds`.

## Floorplan
- Die: 140 x 140 µm.
- Core: asked for 20 µm inside on every side. `initialize_floorplan` snapped
  it to (20.16, 22.68) – (120.00, 117.18) µm, which is 99.84 x 94.50 µm
  (IFP-0028). That gives 25 rows of 208 sites.
- Utilisation: 2 % (156 µm² of cells, excluding fill).
- Total routed wire length: 412 µm. The ports are on the die edge, so the port
  nets are long (the d net is 7.9 fF).

## Final netlist (6_final.v = tests/cases/path/zavsat_path.v)

| cell | count | instances | role |
| --- | --- | --- | --- |
| sg13g2_dfrbp_1 | 2 | ff1, ff2 | data path (launch/capture), clock sinks |
| sg13g2_nand2_1 | 1 | u_nand | data path |
| sg13g2_buf_4 | 3 | clkbuf_0_clk, clkbuf_1_0__f_clk, clkbuf_1_1__f_clk | **inserted by CTS** on the clock |

- **Clock path:** CTS built a one-level tree for the 2 sinks: `clk →
  clkbuf_0_clk → clkbuf_1_0__f_clk → ff1/CLK` and `… → clkbuf_1_1__f_clk →
  ff2/CLK`. The nets are named clknet_0_clk, clknet_1_0__leaf_clk and
  clknet_1_1__leaf_clk.
- **Data path:** nothing was inserted. Repair and resize added no buffers, there
  are no tie cells, and there are no antenna diodes (ANT: 0 net and 0 pin
  violations after global and detailed routing).
- **Physical-only cells:** 2559 fill cells (4 sg13g2_fill_1 and 2555
  sg13g2_fill_2, instances `FILLER_*`). They are in 6_final.odb, DEF and GDS
  but **not in 6_final.v**, because ORFS writes it with
  `-remove_cells [find_physical_only_masters]`. The PDK has no tap cells and
  no decap was used.
- Both `Q_N` pins are left out of 6_final.v.

## SPEF (6_final.spef = tests/cases/path/zavsat_path.spef)
- It comes from OpenRCX (`extract_parasitics -ext_model_file
  platforms/ihp-sg13g2/rcx_patterns.rules`, corner index 0 = typical).
  `run_flow.sh` checks the RCX-0435 line in 6_report.log.
- It has 10 D_NETs: b, clk, d, n_d2, n_q1, q, rst_n and the 3 clknets.
- The file is 51 KB (2776 lines) because `*NAME_MAP` also lists all 2559
  `FILLER_*` instances. No D_NET uses them, and they are not in the .v file.
- It contains coupling caps of value 0, and "coupling" caps between pin nodes
  of two signal nets. Examples: `*14:D *15:A 0.000168562` (n_d2–n_q1) and
  `*15:B *15:A 0`. A SPEF reader has to accept both.
- Two runs with the same seed gave byte-identical 6_final.v and 6_final.spef,
  except for the `*DATE` line.

## Timing, typical corner (setup / hold worst slack)

| where | Liberty | clock | setup | hold |
| --- | --- | --- | --- | --- |
| ORFS 6_finish.rpt | platform typ lib (rev 0.1.3) | propagated | 9.65 ns | 0.26 ns |
| `flow/report_timing.tcl` (6_final.odb + 6_final.spef) | kit typ lib `sg13g2_stdcell_typ_1p20V_25C.lib` (rev 0.1.4) | propagated | 9.6379 ns | 0.2595 ns |
| `flow/sta_check.tcl` (`sta`: fixture .v + .spef + .sdc) | kit typ lib (rev 0.1.4) | ideal (the fixture SDC has no `set_propagated_clock`) | 9.6322 ns | 0.2712 ns |

- The only constrained path is ff1 → u_nand → ff2. The ports are unconstrained
  because there are no I/O delays.
- The clock tree inserts about 0.15 ns at each flop, and the skew is 0.00 ns.
- The `platforms/ihp-sg13g2` Liberty, LEF and CDL in ORFS are **not** the
  kit's files. The Liberty is rev 0.1.3 from June 2025; the kit has rev 0.1.4.
  The stdcell GDS is identical.
- `sta` reads the committed fixture **with no warning**. Its
  `report_parasitic_annotation` lists 2 unannotated drivers, `ff1/Q_N` and
  `ff2/Q_N`, which are the unconnected pins.

## DRC: clean
- Deck: the kit's `libs.tech/klayout/tech/drc/run_drc.py`, run with
  `--run_mode=deep --no_density --antenna --mp=4`.
- All rule tables ran (37 tables, including offgrid, angle, pin and the
  filler tables), plus the antenna checks. The result was 0 markers:
  "KLayout DRC Check Passed: No DRC violations detected in the layout."
- **Density off.** A separate `--density_only` run fails M1.j, M2.j, M3.j,
  M4.j, M5.j, TM1.c, TM2.c, AFil.g and GFil.g. These are minimum-density
  rules for the chip. A 140 x 140 µm block with 6 logic cells cannot meet
  them, and ORFS's density-fill step inserts no metal fill on this platform
  (6_1_fill is a copy of 5_route).
- **Pins.** The GDS has its pins on datatype 2 with labels on datatype 25, as
  `sg13g2.map` gives. No datatype had to be copied.
- The flow's detailed-route DRC report (5_route_drc.rpt) is empty.
- `--disable_extra_rules` was **not** given, so the extra `sg13g2_maximal`
  runset also ran. In all, 599 rules were executed.

## LVS: match
- Deck: the kit's `libs.tech/klayout/tech/lvs/run_lvs.py --run_mode=deep`.
- Layout: 6_final.gds.
- Schematic: openroad `write_cdl -masters <kit CDL>` of 6_final.odb, joined
  with the kit's `sg13g2_stdcell.cdl`. The unconnected Q_N pins became nets
  `_unconnected_0/1`, and no escaped names needed renaming.
- Report line: `INFO : Congratulations! Netlists match.` The summary says
  `Status | PASS`, `Outcome | Comparison mode: PASS (netlists match).`, 0
  warnings and 0 errors. It ran in strict port mode, with flag_missing_ports
  on.
- `run_lvs.py` exits 0 even on a mismatch: run on a corrupted CDL, it printed
  "ERROR : Netlists don't match" and `Status | FAIL`, and still returned rc=0. So `run_flow.sh` reads the verdict from the log and
  fails unless it is a match.

## Run times (final run, 4 cores; from /tmp/zavsat_flow/times.txt)

| step | s |
| --- | --- |
| synth (netlist copy) | 4 |
| floorplan | 2 |
| place | 4 |
| cts | 4 |
| route | 6 |
| finish (RCX, reports) | 4 |
| gds | 3 |
| timing | 1 |
| DRC | 30 |
| CDL | 0 |
| LVS | 5 |
| sta check | 0 |
| **total** | **about 63 s wall** |

Earlier runs took 63–75 s in all. DRC accounts for about half of it.
