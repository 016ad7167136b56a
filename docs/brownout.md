# Brown-out / tamper-responsive cells

What the cells must do, and every limit quoted below, is in `docs/specification.md`: the
corners and temperatures in specification section 4 (typical is the typ row for every bench),
the tamper figures in specification section 7.  `char/tamper/run.py` reads both from there.
Every measured figure on this page stands in a block written by `make docs`
(`signoff/doc_figures.py`) from the report or file it names; `make test` (`make docs-check`)
fails when a block differs from what its source gives now, and when a limit quoted here with
its value differs from the specification.

Cells: `jw_pnornand_1`, `jw_pclkbuf_1`, `jw_pdlat_1`, `jw_pdff_1` (hand CDL + `.cell`).
Like every other cell, each is written by hand twice: the symbolic cell `cells/<cell>.cell`
(layout) and the CDL `cells/<cell>.cdl` (LVS reference, benches). `make check-cell-cdl`
(`signoff/cell_vs_cdl.py`, in `make test`) checks that the two describe the same devices
(names, models, nets, w, l) and pins, and shows it failing on damaged copies
(`tests/cases/cell_vs_cdl_damage.txt`). `make vb-sweep` derives its gating-width variants from
the hand files (`char/tamper/gating_variant.py`, under build/vb_sweep/). The sizing of the
four cells, and why, is in "Sizing" below.
Characterisation: `python3 char/tamper/run.py [--jobs N] [--netlist CELL=PATH] <test>...`
(tests: threshold-spread, brownout, montecarlo, iddq, vb-sweep, check), exits non-zero on any
failed assertion; run artefacts go to `build/tamper/`.

Make targets (char/tamper/tamper.mk): `threshold-spread`, `brownout`, `montecarlo`,
`vb-sweep`, `tamper-iddq`; all run `char/tamper/run.py <test>` on the Magic R+C
**extracted** netlists `build/extract/<cell>.spice` (one single-threaded ngspice session per
corner x temperature for the transients, per corner for the DC sweeps, sessions in parallel,
cached by deck hash in `build/tamper/runs/`, or `$JW_TAMPER_BUILD/runs/`).  `--plots` (brownout)
needs matplotlib.  `vb-converge` (tests/tamper/vb_converge.py) measures VB a second way, on
slow VDD ramps, at every corner and temperature, checks the known answers of
`tests/fixtures/c-vb-converge` and `../shared/cases/c-vb-converge`, and runs the damaged benches
of `tests/cases/vb_bench_damage.txt`.

Solver settings (specification section 7).  The gating node `g` is set by picoampere currents,
so anything the simulator adds to a node of that size moves VB: ngspice's default gmin or a
shunt resistor on every node, which earlier versions of the benches carried (see `tamper_gmin`
in the specification, and "History" below).  Every tamper deck runs with gmin = `tamper_gmin`
(1e-15 S) and no other leak, and each VB is swept upward and downward, with the benches'
options and bare (no option but a 10x smaller gmin): the four agree within `vb_resolution`
(5 mV) or the point fails.  A storage-cell deck's operating point is solved without a shunt
from a starting guess (its operating point with a 1 TOhm shunt, where ngspice finds one); from
a second guess (10 GOhm) it agrees within `tamper_op_agree` (5 mV) at every node, checked at
all 15 points, and a deck whose operating point needs ngspice's 10 us pseudo-transient (no DC
solution for a node that settles in ms) fails.

## Circuit (revision 2)

Every size below is in the generated table of "Sizing"; the text says which devices and why.

Polymorphic NOR/NAND stage ("Protection Against Physical Attacks Through Self-Destructive
Polymorphic Latch", Sections II.C and IV.C): ratioed node `z`, a weak long NAND pull-up
(MPA/MPB) fed by a header of **3 series long pmos** (MPH*, gate VSS), NOR pull-down (MNA/MNB)
in series with the **gating NMOS** MNG2 (longer than the minimum), `z` -> 2 inverters -> output.

Gating node `g` (one generator per latch): a divider of **two threshold drops** (MNG40, MNG3:
long, weak diode NMOS) from VDD to `g`, and a **strong** 2-diode stack to VSS (MNL0*, MNL1*, 4
fingers each), plus the pmos coupling capacitor MPC (g <-> VDD) so `g` follows a fast supply
drop.

Why this reference (corner and temperature spread): a chain of threshold drops puts VB at a
sum of Vt, with the tempco of that sum.  Here both halves of the divider run in weak inversion
at VB and the top devices are far weaker (W/L) than the bottom ones: the top drop carries an
extra n*kT/q*ln(ratio) term that grows with T, so g/VDD falls with temperature and cancels most
of the Vt tempco of the gating NMOS; the length of the gating NMOS centres VB.  Corner spread
(ss vs ff) is also reduced because the divider ratio, not a Vt sum, sets g.

Latch (deterministic destruction): **designed asymmetry** — the Q stage (1) has a shorter
gating NMOS than the Q_N stage (2: higher VB), and the Q stage's first buffer inverter has a
long nmos (slower).  Falling supply: between VB1 and VB2 the latch is forced to Q=0 (stage 2 is
NAND: Q_N=1), below VB1 Q=Q_N=1.  Rising supply / end of a dip: stage 1 becomes NOR first and
wins the race, so the latch always resolves to **Q=0, Q_N=1**, independent of the old data.
Each stage has its own pull-up header: with a shared header the fighting stage pulled the other
stage's high `z` below VDD and its buffer drew crowbar current.

Flop: master (row 0, GATE=!CLK) + slave (row 1, GATE=CLK), double height.  The slave's gating
node `gs` carries a second coupling finger MPCsx beside MPCs: its route across the
double-height cell adds capacitance to VSS, which weakened the MPC coupling so that on a slow
falling ramp at mos_ss -40 C (divider current ~pA) `gs` lagged and the flop tripped later than
the latch.  MPCs is the template's widest pmos, hence a second finger rather than a wider MPCs.

Clock buffer (revision 3): the gating is taken out of the clock path.  Same gating node g
(divider + MPC) as the storage cells; an A-independent **sense stage** (header MPH0..2 + MPW vs
MNG2, node s) drives `en = !s`; `X = A & en` (static NAND2 + 2-finger inverter).  Two additions
give upward hysteresis:

```
 VDD --MPH0-MPH1-MPH2--MPW--+-- s --[inv]-- en --+--[NAND2]--[inv x2]-- X
 VDD --MPK0-MPK1-MPK2-MPK3--+  (gate en)         |      A --+
                            |                    |
                         MNG2 (gate g)       MNC_0..3: nmos, gate en, channel on g
                            |
                           VSS
```

* MPK0..3: pmos keeper on s (4 in series, gate en): on only once tripped (en = 0), so it
  raises the release point and leaves the falling threshold alone.  Its gate is en, not X, so
  the clock (A) does not toggle it.
* MNC_0..3: nmos capacitor, gate en, source/drain on g: when the stage trips, en falls and the
  channel charge kicks g down.  At -40 C the divider carries picoamperes at VB (ss), so the
  kick is not undone on a `ramp_time` ramp; this cancels the overshoot of g that MPC causes on
  a rising supply (g clamped by the bottom diodes at C*dV/dt, far above its static current),
  which let the buffer release X below VB.  At 125 C the kick decays within the ramp and the
  keeper sets the release point.
A keeper alone (gated by X, on z) was tried first on the CDL: its hysteresis grows with
temperature while the dynamic error shrinks with it, so no size works for both; the kick
capacitor fixes the cold side.

## Sizing (the values in the hand-written cell files)

Devices of the four cells grouped by family (the leading capitals of the CDL name), with their
size and their count in each cell (hv devices, w per finger):

<!-- figures: cdl-sizes jw_pnornand_1 jw_pclkbuf_1 jw_pdlat_1 jw_pdff_1 -->
*Written by `make docs` from cells/<cell>.cdl (hand CDL).*

| devices | model | w [um] | l [um] | jw_pnornand_1 | jw_pclkbuf_1 | jw_pdlat_1 | jw_pdff_1 |
|---|---|---|---|---|---|---|---|
| MNA* | nmos | 0.50 | 0.45 | 1 |  | 2 | 4 |
| MNB* | nmos | 0.50 | 0.45 | 1 |  | 2 | 4 |
| MNC* | nmos | 0.43 | 3.40 |  | 4 |  |  |
| MNG* | nmos | 0.30 | 1.00 | 1 | 1 | 1 | 2 |
| MNG* | nmos | 0.30 | 1.20 |  |  | 1 | 2 |
| MNG* | nmos | 0.30 | 3.40 | 2 | 2 | 2 | 4 |
| MNI* | nmos | 0.30 | 0.45 | 2 |  | 3 | 6 |
| MNI* | nmos | 0.30 | 0.90 |  |  | 1 | 2 |
| MNIC* | nmos | 0.30 | 0.45 |  |  |  | 1 |
| MNID* | nmos | 0.30 | 0.45 |  |  | 1 | 1 |
| MNIE* | nmos | 0.30 | 0.45 |  | 1 |  |  |
| MNIG* | nmos | 0.30 | 0.45 |  |  | 1 | 2 |
| MNIX* | nmos | 0.50 | 0.45 |  | 2 |  |  |
| MNL* | nmos | 0.52 | 0.45 | 8 | 8 | 8 | 16 |
| MNR* | nmos | 0.30 | 0.45 |  |  | 2 | 4 |
| MNS* | nmos | 0.30 | 0.45 |  |  | 2 | 4 |
| MNX* | nmos | 0.50 | 0.45 |  | 2 |  |  |
| MPA* | pmos | 0.30 | 3.40 | 1 |  | 2 | 4 |
| MPB* | pmos | 0.30 | 3.40 | 1 |  | 2 | 4 |
| MPC* | pmos | 0.86 | 1.70 |  |  |  | 1 |
| MPC* | pmos | 0.86 | 3.40 | 1 | 1 | 1 | 2 |
| MPH* | pmos | 0.30 | 3.40 | 3 | 3 | 6 | 12 |
| MPI* | pmos | 0.30 | 0.40 | 1 |  | 2 | 4 |
| MPI* | pmos | 0.86 | 0.40 | 1 |  | 2 | 4 |
| MPIC* | pmos | 0.50 | 0.40 |  |  |  | 1 |
| MPID* | pmos | 0.50 | 0.40 |  |  | 1 | 1 |
| MPIE* | pmos | 0.50 | 0.40 |  | 1 |  |  |
| MPIG* | pmos | 0.50 | 0.40 |  |  | 1 | 2 |
| MPIX* | pmos | 0.86 | 0.40 |  | 2 |  |  |
| MPK* | pmos | 0.30 | 3.00 |  | 4 |  |  |
| MPR* | pmos | 0.86 | 0.40 |  |  | 2 | 4 |
| MPS* | pmos | 0.86 | 0.40 |  |  | 2 | 4 |
| MPW* | pmos | 0.30 | 3.40 |  | 1 |  |  |
| MPX* | pmos | 0.50 | 0.40 |  | 2 |  |  |
<!-- end figures -->

Why:

| devices | part | why |
|---|---|---|
| MNG* (l 1.00 / 1.20) | gating NMOS, one per stage | sets VB with the divider; its length centres VB; the longer Q_N-stage device gives the designed asymmetry (recovery to Q=0) |
| MNG* (long, 2 in series) | threshold drops MNG4*, MNG3* | weak top of the gating-node divider: its kT/q term cancels the gating NMOS's Vt tempco |
| MNL* | gating-node leak, 2 diodes in series x 4 fingers | strong bottom of the divider |
| MPC* | coupling capacitor (and the flop slave's extra finger MPCsx) | g follows a fast supply dip |
| MPA*, MPB* | NAND pull-up | weak, so the NOR pull-down wins above VB |
| MPH* (gate VSS) | pull-up header, 3 in series, one per stage | sets the static current; a shared header let the fighting stage drag the other stage's high z down |
| MNA*, MNB* | NOR pull-down | |
| MNI*, MPI* | output buffer, 2 inverters per stage | the slow (long nmos) Q-stage buffer lets Q_N rise first on recovery |
| MNC* | clock gate sense capacitor (jw_pclkbuf_1; gate en, channel g) | couples g to the supply only while en = 1 (hysteresis on the rising supply) |
| MPK* | clock gate keeper (jw_pclkbuf_1; gate en, in series) | holds s high once tripped |

A change of sizing is made in both hand files (the check above keeps them together), then
`make` regenerates layout, extraction, benches and views, and `make docs` the table.

## Measured (extracted layout, cornerMOShv.lib)

The figures blocks below are written by `make docs` from the reports the make targets write on
the Magic R+C extracted netlists (`build/extract/<cell>.spice`); `make docs-check` compares them
with those reports.  The verdicts are the targets' own (each exits non-zero on a failed
assertion); `reports/unmet.md` lists what is not met.

### Threshold VB (`make threshold-spread`)

VB = highest VDD at which Y of the extracted jw_pnornand_1 (A=1, B=0) is at or above VDD/2 on
a DC sweep of VDD (5 mV steps, interpolated); every cornerMOShv corner of the corner table at
each of the tamper temperatures (specification section 4), swept upward and downward, with the
benches' options and bare.  Retention and destruction of the latch and the flop at every point.

<!-- figures: vb-spread -->
*Written by `make docs` from reports/threshold_spread.md (`make threshold-spread`).*

| corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| mos_tt | 2.447 | 2.367 | 2.178 |
| mos_ss | 2.527 | 2.443 | 2.232 |
| mos_ff | 2.348 | 2.278 | 2.157 |
| mos_sf | 2.523 | 2.447 | 2.252 |
| mos_fs | 2.362 | 2.282 | 2.107 |

- typical (mos_tt, 25 C): **2.367 V**
- range 2.107 .. 2.527 V (spread 420 mV) over 15 corner x temperature points
- margins: 457 mV above `vb_min` (1.65 V), 473 mV below `vb_max` (3 V)
- largest difference of the four sweeps of a point: 0.04 mV (`vb_resolution` (5 mV))
- retention at `vb_max` and destruction at `vb_min`, jw_pdlat_1 and jw_pdff_1, both data values, every point: all 120 cases pass
<!-- end figures -->

The same VB measured a second way, on slow VDD ramps (3.3 -> 1.65 V and back in 200 ms, no DC
solution; `make vb-converge`):

<!-- figures: vb-ramps -->
*Written by `make docs` from reports/vb_converge.md (`make vb-converge`).*

- slow VDD ramps against the bench, 15 points x 4 ramps: within 2.1 mV (worst mos_tt -40 C, up, default options); 15 of 15 points pass
<!-- end figures -->

**Chosen threshold: the typical VB above**, centred in the window of specification section 7
(`vb_min` (1.65 V) .. `vb_max` (3.0 V)) so that corners, temperature and mismatch (Monte Carlo,
below) all fit with margin on both sides.

VB vs gating width (`make vb-sweep`, every point generated and extracted; both gating devices,
MNG2 and MNG3, sized together):

<!-- figures: vb-sweep -->
*Written by `make docs` from reports/vb_sweep.md (`make vb-sweep`).*

- VB (mos_tt, 25 C): 2.367 V at W = 0.30 um, 1.957 V at W = 1.04 um (10 widths)
- VB = a + b/W: a = 1.806 V, b = 0.174 V um (rms 11 mV); a straight line: rms 34 mV
<!-- end figures -->

VB falls with the width and follows a + b/W better than a straight line, unlike the near-linear
45 nm relation of "Protection Against Physical Attacks Through Self-Destructive Polymorphic
Latch", Section IV.F.  The shipped width (the smallest of the sweep) gives the highest VB of the
sweep, which is what centres it in the window; wider gating would move VB towards `vb_min`.

### Brown-out benches (`make brownout`)

Extracted latch, flop and clock buffer at mos_tt and mos_ss, each at the tamper temperatures
(specification section 4); the slow ramp (down to `dip_level` over `ramp_time` and back) and
the dip (to `dip_level` for `dip_width`), specification section 7.  Reaction = time from VDD
crossing VB to Q and Q_N both above `function_high` of VDD (clock buffer: X below
`function_low` of VDD; negative = X fell before VDD reached the gate's VB).  Limits:
`ramp_reaction_max` (2 us), `dip_reaction_max` (100 ns), aim `dip_reaction_aim` (20 ns) at
mos_ss; no reaction at VDD >= `no_reaction_vdd` (3.0 V); every storage cell ends at
`recovery_state`.

<!-- figures: brownout -->
*Written by `make docs` from reports/brownout.md (`make brownout`).*

| cell | wave | corner | reaction [ns] | cases | pass | Q=0 Q_N=1 after |
|---|---|---|---|---|---|---|
| jw_pclkbuf_1 | dip | mos_ss | 40.8 .. 42.9 | 3 | 3 of 3 | - |
| jw_pclkbuf_1 | dip | mos_tt | 21.7 .. 25.5 | 3 | 3 of 3 | - |
| jw_pclkbuf_1 | ramp | mos_ss | -3079.2 .. -718.1 | 3 | 3 of 3 | - |
| jw_pclkbuf_1 | ramp | mos_tt | -2003.6 .. -657.4 | 3 | 3 of 3 | - |
| jw_pdff_1 | dip | mos_ss | 9.1 .. 13.5 | 6 | 6 of 6 | 6 of 6 |
| jw_pdff_1 | dip | mos_tt | 7.0 .. 10.7 | 6 | 6 of 6 | 6 of 6 |
| jw_pdff_1 | ramp | mos_ss | 11.1 .. 211.3 | 6 | 6 of 6 | 6 of 6 |
| jw_pdff_1 | ramp | mos_tt | 2.0 .. 270.3 | 6 | 6 of 6 | 6 of 6 |
| jw_pdlat_1 | dip | mos_ss | 11.4 .. 20.7 | 6 | 6 of 6 | 6 of 6 |
| jw_pdlat_1 | dip | mos_tt | 8.3 .. 15.4 | 6 | 6 of 6 | 6 of 6 |
| jw_pdlat_1 | ramp | mos_ss | 53.1 .. 390.9 | 6 | 6 of 6 | 6 of 6 |
| jw_pdlat_1 | ramp | mos_tt | 234.7 .. 399.6 | 6 | 6 of 6 | 6 of 6 |

- jw_pclkbuf_1 on the ramp: X stops 50 .. 237 mV above VB on the way down and is released at 2.691 .. 2.925 V on the way up
<!-- end figures -->

The clock buffer stops the clock before the storage cells trip and releases it above VB; after
a dip at -40 C the release comes several us after VDD is back (the kicked g recovers through
the picoampere divider).

### Monte Carlo (`make montecarlo`)

mos_tt_mismatch (per-device agauss delvto/factuo/dw/dl), 25 C, extracted latch,
`montecarlo_instances` (200) instances (10 per deck, 20 seeds), D alternating; required:
`montecarlo_pass` (100 %) destroyed at `montecarlo_destroy_vdd` (1.65 V) and retained at
`montecarlo_retain_vdd` (3.0 V).  For comparison, "Protection Against Physical Attacks Through
Self-Destructive Polymorphic Latch", Section V.D: 91 % destruction.  Mismatch really differs
per instance and per seed (no copy equal across seeds: reports/montecarlo.md):

<!-- figures: montecarlo -->
*Written by `make docs` from reports/montecarlo.md (`make montecarlo`).*

- 1.65 V: 200 destroyed (100.0 %) of 200 instances; flipped 0, other 0
- 3.00 V: 200 retained (100.0 %) of 200 instances; flipped 0, other 0
- VB of 50 jw_pnornand_1 copies: mean 2.376 V, sigma 50.3 mV, 2.238 .. 2.502 V
<!-- end figures -->

### Static supply current (`make tamper-iddq`)

The typ corner (specification section 4), extracted.  The Liberty leakage of the four cells is
characterized per state by `make char` and re-simulated by `make check-lib`.

<!-- figures: iddq -->
*Written by `make docs` from reports/tamper_iddq.md (`make tamper-iddq`).*

| cell | state | I(VDD) [uA] |
|---|---|---|
| jw_pdlat_1 | holding 0 (Q=0.00 Q_N=3.30) | 2.376 |
| jw_pdlat_1 | holding 1 (Q=3.30 Q_N=0.00) | 2.376 |
| jw_pdff_1 | holding 0 (Q=0.00 Q_N=3.30) | 2.463 |
| jw_pdff_1 | holding 1 (Q=3.30 Q_N=0.00) | 2.464 |
| jw_pnornand_1 | A=0 B=0 | 0.087 |
| jw_pnornand_1 | A=0 B=1 | 2.376 |
| jw_pnornand_1 | A=1 B=0 | 2.376 |
| jw_pnornand_1 | A=1 B=1 | 0.087 |
| jw_pclkbuf_1 | A=0 | 2.377 |
| jw_pclkbuf_1 | A=1 | 2.377 |

- worst holding current 2.464 uA per bit: `holding_current_max` (20 uA), `holding_current_aim` (1 uA)
<!-- end figures -->

### Area (views/lef/jolt_warden.lef)

<!-- figures: lef-area jw_pnornand_1 jw_pclkbuf_1 jw_pdlat_1 jw_pdff_1 -->
*Written by `make docs` from views/lef/jolt_warden.lef (`make library`).*

| cell | size [um] | area [um2] |
|---|---|---|
| jw_pnornand_1 | 43.20 x 3.78 | 163.3 |
| jw_pclkbuf_1 | 61.44 x 3.78 | 232.2 |
| jw_pdlat_1 | 76.80 x 3.78 | 290.3 |
| jw_pdff_1 | 84.48 x 7.56 | 638.7 |
<!-- end figures -->

## Run time

`reports/ci_time.md` (written by `.ci/run` on every run) has the wall and CPU time of every
stage, the tamper proofs among them; `reports/char_time.md` that of the characterization.
Every ngspice session runs single-threaded (`set num_threads=1`); sessions run in parallel
(`--jobs`, default = CPU count), one per corner x temperature (x wave / seed deck), cached by
deck hash.  A transient that ends in "timestep too small" is rerun automatically with the max
step / 4.  No required check was dropped for time: every corner and temperature of
specification sections 4 and 7, and `montecarlo_instances` (200) instances per level.

## Open problems

* Static current: above `holding_current_aim` (1 uA) (measured above); the aim needs a longer
  header stack (area) or a sub-threshold-biased pull-up with its own VB re-centring.  The
  static current falls roughly as 1 / (header devices + 1), and a weaker pull-up lowers VB and
  slows the reaction (z is charged by the pull-up).
* Dip reaction at mos_ss: the latch's worst and the clock buffer's are above
  `dip_reaction_aim` (20 ns) (measured above; reports/unmet.md).
* Clock buffer (revision 3): area (8 extra long-device columns over revision 2); after a dip at
  -40 C the clock restarts several us after VDD is back.

## History (earlier revisions and benches; not rerun)

These figures were measured once, by scratch benches on earlier revisions of the cells or of
the benches, and are kept for the design record only; no current target gives them.

* Revision 1 had 3 short drops and a shared 1-pmos header; the trade-off, pre-layout VB from
  the CDL at 27 C with the old benches' 1 TOhm shunt on every node (which raised the -40 C
  points by up to 100 mV):

  | variant | VB mos_tt | VB range corners x T | Iddq latch |
  |---|---|---|---|
  | rev 1: 3 short drops, shared 1-pmos header | 2.25 | 1.72..2.98 | 4.57 uA |
  | 3 long drops, strong leak (4 fingers) | 2.90 | 2.46..3.20 (fails 3.0) | - |
  | 2 long drops, lg=0.45, 1-pmos header | 2.26 | 1.92..2.51 | ~4.6 uA (split headers) |
  | 2 long drops, 3-pmos header, lg=0.8 | 2.29 | 2.03..2.46 | 2.4 uA |
  | 2 long drops, 3-pmos header, lg=1.0 (chosen) | 2.37 | 2.11..2.53 | 2.4 uA |
  | 2 long drops, 2 leak fingers, lg=1.0 | 2.29 | 1.97..2.47 | ~2.4 uA |

* With the 1 TOhm shunt, the slow-ramp reaction at mos_ss -40 C was 1.16 us (latch) and
  0.47 us (flop), and 2.6 us for the flop before its slave got MPCsx: the shunt's leak on g,
  not the cell.
* The clock buffer before revision 3 released X up to 220 mV below VB on the slow rising ramp
  (mos_ss -40 C, with the shunt): on a rising ramp MPC pushes about 100x the divider current
  into g at -40 C, so g overshoots and the gating NMOS turns on early.  A keeper alone (3 pmos)
  released 112 mV below VB at ss -40 C but 684 mV above at tt 125 C.  On 1 ms ramps (with the
  shunt) revision 3 fell 27..52 mV above VB and was released at 2.641..2.985 V.
