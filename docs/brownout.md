# Brown-out / tamper-responsive cells

What the cells must do, and every limit quoted below, is in `docs/specification.md`: the
corners and temperatures in specification section 4 (typical is the typ row, mos_tt 3.3 V
25 C, for every bench), the tamper figures in specification section 7.  `char/tamper/run.py`
reads both from there.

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
so anything the simulator adds to a node of that size moves VB: ngspice's default gmin (1e-12 S)
or a 1 TOhm `rshunt` on every node, which earlier versions of the benches carried, raised VB by
up to 100 mV (mos_ss -40 C: 2.627 V against the circuit's 2.527 V) and the width-sweep point
W = 1.04 um by 60 mV.  Every tamper deck now runs with gmin = `tamper_gmin` (1e-15 S) and no
other leak, and each VB is swept upward and downward, with the benches' options and bare (no
option but a 10x smaller gmin): the four agree within `vb_resolution` (5 mV) or the point fails.
A storage-cell deck's operating point is solved without a shunt from a starting guess (its
operating point with a 1 TOhm shunt, where ngspice finds one; the shunt's own solution is up to
1.65 V off on nodes that only leakage holds); from a second guess (10 GOhm) it agrees within
`tamper_op_agree` (5 mV; ngspice's own tolerance is 3.3 mV at 3.3 V) at every node, checked at all 15 points, and a deck whose operating point
needs ngspice's 10 us pseudo-transient (no DC solution for a node that settles in ms) fails.

## Circuit (revision 2)

Polymorphic NOR/NAND stage ("Protection Against Physical Attacks Through Self-Destructive Polymorphic Latch", Sections II.C and IV.C): ratioed node `z`, NAND pull-up
(MPA/MPB, w=0.30 l=3.40) fed by a header of **3 series long pmos** (MPH*0..2, gate VSS,
w=0.30 l=3.40), NOR pull-down (MNA/MNB w=0.50) in series with the **gating NMOS** MNG2
(w=0.30 **l=1.00**), `z` -> 2 inverters -> output.

Gating node `g` (one generator per latch): a divider of **two threshold drops**
(MNG40, MNG3: diode NMOS, w=0.30 **l=3.40**, weak) from VDD to `g`, and a **strong** 2-diode
stack to VSS (MNL0*, MNL1*: 4 fingers of w=0.52 l=0.45 each), plus the pmos coupling
capacitor MPC (g <-> VDD, w=0.86 l=3.40) so `g` follows a fast supply drop.

Why this reference (problem 1, corner/temperature spread): the old 3-drop chain put VB at
~4 Vt with ~-3.4 mV/K.  Now both halves of the divider run in weak inversion at VB and the
top devices are ~50x weaker (W/L) than the bottom ones: the top drop carries an extra
n*kT/q*ln(ratio) term that grows with T, so g/VDD falls with temperature and cancels most of
the Vt tempco of the gating NMOS; the long gating NMOS (l=1.0) centres VB.  Corner spread
(ss vs ff) is also reduced because the divider ratio, not a Vt sum, sets g.

Latch (problem 3, deterministic destruction): **designed asymmetry** — the Q stage (1) has
the shorter gating NMOS (l=1.00) than the Q_N stage (2, l=1.20: higher VB), and Q_N's first
buffer inverter has a long nmos (l=0.90, slower).  Falling supply: between VB1 and VB2 the
latch is forced to Q=0 (stage 2 is NAND: Q_N=1), below VB1 Q=Q_N=1.  Rising supply / end of a
dip: stage 1 becomes NOR first and wins the race, so the latch always resolves to
**Q=0, Q_N=1**, independent of the old data.  Each stage has its own pull-up header: with the
old shared header the fighting stage pulled the other stage's high `z` ~1 V below VDD and its
buffer drew crowbar current (that was most of the old 4.6 uA).

Flop: master (row 0, GATE=!CLK) + slave (row 1, GATE=CLK), 95 devices, double height.
The slave's gating node `gs` carries a second coupling finger MPCsx (w=0.86 l=1.70, beside
MPCs): its route across the double-height cell adds ~4.4 fF to VSS (extracted `gs` 11.8 fF vs
7.4 fF for the latch's `g`), which weakened the MPC coupling so that on a slow falling ramp at
mos_ss -40 C (divider current ~pA) `gs` stayed ~30 mV high and the flop tripped ~110 mV of VDD
later than the latch (2.6 us after VB vs 1.1 us).  0.86 um is the template's widest pmos, hence
a second finger rather than a wider MPCs.
Clock buffer (revision 3, finding 2): the gating is taken out of the clock path.  Same gating
node g (divider + MPC) as the storage cells; an A-independent **sense stage** (header MPH0..2 +
MPW vs MNG2, node s) drives `en = !s`; `X = A & en` (static NAND2 + 2-finger inverter).
Two additions give upward hysteresis:

```
 VDD --MPH0-MPH1-MPH2--MPW--+-- s --[inv]-- en --+--[NAND2]--[inv x2]-- X
 VDD --MPK0-MPK1-MPK2-MPK3--+  (gate en)         |      A --+
                            |                    |
                         MNG2 (gate g)       MNC_0..3: nmos, gate en, channel on g
                            |
                           VSS
```

* MPK0..3: pmos keeper on s (4 x w=0.30 l=3.00 in series, gate en): on only once tripped
  (en = 0), so it raises the release point and leaves the falling threshold alone.  Its gate is
  en, not X, so the clock (A) does not toggle it.
* MNC_0..3: nmos capacitor (4 x w=0.43 l=3.40), gate en, source/drain on g: when the stage trips,
  en falls and the channel charge kicks g down.  At -40 C the divider carries ~10 pA at VB
  (ss), so a kick of ~0.1..0.2 V on g is not undone on a 30 us ramp; this cancels the
  overshoot of g that MPC causes on a rising supply (g clamped by the bottom diodes at
  C*dV/dt ~ 1 nA, i.e. ~100x its static current), which was the cause of finding 2.  At 125 C the
  kick decays in ~1 us and the keeper sets the release point.
A keeper alone (gated by X, on z) was tried first on the CDL: its hysteresis grows with
temperature while the dynamic error shrinks with it (3-pmos keeper: release 112 mV below VB at
ss -40 C but 684 mV above at tt 125 C), so no size works for both; the kick cap fixes the cold side.

## Sizing (the values in the hand-written cell files)

Every polymorphic stage of the four cells uses the same sizes (um; hv devices, w per finger):

| part | devices | w | l | fingers / count | why |
|---|---|---|---|---|---|
| gating NMOS | MNG2* | 0.30 | 1.00 (latch Q_N stage 1.20) | 1 | sets VB with MNG3; long to centre VB; the longer Q_N-stage device gives the designed asymmetry (recovery to Q=0) |
| threshold drop | MNG3*, MNG4* | 0.30 | 3.40 | 2 drops in series | weak top of the gating-node divider: its kT/q term cancels the gating NMOS's Vt tempco |
| gating-node leak | MNL* | 0.52 | 0.45 | 2 diodes in series x 4 fingers | strong bottom of the divider, ~50x the top's W/L |
| coupling capacitor | MPC* | 0.86 | 3.40 | 1 | g follows a fast supply dip |
| flop slave extra capacitor | MPCsx | 0.86 | 1.70 | 1 | the slave's g route adds ~4.4 fF to VSS (double-height cell), which weakened MPC's coupling and delayed the slow-ramp reaction at -40 C |
| NAND pull-up | MPA*, MPB* | 0.30 | 3.40 | 1 | weak, so the NOR pull-down wins above VB |
| pull-up header | MPH* (gate VSS) | 0.30 | 3.40 | 3 in series, one header per stage | sets the static current (~9 uA / (3+1)); a shared header let the fighting stage drag the other stage's high z down |
| NOR pull-down | MNA*, MNB* | 0.50 | 0.45 | 1 | |
| output buffer | MNI*/MPI*, MNI*1/MPI*1 | 0.30 / 0.30, 0.30 / 0.86 | 0.45 (Q stage first inverter nmos 0.90) / 0.40 | 2 inverters | the slow Q-stage buffer lets Q_N rise first on recovery |
| clock gate sense (jw_pclkbuf_1) | MNC* (nmos capacitor, gate en, channel g) | 0.43 | 3.40 | 4 | couples g to the supply only while en = 1 (hysteresis on the rising supply) |
| clock gate keeper (jw_pclkbuf_1) | MPK* (gate en) | 0.30 | 3.00 | 4 in series | holds s high once tripped |

A change of sizing is made in both hand files (the check above keeps them together), then
`make` regenerates layout, extraction, benches and views.

## Measured (extracted layout, ngspice-45, cornerMOShv.lib)

All numbers below come from the make targets on the Magic R+C extracted netlists
(`build/extract/<cell>.spice`); the reports are in `reports/`.

### Threshold VB (`make threshold-spread`, reports/threshold_spread.md): PASS

VB = highest VDD at which Y of the extracted jw_pnornand_1 (A=1, B=0) is at or above VDD/2 on
a DC sweep of VDD (5 mV steps, interpolated); every cornerMOShv corner of the corner table at
each of the tamper temperatures (specification section 4).  Upward and downward sweeps, with
the benches' options and bare, agree within 0.1 mV at every point; slow ramps (3.3 -> 1.65 V
and back in 200 ms, `make vb-converge`) agree within 2.1 mV.

| corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| mos_tt | 2.447 | 2.367 | 2.178 |
| mos_ss | 2.527 | 2.443 | 2.232 |
| mos_ff | 2.348 | 2.278 | 2.157 |
| mos_sf | 2.523 | 2.447 | 2.252 |
| mos_fs | 2.362 | 2.282 | 2.107 |

**Chosen threshold: VB = 2.37 V (mos_tt 25 C)**, range 2.107..2.527 V (spread 420 mV) over 5
corners x 3 temperatures: margins **457 mV** above the 1.65 V destruction level (vb_min) and
**473 mV** below the 3.0 V retention level (vb_max; window of specification section 7).
Reason: centred in the window so that corners, temperature and mismatch (sigma 50 mV, below)
all fit with margin on both sides.  Latch and flop, both data values, retain at 3.0 V and reach
Q = Q_N = 1 at 1.65 V at all 15 points (vb_points; 120 cases).

VB vs gating width (`make vb-sweep`, reports/vb_sweep.md, every point generated + extracted):
VB(mos_tt, 25 C) falls from 2.367 V (W = 0.30 um, shipped) to 1.957 V (W = 1.04 um); it follows
VB = 1.81 + 0.174/W (rms 11 mV) better than a straight line (rms 34 mV), unlike the near-linear
45 nm relation of "Protection Against Physical Attacks Through Self-Destructive Polymorphic Latch", Section IV.F.  The shipped W = 0.30 um (smallest of the sweep) gives the highest VB of the
sweep, which is what centres it in the window; wider gating would move VB towards 1.65 V.

### Brown-out benches (`make brownout`, reports/brownout.md): PASS (60 of 60 rows; in `make test`)

Extracted latch, flop, clock buffer; mos_tt and mos_ss at -40/25/125 C (tamper temperatures,
specification section 4); slow ramp (3.3 -> 1.0 V in 30 us, 5 us, back in 30 us) and 200 ns dip
to 1.0 V (3 ns edges): ramp_time, dip_width, dip_level of specification section 7.

* Entering the forbidden state: **passes everywhere.**  Dip reaction (VDD crossing VB -> Q and Q_N
  > 0.9 VDD): latch 8.3..15.4 ns at mos_tt, 11.4..20.7 ns at mos_ss; flop 7.0..10.7 ns (tt),
  9.1..13.5 ns (ss).  **Worst at mos_ss: 20.7 ns** (latch, 125 C; aim 20 ns, limit 100 ns, dip
  200 ns: dip_reaction_aim, dip_reaction_max, specification section 7).  Ramp (77 mV/us): latch
  0.05..0.40 us, flop 0.002..0.27 us after VB (limit 2 us, ramp_reaction_max).  With the old
  benches' 1 TOhm shunt the latch took 1.16 us and the flop 0.47 us at mos_ss -40 C (and the
  flop 2.6 us before its slave got the coupling finger MPCsx): the shunt's leak on g, not the
  cell.
  Data kept above VB in all cases (no false trigger); every row recovers to Q = 0, Q_N = 1.
* Clock buffer (revision 3), dip: X < 0.1 VDD 21.7..25.5 ns (tt) / 40.8..42.9 ns (ss) after VDD
  crosses VB (was 34..63 ns); X stays 0 until VDD is back at 3.3 V (at -40 C the release comes
  several us after the end of the dip: the kicked g recovers through the pA divider).  Ramp:
  X stops 50..237 mV *above* VB on the way down (before the storage cells trip) and is released
  at 2.69..2.93 V on the way up, above VB everywhere.  No false trigger at VDD >= 3.0 V
  (no_reaction_vdd, specification section 7) anywhere.
* **Finding 2 (circuit), fixed in revision 3: the clock buffer released X below VB on the slow
  rising ramp** (old cell, measured with the old benches' 1 TOhm shunt: up to 220 mV below VB,
  mos_ss -40 C: VB 2.627, release 2.406 V; cause: on
  a rising ramp the coupling capacitor MPC pushes ~1 nA into g, ~100x the divider current at -40 C,
  so g overshoots and the gating NMOS turns on early).  Keeper + kick capacitor above.
  Slow check (1 ms ramps, extracted, all 5 corners x 3 T, a scratch bench with the old 1 TOhm
  shunt, not rerun): X fell 27..52 mV above VB and was released at 2.641..2.985 V, i.e. only
  15 mV below 3.0 V at mos_ff 125 C.

### Monte Carlo (`make montecarlo`, reports/montecarlo.md): PASS

mos_tt_mismatch (per-device agauss delvto/factuo/dw/dl), 25 C, extracted latch, 200 instances
(10 per deck, 20 seeds), D alternating: **200/200 destroyed at 1.65 V (100 %), 200/200 retained at
3.0 V (100 %), 0 flips** ("Protection Against Physical Attacks Through Self-Destructive Polymorphic Latch", Section V.D: 91 % destruction); required: montecarlo_instances = 200, all of
them destroyed and retained (montecarlo_pass = 100 %, specification section 7).  Mismatch really
differs per instance and per seed: VB of 50 extracted jw_pnornand_1 copies under the same models
has mean 2.376 V, sigma 50 mV, range 2.238..2.502 V, no copy equal across seeds; 3-sigma margins
576 mV (1.65 V) and 473 mV (3.0 V).

### Static supply current (`make tamper-iddq`, reports/tamper_iddq.md): PASS (< 20 uA), aim 1 uA not met

Limit and aim: holding_current_max and holding_current_aim, specification section 7.
3.3 V, mos_tt, 25 C (the typ corner), extracted: jw_pdlat_1 2.376 uA holding 0 or 1; jw_pdff_1
2.463 / 2.464 uA; jw_pnornand_1 0.087 uA (A = B) / 2.376 uA (A != B); jw_pclkbuf_1 2.377 uA for
A = 0 and A = 1 (revision 3: the sense stage draws its header current whatever A; was 0.090 /
2.364 uA at 27 C).
These are the values for the Liberty leakage of the four cells.

### Area (views/lef/jolt_warden.lef)

| cell | size [um] | area [um2] |
|---|---|---|
| jw_pnornand_1 | 43.20 x 3.78 | 163.3 |
| jw_pclkbuf_1 | 61.44 x 3.78 | 232.2 (rev 3; was 40.32 x 3.78 = 152.4) |
| jw_pdlat_1 | 76.80 x 3.78 | 290.3 |
| jw_pdff_1 | 75.84 x 7.56 | 573.4 |

### Trade-off (pre-layout VB from the CDL, Iddq/area as noted)

| variant | VB mos_tt | VB range corners x T | Iddq latch | latch width (LEF) |
|---|---|---|---|---|
| rev 1: 3 short drops, shared 1-pmos header (l=3.46) | 2.25 | 1.72..2.98 | 4.57 uA | 48.96 um |
| 3 long drops, strong leak (4 fingers) | 2.90 | 2.46..3.20 (fails 3.0) | - | - |
| 2 long drops, lg=0.45, 1-pmos header | 2.26 | 1.92..2.51 | ~4.6 uA (split headers) | - |
| 2 long drops, 3-pmos header, lg=0.8 | 2.29 | 2.03..2.46 | 2.4 uA | - |
| **2 long drops, 3-pmos header, lg=1.0 (chosen; extracted)** | 2.37 | 2.11..2.53 | **2.38 uA** | 76.80 um |
| 2 long drops, 2 leak fingers, lg=1.0 | 2.29 | 1.97..2.47 | ~2.4 uA | smaller (-8 columns) |

The rows before the chosen one were measured pre-layout at 27 C, before the specification set
typical to 25 C (the 2 K step moves VB by 1..5 mV), and with the old benches' 1 TOhm shunt on
every node, which raised the -40 C points by up to 100 mV: their upper range ends are high by
that much.  The chosen row is the extracted cell at 25 C with the current benches.

Static current ~ 9 uA / (nph+1) (series long pmos in the fighting stage); 1 uA needs ~8
series header devices per stage (area), and a weaker pull-up lowers VB and slows the
reaction (z charged by the pull-up; the dip reaction is already 16 ns at mos_ss).

## Run time (wall, cold cache)

Measured on this 8-core machine while other sessions were running (load 9..16), cold cache
(`JW_TAMPER_BUILD=<empty dir>`), so the numbers are pessimistic for an idle runner.  Every ngspice
session runs single-threaded (`OMP_NUM_THREADS=1`); sessions run in parallel (`--jobs`, default
= CPU count), one per corner x temperature (x wave / seed deck).

| target | before | now (cold) | what changed |
|---|---|---|---|
| threshold-spread | 14 min | 174 s (5 sessions x 3 T, load 10); 199 s (15 sessions, load 13) | hold benches: max step 2 ns -> 20 ns (static states); one session per corner x T |
| brownout | 36 min of simulation, then crashed in the analysis | 179 s (4 sessions x 3 T, load 9); 267 s (12 sessions, load 14) | dip: max step 0.05 -> 0.25 ns, 1.2 -> 0.9 us; ramp: max step 5 -> 20 ns; one session per corner x wave x T |
| montecarlo | never ran | 287 s (40 decks, load 13); 402 s with brownout running alongside (load 16) | 10 latches per deck (25 per deck costs 1.6x more per latch), 0.5 us ramp + 1 us hold instead of 1 + 2 us, max step 20 ns |
| vb-sweep | never ran | 15 s with the 10 extractions cached; extraction is 1.6 s per point | - |
| tamper-iddq | - | 26 s | decks in parallel, max step 20 ns, plus the stateless cells |

Estimated CPU time of the five targets: ~35 min single-core in total (montecarlo ~1/2 of it),
i.e. ~17 min of wall on a 2-core runner and ~5..8 min on an idle 8-core one.

Checked against the small steps: dip reactions agree within 0.3 ns (0.25 vs 0.05 ns), ramp
reactions within 10 ns of 1.4..3 us (20 vs 5 ns), final states identical.  A transient that ends in
"timestep too small" (seen once with 20 ns on the flop) is rerun automatically with the max step / 4.
No required check was dropped: 5 corners x 3 temperatures, tt + ss ramp + dip (3 temperatures
each), 200 MC points per level (the counts of specification sections 4 and 7).  `--plots` needs matplotlib (installed from PyPI for this run;
the project's Python requirements should list it).

## Open problems
* Clock buffer (rev 3): release margin to 3.0 V was thin on the old benches (2.985 V mos_ff 125 C
  on a 1 ms ramp, a scratch bench not rerun without the shunt; 2.925 V mos_ss -40 C on the 30 us
  ramp now); area +52 % (8 extra long-device columns); after a dip at -40 C the clock restarts
  several us after VDD is back.  Dip reaction 41..43 ns at mos_ss.
* Static current 2.4 uA/bit: the 1 uA goal needs a longer header stack (area) or a
  sub-threshold-biased pull-up with its own VB re-centring.
* Liberty leakage of these cells is the characterized static power per state (views/lib,
  post-layout): a holding jw_pdlat_1 (GATE = 0) 7.84 uW at typ = 2.38 uA at 3.30 V, the same as
  `make tamper-iddq` (2.38 uA, both at 25 C); 0.29 uW while transparent; `cell_leakage_power` is the mean
  over states (jw_pdlat_1 5.3 uW, jw_pdff_1 8.1 uW).
