# Brown-out threshold spread (`make threshold-spread`)

VB = highest VDD at which Y of the **extracted** jw_pnornand_1 (A=1, B=0) is at or above VDD/2,
from a DC sweep of VDD upward (0.6..3.6 V, 5 mV steps, interpolated); kit cornerMOShv.lib, options
`.option reltol=1e-3 abstol=1e-12 gmin=1e-15 method=gear` (gmin = tamper_gmin, no other leak).
Corners: every row of the corner table, built or planned, at each of tamper_temperatures (specification section 4).

| corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| mos_tt | 2.447 | 2.367 | 2.178 |
| mos_ss | 2.527 | 2.443 | 2.232 |
| mos_ff | 2.348 | 2.278 | 2.157 |
| mos_sf | 2.523 | 2.447 | 2.252 |
| mos_fs | 2.362 | 2.282 | 2.107 |

min 2.107 V, max 2.527 V, spread 0.420 V over 15 points; margins: 457 mV above vb_min = 1.65 V, 473 mV below vb_max = 3 V (specification section 7).

Settling (specification section 7): each point is also swept downward (3.6..0.8 V), and both ways again bare, with
no option but gmin 1e-16 S (every other at ngspice's default); the four VB must agree within
vb_resolution = 5 mV.  Largest difference of the four [mV]:

| spread [mV] | -40 C | 25 C | 125 C |
|---|---|---|---|
| mos_tt | 0.04 | 0.00 | 0.00 |
| mos_ss | 0.00 | 0.00 | 0.00 |
| mos_ff | 0.00 | 0.00 | 0.00 |
| mos_sf | 0.01 | 0.00 | 0.00 |
| mos_fs | 0.00 | 0.00 | 0.00 |

**all 15 points settled**

Retention (VDD ramped 3.3 -> 3 V in 1 us, held 2 us) and destruction (-> 1.65 V: Q = Q_N = 1)
of the extracted jw_pdlat_1 and jw_pdff_1, both data values, GATE/CLK = 0, at all 15 points: **all 120 cases pass**.

Each of these decks starts from its operating point, solved without a shunt from the operating point
with a 1 TOhm shunt on every node; solved from a second guess (a 10 GOhm shunt) it differs by at most
1.790 mV at any node of any of the 15 decks (xl_1_1.a_1384_468.t0, tamper_op_agree 5 mV, specification section 7).
