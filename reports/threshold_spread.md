# Brown-out threshold spread (`make threshold-spread`)

VB = highest VDD at which Y of the **extracted** jw_pnornand_1 (A=1, B=0) crosses VDD/2 on a
DC sweep of VDD (0.6..3.6 V, 5 mV steps, interpolated); kit cornerMOShv.lib.  Corners: every
row of the corner table, built or planned, at each of tamper_temperatures (specification section 4).

| corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| mos_tt | 2.472 | 2.368 | 2.182 |
| mos_ss | 2.627 | 2.457 | 2.232 |
| mos_ff | 2.353 | 2.278 | 2.157 |
| mos_sf | 2.568 | 2.452 | 2.253 |
| mos_fs | 2.377 | 2.282 | 2.107 |

min 2.107 V, max 2.627 V, spread 0.520 V over 15 points; margins: 457 mV above vb_min = 1.65 V, 373 mV below vb_max = 3 V (specification section 7).

Retention (VDD ramped 3.3 -> 3 V in 1 us, held 2 us) and destruction (-> 1.65 V: Q = Q_N = 1)
of the extracted jw_pdlat_1 and jw_pdff_1, both data values, GATE/CLK = 0, at all 15 points: **all 120 cases pass**.
