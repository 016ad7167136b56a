# char/ — characterization, Liberty and Verilog views

| file | role |
|---|---|
| `characterize.py` | one process, one pool of long-lived libngspice sessions running every bench of every corner (corners side by side); results `build/char/<corner>.json`, cache `build/char/cache/` |
| `spice.py` | netlist loader (hand CDL or Magic-extracted SPICE), the libngspice (ctypes) session and the session pool |
| `cells.py` | which ports are outputs, functions (Liberty syntax), sequential structure, `dont_use` |
| `liberty.py` | `views/lib/jolt_warden_{typ_3p30V_25C,slow_3p00V_125C,fast_3p60V_m40C}.lib` |
| `verilog.py` | `views/verilog/jolt_warden.v`: path delays and timing checks from the typical Liberty at the point and by the rule of specification section 6 (`verilog_slew`, `verilog_load`, `verilog_timing_rule`), checked value by value by `make verilog-timing` (`signoff/verilog_timing.py`) |
| `char.mk` | `make char`, `make char-typ`, `make char-lib`, `make char-verilog`, `make views-test`, `make verilog-timing` (and its `-selftest`) |

Needs python3 with numpy (`pip install numpy`), ngspice built with the shared
library (`libngspice.so`, found next to the `ngspice` binary or `$LIBNGSPICE`),
OpenSTA (`sta`), yosys, iverilog.

```
make char                                  # 3 corners in parallel, extracted netlists (R, C)
make char NETLIST_DIR=cells                # pre-layout, hand CDL
make char CHAR_ARGS="--cells=jw_inv_1 --force"
make char CHAR_JOBS=4                      # ngspice sessions in all (default nproc)
make views-test
```

## Corners

The built corners of `docs/specification.md` section 4 (`characterize.py` holds them in its
`CORNERS`; `make test-spec` compares the Liberty files' operating conditions with the
specification):

<!-- figures: corners -->
*Written by `make docs` from docs/specification.md section 4, the built corners.*

| corner | models | VDD | T | Liberty (views/lib/) |
|---|---|---|---|---|
| typ | `mos_tt` | 3.30 V | 25 C | jolt_warden_typ_3p30V_25C.lib |
| slow | `mos_ss` | 3.00 V | 125 C | jolt_warden_slow_3p00V_125C.lib |
| fast | `mos_ff` | 3.60 V | -40 C | jolt_warden_fast_3p60V_m40C.lib |
<!-- end figures -->

## Netlists

The cell is instantiated through the port *names* of its `.SUBCKT` line, so
extracted netlists may order ports differently. M-lines using
`sg13_hv_nmos`/`sg13_hv_pmos` become X-instances (the kit models are
subcircuits around the PSP OSDI model); `nf` is mapped to the kit's `ng`;
W/L written without a unit in um (CDL) get a `u`. R, C (and D) elements pass
through; any other device model is an error.

## Method

* Every table point is its own cell copy with its own supply, input sources
  and load, and its own circuit load + transient: copies do not share time
  steps, so a quiet copy is not re-evaluated at every step of a busy one
  (14 flop copies in one circuit took 5x the time of 14 separate runs, and
  ngspice's OpenMP did not recover it).
* Parallelism: `characterize.py` starts `--jobs` worker processes once,
  each with one libngspice session for the whole run; every copy is handed to
  whichever session is free. All (corner, cell) pairs run side by side
  (threads; sequential cells first; a deck names its own corner's models),
  and a cell's constraint search runs one chain of table points per related
  slew and direction side by side, each point bracketed around its
  predecessor's result in the chain.
* One thread per session: ngspice built with OpenMP runs 2 threads by
  default (`num_threads`, not `OMP_NUM_THREADS`), and the second spins. With
  8 parallel sessions on 8 cores that made every run 6x slower than alone (a
  3 x 3-session run took 77 min, 584 CPU-min). Every run dir's `.spiceinit`
  (here, in the tamper, storage, sizing benches and the spot check) is the
  kit's plus `set num_threads=1`: 1, 4, 6 and 8 parallel jw_pdff_1 runs then
  take 9.0, 9.1, 9.2 and 9.5 s each, so the default is one session per core.
* The kit's `.lib cornerMOShv.lib <section>` is written once per run as a flat
  include file (its `.param` lines and `.include`s, `build/char/run/<corner>/
  hv_<section>.lib`): in a long-lived libngspice session the `.lib` form
  re-reads the file for every circuit and the load time grows with each
  circuit loaded (0.07 s → 0.5 s after 200 loads).
* Simulator: gear integration (trapezoidal rings on the quiet supply
  current and corrupts the leakage subtraction of the energies),
  `reltol=1e-6`, `trtol=7`, max step = half period / 20 (delay and
  transition within 1.4 %, energy within 0.4 % of a 1 ps max-step
  reference on jw_nand2_1). Cells with clock→Q above 1 ns (the ratioed polymorphic storage
  cells) use `reltol=1e-5` (< 0.2 % delay, < 1.3 % transition error there);
  constraint searches (pass/fail decisions) use 10x the cell's reltol:
  `1e-4` on the slow cells, `1e-5` on the others (at `1e-4` jw_dfrbp_1's
  recovery at the fast corner came out 12 ps, 14 %, early).
* Conventions and indices: those of `docs/specification.md` section 5, read
  through `signoff/spec.py` (`delay_threshold`, `slew_lower_threshold`,
  `slew_upper_threshold`, `slew_index`, `load_index`, `constraint_index`,
  `capacitance_slew`, `constraint_pushout`, `constraint_glitch`,
  `leakage_converged`, `max_transition`), and stated in the Liberty header,
  each citing section 5. Inputs are linear ramps, full swing = slew / (upper
  − lower threshold).
* Combinational arcs: every sensitizing vector of the side inputs is
  simulated, the table is the worst (max) over vectors; `timing_sense` from
  the vectors (mux select: `non_unate`).
* Internal energy (pJ), `internal_power_rule`: supply energy over the
  transition window minus `C_load·VDD²` of every output that rises, minus
  the static current over the window. It is the physical value and can be
  slightly negative (input-coupled charge returned to VDD on an output fall
  of a small cell). An edge of a clock, enable or clear pin that changes no
  output is that pin's `rise_power` / `fall_power`, and the arc from the pin
  counts its energy minus the pin's for the same edge: the clock edge with
  no Q change (clock→Q), RESET_B falling with Q already 0 (RESET_B→Q clear
  arc; RESET_B rising never changes an output).
* Pin capacitance, `pin_capacitance_rule` (`CellChar.pin_caps`): charge
  delivered by the input source over its ramp (0 to 100 % of the edge) /
  VDD at `capacitance_slew`, every output at the first load index, with the other inputs (and the
  stored value) in every state; rise and fall each the largest over the
  states, `capacitance` their mean. An active-low clear pulses 1 → 0 → 1.
* Leakage, `leakage_rule` (`CellChar.solve_leakage`): per input state
  (sequential: per input state and stored Q) the static power drawn from VDD
  and from the inputs held at 1, from the DC operating point of the state;
  `cell_leakage_power` = mean over states. A sequential state is written by
  a transient, whose node voltages at its end are the `.nodeset` of the
  state's operating point (which must hold Q). Each state is solved twice,
  the second with abstol and gmin 10x smaller, at tighter tolerances in
  turn until the two agree within `leakage_converged`, or both lie within
  `leakage_floor` of 0 (a tie cell: its gate node, which only the
  diode-connected device's own current drives, sits at 0 V, and a loose
  tolerance stopped Newton at 20.8 pW there); if none does, the
  characterization stops naming cell, corner and state (both solutions are in
  `build/char/<corner>.json`: `power`, `power_check`). The DC solve runs on
  the netlist with its resistors shorted (`spice.short_resistors`): they
  carry only leakage, while the extraction's 1 mΩ resistors make the solved
  supply current a difference of node voltages near VDD, quantized at
  ulp(VDD)/R ≈ 0.4 pA — this moved jw_dfrbp_1 at 25 °C by 20–60 % and gave
  negative totals at −40 °C; with R×10⁶ instead of shorts the same values
  come out. The earlier 0.1 s transient tail is gone (the operating point
  is the DC state).
* Sequential: a probe (one copy, long period) gives clock→Q and settling
  time, which set the half period and the search range (±max(4 ns,
  1.5·t_cq)). Every constraint search ends at 1 ps or 0.1 % of the value
  (at most 40 steps).
  clock→Q 7×7 (clock slew × load) with the other output at the smallest
  load; clock-pin internal power = clock edge energy with no output change,
  subtracted from the clock→output arc energy. RESET_B→Q (`clear`) and
  →Q_N (`preset`) 7×7.
  Recovery starts from the operating point with the clear asserted (a
  clear held until it reaches its DC state: the latest release of any
  history; after a clear of a few ns, or from 0 V on every node, a node of
  the clear path is off its DC value and the release looks earlier).
  Setup / recovery / flop hold (`constraint_pushout`): smallest separation
  for which Q reaches the expected value with at most the push-out of its
  clock→Q (latch: D→Q) delay and keeps it; bisection on pass/fail: near the
  threshold clock→Q moves
  by only 0.85 ns per ns of later RESET_B release, which regula falsi on
  the push-out metric did not resolve. Flop hold: D holds the value to
  capture for the search range + 3 ramps (`hold_settle`) before the clock
  edge. Latch hold / removal (`constraint_glitch`): Q stays within the glitch
  limit of VDD; regula falsi (bisection while one end is unbounded); a 10 ps
  resolution was 3 % of jw_dfrbp_1's removal. Minimum pulse
  widths (`min_pulse_width_rule`, scalar, first slew index): the narrowest
  pulse that still captures/clears.
* `max_capacitance` (`liberty.py`, `max_capacitance_rule`): the largest load,
  up to the last load index, at which every transition table of the output
  (rise and fall, every arc, every slew row, linear in load between index
  points) stays at or below `max_transition`, computed from the values as
  written in the file; `tests/spec/compare.py` recomputes it from the file.
  The Liberty header is a comment stating each convention of section 5.
* A transient that fails (e.g. "timestep too small" at a metastable point
  of a constraint search) is run again with the max step divided by 8, then
  by 64; if it still fails, `characterize.py` stops with the cell, corner,
  bench and point and a non-zero exit. A failed run is never read as a
  result (a search would count it as a fail of the cell).
* Reproducible: the same netlists give the same Liberty, byte for byte (every
  point runs alone in one session whatever the pool's order; no date in the
  Liberty). The extracted netlists are themselves the same bytes for the
  same GDS (`signoff/extract_cell.sh`, `signoff/canon_spice.py`);
  `make views-check` rebuilds LEF, Liberty and Verilog from nothing and
  compares them with `views/`. The rebuild runs the same writers, so it
  cannot see their own faults: `make verilog-timing` reads every specify
  value of the Verilog against its Liberty entry on its own.
* Cache key: sha256 of the netlist file, bench parameters, corner, the
  cell's entry in `cells.py` and the source of `characterize.py`,
  `spice.py` and `cells.py` without its `CELLS` table (adding or editing one
  cell does not re-run the others).
* Cost: `reports/char_time.md` (written by `make char`): wall time of the
  last run, session CPU time and ngspice runs per corner and per cell.
