# Transistor sizing (hand CDL, `cells/*.cdl`)

Conditions: `sg13_hv_nmos` / `sg13_hv_pmos`, the typ corner of `docs/specification.md`
(specification section 4: `cornerMOShv.lib mos_tt`, 25 C, VDD = 3.3 V).
Bench: `char/sizing/vm.py` (DC sweep, VM = input where V(out) = V(in)), which reads the corner
from the specification.
The CDL uses M-lines (for the KLayout LVS). The kit's ngspice models define the hv devices as
subcircuits, so the benches turn `M...` into `XM...` when they read the CDL.

## Rule

| use | nmos w/l | pmos w/l |
|---|---|---|
| inverter unit (inv, buf, clock/data/output inverters in latch/flop, tie) | 0.30/0.45 | 0.86/0.40 |
| series stacks (nand/aoi/oai/mux nmos, clocked-inverter stacks) | 0.50/0.45 | 0.86/0.40 |
| nmos that are not stacked in a stacked gate (nor2, a21oi B1) | 0.30/0.45 | - |

* One unit is one column (one nmos and one pmos finger that share the gate). Drive strength N means
  N parallel units: `inv_2` = 2 fingers each, `inv_4` = 4. `buf_N` = 1 unit input inverter + N unit
  output inverter.
* The pmos is at its maximum width (0.86) and minimum length. The nmos is narrowed to 0.30 to centre VM
  (the unit scan below). Two pmos fingers per 0.50 nmos (the x2 rows of the scan) would take
  twice the columns for the same nmos drive, so they were not used.
* Series nmos are widened to the 0.50 maximum. Series pmos are already at 0.86, so nor2 and the
  pmos stacks are not upsized. nor2 therefore switches low when both inputs move (see below).
  Stacked pmos would need parallel fingers per series device, which costs extra columns.

## Measured switching points (V)

VM of the unit-inverter scan and of the hand CDL of the small cells (other inputs
non-controlling; "A=B": both inputs together), against VDD/2 = 1.65 V:

<!-- figures: vm -->
*Written by `make docs` from char/sizing/vm.py (ngspice DC, typ corner).*

| netlist | VM [V] |
|---|---|
| unit scan n 0.50/0.45, p 0.86/0.40 x1 | 1.507 |
| unit scan n 0.40/0.45, p 0.86/0.40 x1 | 1.569 |
| unit scan n 0.30/0.45, p 0.86/0.40 x1 | 1.638 |
| unit scan n 0.50/0.45, p 0.86/0.40 x2 | 1.714 |
| unit scan n 0.50/0.45, p 0.86/0.45 x2 | 1.663 |
| jw_inv_1 input A | 1.638 |
| jw_inv_2 input A | 1.638 |
| jw_inv_4 input A | 1.638 |
| jw_buf_2 input A, input stage | 1.638 |
| jw_buf_4 input A, input stage | 1.638 |
| jw_nand2_1 input A | 1.600 |
| jw_nand2_1 input B | 1.517 |
| jw_nand2_1 input A=B | 1.880 |
| jw_nor2_1 input A | 1.507 |
| jw_nor2_1 input B | 1.624 |
| jw_nor2_1 input A=B | 1.246 |
<!-- end figures -->

## Storage cells (topology)

* `jw_dlhq_1`: GATE inverter (gn). A C2MOS input clocked inverter (D to m, on while GATE=1) and a
  C2MOS feedback clocked inverter (f to m, on while GATE=0). Then inverter m to f, and a separate
  output inverter m to Q, so Q does not load the feedback node. The clock devices of the input stage
  and the feedback stage share columns (N(GATE) with P(GATE), N(gn) with P(gn)).
* `jw_dfrbp_1` (height 2): row 0 holds the D inverter (dn), CLK to cn to cp, and the master.
  The master is a C2MOS input stage (on while CLK=0) and a C2MOS feedback stage, with
  m2 = NAND(m1, RESET_B). Row 1 holds the slave: a C2MOS input stage (on while CLK=1), a C2MOS
  feedback stage, and s2 = NAND(s1, RESET_B). It also holds the output inverters Q = !s2 and
  Q_N = !s1. RESET_B=0 forces m2 = s2 = 1, so Q = 0 and Q_N = 1. The feedback stages then drive
  m1 = s1 = 0, whatever the clock, with no contention. There are no transmission gates.
* Tie cells: `jw_tiehi` has a diode-connected nmos (n0, which settles at 0 V) that drives the gate of
  the pmos pull-up on L_HI. `jw_tielo` is the mirror of it (p0, pmos diode, nmos pull-down).

Functional check of every logic cell's CDL: `char/sizing/check_cdl.py` (`make check-cdl`; transient at
the typ corner, exhaustive truth tables; latch and flop sequences including async reset in both clock
phases; a 1 above function_high and a 0 below function_low of VDD, specification section 6): every
cell with devices but the four polymorphic ones passes.
