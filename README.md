# Zavsat

A supply- and temperature-scaling delay calculator for IHP SG13G2 sequential cells,
built from device fits. It explains how a flop's CK->Q delay moves with VDD and
temperature from transistor physics (threshold, mobility, velocity saturation) and
writes one Liberty file per named use corner. Every number comes from this project's
own ngspice runs on the kit at `$PDK_ROOT/ihp-sg13g2`.

This release characterises the six sequential cells of the mission at the use corner
`sensor_0p90V_m40C` (mos_tt, 0.90 V, -40 C), every arc through the scaling calculator:
the flops `sg13g2_dfrbp_1`, `sg13g2_dfrbp_2` and the scan flop `sg13g2_sdfbbp_1` (CLK->Q and
CLK->Q_N, rising_edge), the latches `sg13g2_dlhq_1` (GATE->Q rising_edge, D->Q) and
`sg13g2_dllrq_1` (GATE_N->Q falling_edge, D->Q), and the integrated clock gate `sg13g2_slgcp_1`
(CLK->GCLK, with its GATE and SCE setup and hold), each rise and fall with their transitions,
from device sweep to a Liberty file that OpenSTA and Yosys read, checked on a routed
flop-to-flop path. An arc whose model misses an accuracy gate is left out of the file:
today sg13g2_dfrbp_2's CLK->Q_N and the clock gate's CLK->GCLK, and so the clock gate
(UNMET.md names each with its measured error). What is not met or not built is in UNMET.md.

## Set-up on a fresh machine: two commands

```
scripts/zavsat run     # the main job on the embedded default (the library at sensor_0p90V_m40C)
bash .ci/run           # installs what it uses and passes the tests
```

Both make `.venv` (Python >= 3.11) and install numpy, scipy, lmfit, pandas, matplotlib,
tqdm (progress bars), distributed (Dask, past one machine) and pytest from PyPI. They need
ngspice, OpenSTA (`sta`), Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` and
KLayout on the machine, and the kit in `$PDK_ROOT/ihp-sg13g2`; `.ci/run` stops with a clear
error when one is missing. Every package named by the mission is served by PyPI; none was
replaced. `.ci/run` fails when it takes longer than the specification's
`limits.ci_minutes_max` (60 minutes), counted from its start (`scripts/ci_limit.sh`).

`scripts/zavsat run` writes into `build/zavsat/`: the Liberty file
`zavsat_sensor_0p90V_m40C.lib`, `devices.json` (the extraction and the fitted models),
`summary.json` (the verdict, its failed gates and the arcs left out), the report
`report_sensor_0p90V_m40C.md` and the run folders of OpenSTA, Yosys and the path deck.
- The report (at most 250 lines; its first lines name the command, the commit and the date of
  the run) holds the verdict, what is left out of the Liberty file and why, each arc's worst
  figures against their limits (anchor residual, held-out per kind, V_cross, the locus, the
  shipped typical corner), the held-out worst and RMS per arc class, the device gates, the
  readers, path and report_dcalc gates, and pointers.
- The per-entry tables are in `details_sensor_0p90V_m40C.md` beside it, not committed: the
  device tables, each table entry's middle anchor supply, the share of each kind that the input
  ramp carries at the held-out grid's slowest and fastest corners (0.70 and 1.65 V at -40 C; the
  calculator's beside the direct runs'), the temperature decomposition and the conditioning at
  V_cross, every inversion entry, and the held-out summary per arc. `heldout_summary.csv` and
  `heldout_histograms.png` hold the held-out figures per arc class and temperature.
- On the terminal it prints about 20 lines: the verdict, the failed gates, what it left out,
  the held-out worst per arc class, the report's path, whether the Liberty file reproduces the
  committed sample in `samples/`, and its ngspice runs, CPU and wall time.
It exits 1 when a gate of what it wrote fails. Golden files change only through
`scripts/zavsat bless`, which copies the Liberty file to `samples/` and the report with its
plots and held-out summary to `reports/`. `scripts/zavsat devices` prints the device extraction against the
kit spec; `scripts/zavsat bench` prints the library build's ngspice run count, CPU seconds and the
cache's replay ratio (`--csv FILE` writes the same figures as a table).

Bad input (an unknown cell, kit, corner or file, a value out of range, a broken
configuration, a failed run, a damaged cache entry) ends with one line on stderr naming
what was wrong and where (the file and line, the section and key, the corner, the run
folder that keeps the ngspice log) and exit code 2; `zavsat --debug ...` shows the
traceback. The whole configuration is validated when it loads: every corner, grid and
limit. `zavsat --help` lists the corners, cells and environment variables; `--version`
prints the version. A reader that goes away (`zavsat run | head -1`) ends the printing,
never the exit code: a run whose gates fail still exits 1. `scripts/zavsat` reinstalls the
package only when `pyproject.toml` changed.

Simulations are cached under `$ZAVSAT_CACHE` (default `~/.cache/zavsat/ngspice`),
keyed by the rendered deck and every file it includes (the kit's `.spiceinit`, its
OSDI models, `cornerMOSlv.lib` and its includes, the cell netlist): one corner can
never replay another. A damaged entry is an error naming its folder. ngspice runs
single-threaded, one run folder per job, in a process pool sized from the machine's
cores (`ZAVSAT_JOBS` overrides); the device fits run in the same kind of pool.

## Interrupts, the cache, progress and more than one machine

- Ctrl-C stops a run within 2 s: the command's SIGINT handler ends every pool worker with
  its ngspice (each worker leads a process group of its own) and every ngspice it runs
  itself, and exits 130 with one line. Completed runs stay in the cache and a partial run
  never enters it (a run folder lives under `work/` until it is complete). A rerun resumes
  from the cache (`tests/test_interrupt.py` prints the time from SIGINT to exit).
- Every file of a cache entry, its measures and its manifest included, is covered by a
  checksum: an edited number is reported as damage. `zavsat cache verify` lists damaged and
  incomplete entries; `zavsat cache clean` removes them, the failed runs and the folders of
  interrupted runs (run it when no zavsat job is running). `failed/` keeps the newest 20 runs.
- A run whose gates fail writes each failed gate as a header comment into its Liberty file,
  records the verdict and the failed gates in `summary.json`, and exits 1; `zavsat bless`
  refuses such a run (and a run without a verdict) and says why.
- Each stage that runs simulations shows a progress bar on stderr when it is a terminal
  (tqdm): stage, done/total, runs replayed from the cache. `zavsat --quiet` silences it.
- Past one machine: `zavsat --scheduler tcp://HOST:8786 run` (or `ZAVSAT_SCHEDULER`) sends
  every ngspice run to a Dask distributed scheduler; each worker runs in a run folder of its
  own and keeps results in the same cache, which must sit on a file system every worker sees
  (set `ZAVSAT_CACHE` to it). dask-jobqueue starts the workers on a batch system, e.g. Slurm:

  ```
  python - <<'PY'
  from dask_jobqueue import SLURMCluster
  cluster = SLURMCluster(cores=1, processes=1, memory="2GB", walltime="02:00:00")
  cluster.scale(jobs=32)           # 32 single-threaded workers
  print(cluster.scheduler_address) # pass it to --scheduler
  input("workers running; press Enter to stop")
  PY
  ```

  (`SGECluster` and `LSFCluster` take the same arguments.) `tests/test_distributed.py` runs
  a fixed sample on a LocalCluster of two worker processes and gets results identical to the
  local pool; `zavsat bench --distributed` prints the runs, ngspice CPU seconds and wall time
  of that sample on both.

## Pipeline

1. **Devices** (`devices/`, decks `device_sweep.sp`, `device_spec.sp`, `device_playback.sp`,
   `device_surface.sp`): sg13_lv_nmos and sg13_lv_pmos at every W x L of the specification's
   `devices.widths_um` x `devices.lengths_um`, at every `devices.temperatures_c` (-40 to 150 C;
   150 C lies outside the models' -40..125 C and is flagged), one ngspice session per device,
   geometry and temperature holding all its sweeps: Id-Vg at |VDS| = 0.05, 0.1 V and each
   supply of `devices.supplies_v`, and Na et al.'s IH (VGS = VDD, VDS = VDD/2) and IL
   (VGS = VDD/2, VDS = VDD) over the supply.
   - Extraction per point (`devices/extraction.py`): VT at maximum gm (tangent to zero
     current minus VDS/2), the steepest swing and gm/ID by central differences, IDSAT, IOFF,
     DIBL, Ieff = (IH + IL)/2 at each supply, and the drive model's fit with lmfit.
   - The drive model (`devices/physics.py`): I = W Cox vsat Vov^2/(Vov + Ec L), Ec = 2 vsat/mu_eff,
     with mu_eff = mu/(1 + theta Vov), the threshold lowered by DIBL (VT - eta VDS) and a smooth
     overdrive Vov = 2 n phi_t ln(1 + exp((VGS - VT + eta VDS)/(2 n phi_t))), n from the measured
     swing. Well above threshold this is the documents' model; near it, it falls with the
     measured swing, which the low supplies need (IL at 0.35 V is below threshold).
   - Temperature coefficients of every parameter (`devices/tempco.py`), least squares over
     every temperature in -40..125 C with their rms and worst residuals; the 150 C values are
     predicted from them and the error printed. The model used downstream (`devices/model.py`)
     is a joint fit over every temperature per W x L (VT, vsat, theta, eta linear in T; mu a
     power of T), linear in 1/W between the fitted widths, at the fitted lengths only: between
     them it is not offered (a GeometryError naming the fitted lengths), since the threshold's
     roll-off and DIBL move with L in a way the interpolation in 1/L does not follow. It states
     Ieff = (IH + IL)/2 at the grid's supplies (`DeviceModel.ieff`), what it is fitted to and what
     the calculator draws on, and its parameters; no current at another bias (IDSAT, the Id-Vg
     sweep: UNMET.md).
   - Kit spec (`devices/spec.py`): every row of `nmos_params.csv`/`pmos_params.csv` whose
     geometry is in the grid, each at its own measurement condition, gated inside min..max.
   - Playback (`devices/playback.py`): the model as behavioural sources beside the transistor
     in ngspice, fitted without W = 0.74 um, L = 0.26 um and 85 C and played back there. Two
     gates on Ieff at every supply of the grid: the points the fit never saw that the model is
     offered at (the held-out width, the held-out temperature, both together, and 150 C beyond
     the fit range) against `limits.heldout_worst_rel`, and the in-sample playback (the
     reference device at every fitted temperature) against
     `entry_checks.playback_ieff_in_sample_rel`. IDSAT, the whole Id-Vg sweep, IH and IL alone
     are reported beside them; the points at the held-out length (not offered) are played back
     with the interpolation in 1/L the model would need and reported with their miss (UNMET.md).
     `zavsat devices` exits 1 when a playback gate fails.
   - Id(VGS, VDS) surfaces (`devices/surface.py`), 0..1.70 V in 10 mV on both axes, of every
     transistor size the six cells use with the netlist's own ng/ad/as/pd/ps, at every
     temperature (`surfaces.npz`, read by `Surface.current` and `Surface.ieff`).
   - `scripts/zavsat devices [--csv FILE]` runs the whole grid and prints the tables and its
     ngspice run count and CPU seconds; it writes `devices.md`, `devices.json`, `surfaces.npz`
     and four small PNGs. CI runs the whole grid too.
2. **Calculator** (`calculator/scaling.py`): each CK->Q table entry (slew, load; cell_rise,
   cell_fall, rise_transition, fall_transition) is, in the alpha-power form,
   `ln d = a + b ln(V/Ieff_n) + c ln(V/Ieff_p) + e VT_n(T)/V + f VT_p(T)/V + g V ((T - T_mid)/100 K)^2`,
   and each transition carries one term more, the input ramp's share of the output edge:
   `+ k (slew / 1 ns) nphi ln(1 + exp((V - VT_n(T) - VT_p(T))/nphi)) / V`, k >= 0, nphi = 35 mV.
   - Ieff_n and Ieff_p are Na et al.'s (IH + IL)/2 of the arc's output stage, taken from the
     netlist by a stated rule (the nMOS and pMOS whose drain is the output pin; for
     dfrbp_1/Q: 0.74 um nMOS, 1.12 um pMOS), read from those transistors' own Id(VGS, VDS)
     surfaces and carried between and beyond the sweep temperatures by the fitted VT(T),
     mu(T) and vsat(T) (`devices/currents.py`): ln Ieff = ln M(T) + r(T), M the drive model, r
     the surfaces' residual from it at the sweep temperatures through a not-a-knot cubic spline
     in T, so d ln Ieff/dT has no step at a sweep temperature (a residual linear between them
     stepped it by up to a quarter at 1.4 V, and the locus temperatures 0, 25 and 85 C sit at
     sweeps). VT_n, VT_p are the fitted thresholds.
   - b, c >= 0 are the drive weights; e, f the threshold terms (the share of the input ramp
     and the overdrive seen while switching); exp(a) is the scale, never negative.
   - k >= 0, the transitions' ramp term: the input ramp reaches the output only while both
     devices of the stage conduct, so its share is zero below VT_n + VT_p and grows as
     (V - VT_n - VT_p)/V above; a form smooth in ln V alone cannot follow that kink (on the clock
     gate at the slow slew into the small load it missed the fall transition by 8.45 %: the main
     job at 9b530b9, 2026-12-17, before the term; +2.22 % with it at f642fe6). The delays
     keep the form above. The term moves with T through VT_n + VT_p only: it belongs to the
     threshold term of the temperature decomposition.
   - g is the second-order temperature term about the middle of the anchors' temperatures
     (T_mid = 55 C): the output stage's (IH + IL)/2 is more curved in T than the cell's delay
     at high supply (IL, at VGS = VDD/2, sits near threshold there). It belongs to the
     remainder of the temperature decomposition. The anchors must span three temperatures. A fit
     whose anchors the physical coefficients cannot meet within the held-out bound is refused:
     `predict` and `liberty` end with that error; the main job leaves the arc out of its Liberty
     file with the measured residual.
   - Anchors (`characterise/anchors.py`), each table entry its own, since each entry has its own transient
     runs; nine per entry (`heldout.max_anchor_points`), none on the held-out grid:
     1. the outer supplies of `anchors.corners`, 0.75 and 1.58 V, at -40, 55 and 150 C;
     2. a first fit of the entry's two delays (cell_rise, cell_fall) to those six anchors, in
        the calculator's own delay form, predicts each edge's crossing V_cross (delay(-40 C) =
        delay(125 C)): there the ratio of the two delays moves only about 2 to 4 % per 100 mV,
        so 30 mV asks for that ratio within about 0.5 %, and the fit of the outer supplies alone
        is least sure there;
     3. the middle supply, at the same three temperatures, goes to the mean of the edges'
        predicted crossings, kept within `anchors.middle_range_v` (0.85..1.50 V), on a 5 mV
        grid and at least 10 mV from every held-out supply (`anchors.middle_clearance_v`; the
        nearest such supply, the lower on a tie); 1.14 V where no edge crosses in 0.70..1.65 V.
     The report shows each entry's middle supply ("Every sequential arc"); the build refuses an
     anchor that lands on a held-out point.
   - Held out: the specification's whole grid `[heldout]` (9 supplies x 6 temperatures, 150 C
     flagged), every table point of every kind, run by the independent deck (`seq_ckq_check.sp`:
     PWL stimuli, waveforms written out, measured in numpy by `sim/measure.py`). One gate per arc
     and kind; `heldout_summary.csv` (worst and RMS per arc class, kind and temperature) and
     `heldout_histograms.png` (a row of four per arc class: flop CK->Q, flop CK->Q_N, latch
     enable->Q, latch D->Q, clock gate CLK->GCLK, each kind pooled over the class's arcs) beside
     the Liberty file. The main job runs every (VDD, T) of the
     grid on the whole 2x2 table of this release (slews 0.0186, 0.0966 ns x loads 0.001,
     0.0234 pF), on every arc; CI runs every (VDD, T) on the fixed entry of
     `heldout_sweep.ci_entries` (slew 0.0966 ns, load 0.001 pF) on every arc the calculator
     builds (`heldout_sweep.ci_arcs` names all eleven), so every arc CI writes into a Liberty
     file has its held-out gates there; an arc written without its four fails the run
     (`mainjob.ungated_arcs`). Every entry the gate asks for must have a finite reference
     value: a missing one fails the gate.
   - `scripts/zavsat predict --cell CELL [--arc CLK->Q] --vdd V --temp T [--json]` prints the
     calculator's tables at any accepted point with the extrapolation flag, from the models
     saved as `build/zavsat/calculator_<cell>*.json` (each saved model, and `devices.json`,
     carries a sha256 of its content and the provenance it was built from: the commit, the kit,
     the netlist's hash, the configuration's hash; an edited or damaged file is an error naming
     it, exit 2, `saved.py`) (no ngspice; rebuilt through the
     simulation cache when missing, only the named arc with `--arc`).
     `scripts/zavsat liberty --vdd V --temp T --out FILE [--cell CELL]` writes a Liberty file
     at an ad-hoc corner named from V and T. It writes every arc of the cells asked for and runs
     no accuracy gate of its own: the arcs the main job left out (its report and `summary.json`
     name them) are written there too.
   - `--netlist FILE` (predict, liberty) characterises each cell asked for that FILE defines
     (a `.subckt` of the cell's name, e.g. one extracted from its layout) from FILE instead of the
     kit's netlist: its anchors, its output stage and its transistors' surfaces. The definition
     goes into each deck under a name of its own, so the cache key carries it; a saved calculator
     records the netlist it was built from (sha256) and one built from another is refused. The
     independent reference always reads the kit's netlist.
   - Transients run at a 2 ps maximum step, chosen by a convergence test on a fixed sample
     (0.70 V/150 C and 1.65 V/-40 C, every table point) against a 0.5 ps run, within
     `transient.convergence_delay_rel` (0.1 %; `tests/test_transient.py` prints the worst
     difference). `scripts/zavsat bench --steps` prints the runs and CPU seconds of the anchors
     and the held-out grid at 1 ps and at 2 ps, and their ratio.
   - The direct decks run as stored-state edges (`sim/stored_state.py`, `sim/decks/*_state.sp`, chosen
     per kind of deck by `arcs.STORED_STATE`): one ngspice session per (VDD, T, input slew)
     runs the full stimulus once at a variable step (`trtol` 0.2, `chgtol` 1e-16) and the
     largest load, reads every node of the cell 50 ps before each measured edge, and then runs
     each measured edge alone at the 2 ps step from that state (`.ic` on every node, the deck's
     own `alterparam` and `reset`) at every load, stopped by `stop when` once the output is 90 %
     across (the combinational deck settles at each load: a slow corner's output still moves a
     period after its edge). The output must be at rest when a state is read (it moves at most
     0.1 % of VDD in the 50 ps before): the loads of a session where it is not run again with the
     full stimulus (`stored_state.FALLBACKS` counts them; none on the configured grid, some at
     the larger 7x7 loads, whose transitions the 4 ns period does not hold). `tests/test_stored_state.py` holds them to the full-stimulus decks at the same
     step on a fixed sample (0.70 V/150 C and 1.65 V/-40 C, one arc of each kind of deck, the
     configured slews and loads and the shipped 7x7 tables' largest slew, 2.5074 ns, at a 20 ns
     period): every delay within 0.1 %, every transition within 0.15 ps.
     `scripts/zavsat bench --stored-state` prints the CPU seconds per table point both ways and
     their ratio per kind of deck. The independent reference keeps the full stimulus. A
     period that cannot hold four ramps and the lead is refused (4 ns holds ramps up to
     0.975 ns, slews up to 0.585 ns).
3. **Temperature inversion** (`calculator/inversion.py`): for each arc, edge and table entry, the
   supply where the delay's temperature dependence changes sign, the lowest in the accepted
   0.70..1.65 V ("none" is an answer, and both sides must give it):
   - V_cross, where delay(-40 C) = delay(125 C) (`inversion.pair_c`), and the locus V_inv(T)
     at 0, 25 and 85 C (`inversion.local_c`), where the central difference
     delay(T + 10 C) - delay(T - 10 C) changes sign.
   - The calculator's supplies: a 5 mV scan of its prediction, refined by Brent's method.
   - The direct sweep: the independent reference's deck on the specification's held-out
     supplies at every temperature it needs, then the first bracket narrowed to 2 mV
     (`inversion.supply_tolerance_v`): each round probes two supplies 2 mV apart around the
     secant estimate of the root (around the midpoint once two rounds in a row have not halved
     the bracket; a bracket up to 4 mV wide is halved), all brackets of a round in parallel, and
     the supply is interpolated in the final bracket (`inversion.probes`, `inversion.narrow`;
     `tests/test_inversion.py` puts the root at each end and in the middle of a bracket, on a
     straight, a curved and a steep function). Gate: each supply within 30 mV of the direct one
     (`limits.inversion_supply_v`), one gate for V_cross and one for the locus, per arc.
   - The conditioning, beside each supply: its sensitivity d ln(delay(T1)/delay(T2))/dV there
     (% per 100 mV; the calculator's at its supply, the direct sweep's over the held-out
     supplies bracketing its root) and the supply error that a 0.5 % error of that ratio
     causes at the calculator's sensitivity; in the report's tables and in `zavsat inversion
     --json` (`v_cross_conditioning`, `v_inv_conditioning`). A locus supply, defined by a ratio
     over 20 K, is far less well conditioned than V_cross, over 165 K.
   - The terms: d ln(delay)/dT (%/K) from the calculator, split into the threshold term
     (through dVT/dT of the output stage's transistors, in their drive currents and in the
     threshold terms), the mobility term (through d ln mu/dT in the drive currents) and the
     remainder (saturation velocity, mobility degradation, swing, DIBL, and what the measured
     currents hold beyond the drive model); they add up to the total. Each is averaged over
     the temperatures that define its supply (-40..125 C for V_cross, T +- 10 C for V_inv(T)),
     so their total, the mean slope, is zero there: the table shows how the threshold and
     mobility terms cancel and what the remainder adds.
   - Every arc with a calculator is swept. The main job (`zavsat run`) sweeps every entry of
     every arc, V_cross and the locus at every `inversion.local_c`; CI sweeps V_cross of every
     arc, both edges, on the fixed entry of `inversion_sweep.ci_entries` (slew 0.0966 ns, load
     0.001 pF), the locus at `inversion_sweep.ci_local_c` (25 C) on one arc of each kind of
     cell (`inversion_sweep.ci_locus_arcs`; the configuration refuses a sample without one), and
     the locus of each arc that UNMET.md leaves out for a locus miss at the temperature where it
     misses (`inversion_sweep.ci_locus_misses`; empty at this release: the clock gate, the one
     arc left out, misses at 25 C too, where `ci_locus_arcs` sweeps it), so that CI leaves out
     what the main job does.
   - `scripts/zavsat inversion --cell CELL [--arc REL->PIN] [--json] [--entries all|ci]`
     prints all of it for every arc of the cell and writes
     `inversion_<cell>[__<pin>__<related pin>].json` and the locus plots; `zavsat run` adds the
     same section for every arc, and `inversion_locus.png` (the lead flop's arc) to its report. A
     temperature outside -40..125 C is flagged in every output (here, in `predict`, `liberty`,
     the held-out grid's 150 C rows).
   - The latches and the clock gate (`arcs.level_arcs`, `library.level_arcs`) go through the same
     calculator, anchors and held-out gate, with the same output-stage rule (for dlhq_1/Q,
     dllrq_1/Q and slgcp_1/GCLK: 0.74 um nMOS, 1.12 um pMOS). A latch's enable->Q is its "CK->Q":
     D changes while the latch is closed and the enable then opens it (Q rises at the first
     opening, falls at the second; deck `seq_latch.sp`); D->Q runs with the latch held open and
     CLK->GCLK with GATE = 1, SCE = 0 (deck `comb_arc.sp`). No class has a wider held-out
     bound (`[wider_bounds]` is empty; one would need its measured reason and at most twice the
     specification's): the clock gate's transitions, where the clock's ramp reaches GCLK through
     a single NAND stage, meet 5 % with the ramp term (held-out worst +2.31 % rise, +2.22 % fall,
     the main job at f642fe6, 2026-12-17).
4. **Liberty** (`liberty/writer.py`): operating_conditions, voltage_map, pg_pin with each pin's
   related_power_pin and related_ground_pin, the ff group (next_state, clocked_on, clear,
   preset, clear_preset_var1/2), functions (Q "IQ", Q_N "IQN"), related_pin, timing_type,
   timing_sense, thresholds, derate and units as the shipped header writes them; area and
   cell_footprint from the cell's layout (the LEF's SIZE; the footprint is the cell's name
   without its library prefix and drive strength). The path's other cells (sg13g2_nand2_1,
   the sg13g2_buf_4 clock buffers CTS inserted, and sg13g2_inv_1 for abc) are characterised
   directly at the use corner into the same file.
   - **What is written** (`library.write_library`, `mainjob.left_out_arcs`): the Liberty file is
     written once every arc's accuracy gates are known. An arc whose held-out gate (any class)
     or inversion gate (V_cross or the locus) fails, or whose anchor fit is refused, or whose
     shipped-table gates fail, is left out; a cell whose every delay arc is left out goes with
     them. The report's section "Left out of the Liberty file" names each with the
     gates it missed, `summary.json` lists them, and the file carries a comment naming each.
     The verdict is every gate of what was written (held-out and inversion of the arcs written,
     the entry checks, the readers, report_dcalc, the path, the device gates); `tests/test_unmet.py`
     checks that what CI leaves out is exactly what UNMET.md names.
   - Every flop arc (`library.flop_arcs`): anchors and a calculator per CK->output arc, Q and
     Q_N each run with the other output open. The scan flop is run through D with SCE = 0
     and through SCD with SCE = 1; where the two paths' anchors differ by more than the
     held-out tolerance (5 %), judged both ways (the larger over the smaller, `library.paths_merge`),
     both appear as timing groups with `when`/`sdf_cond`, otherwise the D path stands for both
     (`tests/test_flops.py` prints the difference; on sdfbbp_1 the D path stands for both). A
     merged arc's table is held to the SCD path's own runs too, at every held-out point of the
     job's sample (`library.check_merged_paths`: four gates, in the verdict; a miss leaves the arc
     out).
   - Every arc of every cell written is checked in CI against the independent reference at the
     use corner, on every table entry (the entry checks). What each cell must carry (its arcs,
     timing types, the functions of its outputs) comes from the project's own arc list and the
     cell's simulated behaviour (`entries.expected_arcs`), never from the file: a missing timing
     group, timing_sense, timing_type, related_pin or function fails its check, and only the
     arcs the run left out may be absent.
   - The ff group and the functions are checked by a simulated sequence (clear, preset,
     both asserted together, capture through D and through SCD, hold with the clock idle),
     never against the table they were written from.
   - The latch group (enable, data_in, and dllrq_1's clear "!RESET_B") and Q "IQ", checked by a
     simulated sequence: the data toggling at each level of the enable (which level is transparent
     is what the sequence finds out, and so the written timing_type, rising_edge or falling_edge),
     then the clear at each level.
   - The clock gate: clock_gating_integrated_cell "latch_posedge_precontrol", the statetable
     ("CLK GATE SCE", "int_GATE"), the internal pin int_GATE with its internal_node, GCLK's
     state_function "CLK * int_GATE", and the clock_gate_clock_pin, _enable_pin, _test_pin and
     _out_pin attributes. The statetable and state_function are played against a simulated
     sequence: GATE and SCE at each combination, and GATE changing both ways while CLK is high.
     While the clock gate is left out of the main job's file, `tests/test_latches.py` writes
     every characterised cell with the same writer and checks the clock gate's groups, entries,
     Yosys mapping and OpenSTA clock-gating checks there.
   - The clock gate's GATE and SCE carry setup_rising and hold_rising groups related to CLK
     (`characterise/constraints.py`, deck `icg_constraint.sp`), characterised directly at the use corner by
     bisection to 1 ps with both ramps at the table's first slew into its first load, each a
     scalar rise_constraint and fall_constraint. A whole pulse must pass when the enable is
     captured high (GCLK within 1.10 x its nominal delay and high until CLK falls), GCLK must stay
     below 10 % of VDD when it is captured low (`tests/test_constraints.py` prints the four).
     They are what OpenSTA needs to time the clock gate's enable as a clock-gating check.
   - `report_dcalc` on every arc: a netlist instantiates every written cell, each input
     driven at an off-grid slew and each output loaded at an off-grid load
     (`mainjob.DCALC_SLEWS_NS`, `DCALC_LOADS_PF`); every arc edge OpenSTA computes is
     compared with the calculator's own number (a directly characterised cell's table)
     within `dcalc_vs_calculator_rel`.
   - Yosys reads the library and maps the check design (`data/yosys/zavsat_map_check.v`, read
     with read_slang, whose always_latch is a latch by intent) onto it alone: its flops onto a
     written flop and its latch onto sg13g2_dlhq_1 (dfflibmap), and, where the clock gate is
     written, `clockgate -liberty` puts sg13g2_slgcp_1 (SCE tied low) on the clock of its
     register with an enable. dfflibmap cannot match a scan mux's next_state, so the scan flop
     is read but never mapped.
   - OpenSTA recognises a written clock gate: on a netlist where it gates a flop's clock and
     another flop drives its GATE, report_checks times icg/GATE as a "clock gating-check
     end-point" with the library's setup (max) and hold (min) time (`sta.clock_gating_checks`,
     `signoff/tcl/clock_gating.tcl`); without the setup and hold groups it finds no such check (a test).
5. **Checks**: every entry type against the independent reference (`reference/`, `liberty/entries.py`);
   OpenSTA reads every file with no warning, report_dcalc against the calculator, the
   routed path (`tests/cases/path`, made by `flow/run_flow.sh`) through
   write_path_spice and ngspice, SDF written and read back (`signoff/sta.py`,
   `signoff/path.py`, `signoff/tcl/`); Yosys maps a small design onto the written library alone (`signoff/yosys.py`); every arc
   written, at the shipped typical corner (`shipped.corners`, one of the specification's
   `[shipped_corners]`), plain netlist, against the shipped tables (`signoff/shipped.py`): each delay and
   transition table (Q_N, the latches' D->Q and the cells characterised directly included), one
   median gate and one plain-netlist bound per arc, on the shipped group's own first indices
   (a cell of twice the drive has its loads doubled) and the group of the same `when` (the
   unconditioned group for the scan flop's D path). An arc of the calculator that misses is left
   out; the directly characterised cells' median is in the verdict, their bound on UNMET.md.
   Every point compared is in `shipped_typical.csv` beside the Liberty file (arc, kind, slew,
   load, ours, shipped, their ratio).
6. **The independent reference** (`reference/`) imports nothing from the characterisation
   (`tests/test_reference.py` checks its imports): only the runner that executes ngspice, the
   kit's netlist (it reads each cell's port order off the `.subckt` line itself), the shipped
   header's thresholds (it builds its own ramps from them) and its own measurement in numpy
   (`sim/measure.py`). What it says of a cell's logic comes from simulation: timing senses from
   the output's response to each input edge, combinational functions and side inputs from a
   simulated truth table, and the flop's ff group (next_state, clear) and its Q and Q_N
   functions from a simulated sequence of clear, capture and hold with the clock idle; a latch's
   transparent level (and so its enable->Q timing_type) and its latch group from a simulated
   sequence; the clock gate's statetable from a simulated gating sequence. Its latch deck
   (`latch_check.sp`) and transparent-arc deck (`comb_check.sp`) have their own stimulus.
   The clock gate's setup and hold have a reference of their own (`reference/constraints.py`,
   deck `icg_constraint_check.sp`, the same import rule, `tests/test_constraints.py`): each
   written value v must pass at v + margin and fail at v - margin (margin = max(5 % of |v|,
   2 ps)), which catches a doubled value and a setup written as the hold.
7. **Planted faults** (`tests/faults/`, `tests/test_faults.py`, `tests/faultlib.py`): deliberate
   test bugs kept outside the product. Each is a unified diff against `src/` whose first lines
   say it is a deliberate test bug and what it breaks, or, for the netlist fault, a script a
   test applies to a copy of one cell's netlist in a run folder. A test copies `src/` to a
   temporary folder, applies the patch with `git apply` (a patch that no longer applies fails
   its test), runs the stage on the copy in a process of its own (sharing the simulation cache,
   so only runs whose decks the bug changes are new), and asserts that the named gate fails by
   value on the named arc; an error, a refused fit or a simulator failure fails the test. CI
   runs the whole fixed list on every run:
   - the Liberty writer: CK->Q rise and fall swapped on sg13g2_dfrbp_1, the time unit off by
     1000, a wrong timing_sense on sg13g2_nand2_1 A->Y (OpenSTA's arrival on the routed path
     moves too) and on sg13g2_dfrbp_1 CLK->Q, rise for fall capacitance, a latch's enable->Q
     swapped, its timing_type and its enable inverted, the clock gate's statetable inverted,
     its constraints doubled and setup written as hold: each against the entry checks;
   - the threshold temperature coefficient with its sign flipped, in the fitted model
     (device playback gate) and in a saved model read back (V_cross gate of CK->Q);
   - Ec L with L in um treated as nm (the worked value at 50 nm and the device playback gate);
   - the characterisation's stimulus, shared by the anchors and every deck that takes its
     ramps from `arcs.ramp_ns`, with a 0-100 % time of slew/1.0 (held-out gate of CK->Q);
   - the slave output inverter's length doubled (XN16 and XP16 of sg13g2_dfrbp_1, 130 nm to
     260 nm, in a netlist copy given with `--netlist`; held-out gate of CK->Q).
   The two device-model faults fail no gate of the CK->Q arc (the calculator's refit absorbs
   them): they stand on UNMET.md with their measured values, and their tests there are strict
   xfails. `pytest -rA tests/test_faults.py` prints a `FAULT` line per gate with its measured
   value and limit.
8. **Layout sign-off in CI** (`signoff/layout.py`, `tests/test_flow.py`): CI runs `flow/run_flow.sh`
   (ORFS, KLayout DRC and LVS) into a fresh folder; a DRC violation, an LVS mismatch, or a
   routed netlist or SPEF that differs from `tests/cases/path` (apart from the SPEF's date)
   fails it.

9. **Tests that fail when a figure is wrong.** The tests that start no simulator and no EDA
   tool carry the marker `unit`: `.venv/bin/python -m pytest -m unit tests` runs them alone
   (a unit test that starts ngspice, sta, yosys, openroad or klayout, or asks for the main
   job, fails: `tests/conftest.py`). Among them:
   - every worst, least or greatest value that is judged, reported or written, with the
     extreme item first and then last (`tests/test_worst.py`, `tests/test_gates.py`,
     `tests/test_verdicts.py`);
   - every interpolation against values worked out in the test from the formula with plain arithmetic, off the grid on both axes and in
     the last interval, on tables whose corners all differ; beyond a table a value is an
     error, or the stated extrapolation of `calculator/scaling.bilinear` (OpenSTA's) and
     `CellCurrents.ieff` (the drive model's curvature in T) (`tests/test_interpolation.py`);
   - every gate just past its limit on each side and of each term, with empty, NaN and
     mismatched input, a missing report section, a dcalc arc OpenSTA did not report, and one
     failing item among passing ones (`tests/test_gates.py`, `tests/test_verdicts.py`).
   `tests/test_machine_faults.py` (not unit: it runs `zavsat devices` on a small grid) puts the
   machine's faults to the CLI: two runs on one empty cache at once, a kit copy with a cut
   `cornerMOSlv.lib`, a cache on a full file system; each ends as one line naming the folder,
   exit 2, no damaged entry. `scripts/mutants.py` (not in CI) swaps max and min, argmax and
   argmin, and each interpolation's two weights, one at a time on a copy of the code, runs the
   unit tier on each and prints which mutants survive.

Limits are in `src/zavsat/data/zavsat.toml`, whose specification sections equal
`shared/spec/zavsat.toml` (`tests/test_spec.py` compares every one of them, and fails on a
section of the specification it does not compare). What is not met or not built is listed in
`UNMET.md`.

## Figures

The report of the main job, `reports/report_sensor_0p90V_m40C.md`, carries the verdict, each
arc's worst figures and every other gate with its limit, under the command, commit and date that
made it (`scripts/zavsat run`; `scripts/zavsat bless` copies it there); the per-entry figures stay
in the run folder's `details_<corner>.md`. Figures of CI's fixed sample are printed by
`bash .ci/run` (each gate's line, and the `FAULT` lines of the planted faults).

## What the main job costs

`zavsat --quiet run` at commit 0859bd2 (2026-12-17, the same code as today's but for the
report's layout), from an empty simulation cache, `ZAVSAT_JOBS=4` on an 8-core machine that a
CI run (2 jobs) and other work shared: 9,776 ngspice runs (842 of them a deck the run asked
twice, replayed), 284 ngspice CPU minutes, 82 minutes wall. Its report's cost table (every run
prints one) splits it:

| stage | what it does | runs | ngspice CPU (min) |
|---|---|---|---|
| devices: sweeps, fits, kit spec, playback, surfaces | builds the models (the playback checks them) | 334 | 2.2 |
| anchors and calculators; the cells characterised directly | builds the models | 614 | 22.4 |
| held-out runs of the independent reference, the scan flop's merged path | checks them | 2,864 | 113.0 |
| inversion: the direct sweeps of V_cross and the locus | checks them | 5,804 | 144.6 |
| the shipped typical corner, plain netlists | checks them | 64 | 1.2 |
| entry checks against the independent reference | checks them | 94 | 0.8 |
| readers, report_dcalc, the path, SDF, Yosys | checks them | 2 | 0.2 |

Building the models takes 948 runs and 25 CPU minutes; checking them 8,828 runs and 260 CPU
minutes, the direct inversion sweeps (every entry of every arc, V_cross and the locus at three
temperatures) the most. With the stored-state edges (d307497, below), the same job on that
cache simulated anew only what they change: the anchors and the directly characterised cells,
344 runs (sessions now, each holding every load of a slew) in 5.0 ngspice CPU minutes against
the 22.4 of the 614 full-stimulus runs at 0859bd2, and the shipped corner's 34 (0.3 minutes);
the independent reference's runs, held-out and inversion, are the same decks and were replayed. CI's fixed sample (`bash .ci/run` on a fresh clone of 45339bf, an empty
HOME, `ZAVSAT_JOBS=2`, the machine shared with that main job) took 2,687 s (44.8 min) in all.

## Layout

One subpackage per stage of the pipeline under `src/zavsat/`, in the order the main job runs
them:

- `sim/`: deck rendering from the templates in `sim/decks/` (strict `$$name` substitution),
  ngspice runs and their cache, waveform measurement, stored-state edges.
- `devices/`: device sweeps, extraction, temperature coefficients, the drive model, the kit
  spec, playback, the cells' Id(VGS, VDS) surfaces.
- `characterise/`: direct transistor-level runs: the arcs' decks and measures, where the
  anchors go, the clock gate's setup and hold.
- `calculator/`: the scaling model and its fit on the anchors (`scaling.py`), the held-out
  gate, temperature inversion.
- `reference/`: the independent checks, one module per kind of cell (flops, latches, clock_gate,
  combinational, pin_caps, the clock gate's constraints) on its own stimuli and function-string
  reading, sharing no code with `characterise/`.
- `liberty/`: the writer, the reader, the entry checks against the reference.
- `signoff/`: OpenSTA (the scripts in `signoff/tcl/`, fed by a generated `vars.tcl`), the path
  in ngspice, the SDC, Yosys, the shipped-corner comparison, the layout flow's DRC and LVS.
- At the top: `config.py`, `kit.py`, `libheader.py` (the shipped Liberty file's header: thresholds,
  derate, units; read by every stage), `cells.py` (cell logic), `tables.py` (what the stages pass
  on), `gates.py`, `saved.py`, `frames.py` (tables as pandas DataFrames, to CSV and Markdown),
  `figures.py`, `report.py`, `library.py` (the library at one use corner: devices -> anchors ->
  calculators -> Liberty, with the held-out check) and `mainjob.py` (the main job as its list of
  stages: `build_library`, `invert`, `compare_shipped`, `write_liberty_file`, `written_gates`,
  `check_entries`, `sign_off`, `write_reports`), `bench.py`, `cli.py`.
- `flow/`: the routed path block through OpenROAD-flow-scripts, KLayout DRC and LVS
  (`bash flow/run_flow.sh`; report in `reports/flow.md`).
- `tests/cases/`: inputs this project writes (the path fixture); `tests/fixtures/`:
  files taken from elsewhere, with their source; `tests/faults/`: the planted faults.

## Analysis choices and limits of this release

- The routed path is timed with propagated clocks (`set_propagated_clock [all_clocks]`
  after the specification's SDC): the fixture is post-CTS, and the deck that write_path_spice
  writes simulates the real clock buffers, so both sides see the same clock slew at
  ff1/CLK. The specification's timing derates (1.0, 1.0) are applied in every OpenSTA session.
- The flops and latches have no setup and hold arcs yet (next release), so ff2/D is not a
  constrained endpoint: the path ff1/CLK -> ff2/D is found with `-unconstrained`. The clock
  gate's enables have them (without them OpenSTA times no clock-gating check), as scalars at
  the table's first slew, characterised directly at each corner, not through the calculator.
- Pin capacitance: rise_capacitance (fall_capacitance) is the charge an ideal ramp of the
  table's first slew delivers from the start of its rising (falling) edge until the pin
  crosses the delay threshold, divided by that voltage step: the load a driver sees up to
  its own delay threshold. capacitance is their mean. The other inputs are held: a sequential
  cell's clear and preset inactive and the rest low; a gate's others high. The independent check
  drives the pin from its own deck and integrates the source's current in numpy, within
  `entry_checks.pin_cap_rel` (3 %); a rise for fall swap is caught on every pin where the two
  differ by more than twice that (`pytest -rA tests/test_faults.py -k capacitance`).
- Device parameters are effective values of the drive model, fitted on Na et al.'s IH
  and IL at the nine supplies, each residual relative to Ieff at its supply (the effective
  current is what a cell's delay follows). Where the channel is long the fit cannot tell
  vsat from mu (Ec L >> Vov), so vsat is held to 2e6..3e7 cm/s; the pMOS fit finds its drive
  limited by mobility degradation (theta) and puts vsat at that bound.
- LEFF (A.g1) is extracted from L = 0.13 and 0.18 um, the lengths the method names, in
  sessions beyond the grid at 27 C; WEFF (A.h1) from W = 0.15 and 10 um; BVDSS (A.f1) from a
  drain sweep to 6 V. The specification's two-point swing and DIBL are taken at fixed currents
  that the off-current of a hot narrow device can exceed; there they are not defined (nan in
  the CSV).
- The calculator's temperature dependence is anchored at three temperatures: a fault planted
  in the device models before its fit (a threshold temperature coefficient with the wrong
  sign, Ec L in the wrong unit) is absorbed by the refit and reaches no gate of a CK->Q arc,
  while the device playback gate catches it (UNMET.md).
