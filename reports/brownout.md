# Brown-out benches (`make brownout`)

Extracted (Magic R+C) jw_pdlat_1, jw_pdff_1, jw_pclkbuf_1 at mos_tt and mos_ss, each at -40, 25, 125 C (specification section 4); data written
at 3.3 V, then GATE = CLK = 0 (clock buffer: A = 1).  Waves (specification section 7): ramp: 3.3 -> 1 V in 30 us, 5 us at
1 V, back to 3.3 V in 30 us.  dip: 3.3 -> 1 V in 3 ns, 200 ns at 1 V, 3 ns back.  Reaction = time from
VDD crossing VB (extracted jw_pnornand_1 at the same corner/T) to Q and Q_N both > 0.9 VDD
(clock buffer: X < 0.1 VDD; negative = X fell slightly before VDD reached the gate's VB, the
buffer's own threshold being a few mV higher; X must still pass A = 1 for VDD >= 3 V).
'after' = state at the end, after VDD is back at 3.3 V (required: Q = 0, Q_N = 1 whatever D was).
Limits (specification section 7): dip 100 ns (aim 20 ns at mos_ss); ramp: latch/flop 2 us (= 153 mV of the 77 mV/us ramp), clock buffer 100 ns; no reaction at VDD >= 3 V.
Max time step 0.25 ns (dip) / 20 ns (ramp).

| wave | cell | corner | T | D | VB [V] | reaction [ns] | pass | after |
|---|---|---|---|---|---|---|---|---|
| dip | jw_pclkbuf_1 | mos_ss | -40 | A=1 | 2.627 | 40.8 | yes | X<=0.01 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pclkbuf_1 | mos_ss | 25 | A=1 | 2.457 | 42.8 | yes | X<=0.09 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pclkbuf_1 | mos_ss | 125 | A=1 | 2.232 | 41.7 | yes | X<=0.06 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pclkbuf_1 | mos_tt | -40 | A=1 | 2.472 | 21.7 | yes | X<=0.02 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pclkbuf_1 | mos_tt | 25 | A=1 | 2.368 | 24.1 | yes | X<=0.06 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pclkbuf_1 | mos_tt | 125 | A=1 | 2.182 | 25.6 | yes | X<=0.06 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pdff_1 | mos_ss | -40 | 0 | 2.627 | 9.2 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_ss | -40 | 1 | 2.627 | 9.7 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_ss | 25 | 0 | 2.457 | 10.0 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_ss | 25 | 1 | 2.457 | 10.8 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_ss | 125 | 0 | 2.232 | 13.5 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_ss | 125 | 1 | 2.232 | 13.0 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | -40 | 0 | 2.472 | 7.0 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | -40 | 1 | 2.472 | 7.0 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | 25 | 0 | 2.368 | 8.2 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | 25 | 1 | 2.368 | 7.9 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | 125 | 0 | 2.182 | 10.7 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | 125 | 1 | 2.182 | 9.4 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | -40 | 0 | 2.627 | 13.7 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | -40 | 1 | 2.627 | 11.5 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | 25 | 0 | 2.457 | 15.0 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | 25 | 1 | 2.457 | 12.0 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | 125 | 0 | 2.232 | 20.7 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | 125 | 1 | 2.232 | 13.7 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | -40 | 0 | 2.472 | 10.3 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | -40 | 1 | 2.472 | 8.3 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | 25 | 0 | 2.368 | 11.7 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | 25 | 1 | 2.368 | 8.9 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | 125 | 0 | 2.182 | 15.4 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | 125 | 1 | 2.182 | 10.2 | yes | Q=0 Q_N=1 |
| ramp | jw_pclkbuf_1 | mos_ss | -40 | A=1 | 2.627 | -1824.5 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.767 (fall) .. 2.973 (rise) |
| ramp | jw_pclkbuf_1 | mos_ss | 25 | A=1 | 2.457 | -1654.1 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.584 (fall) .. 2.830 (rise) |
| ramp | jw_pclkbuf_1 | mos_ss | 125 | A=1 | 2.232 | -727.5 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.288 (fall) .. 2.694 (rise) |
| ramp | jw_pclkbuf_1 | mos_tt | -40 | A=1 | 2.472 | -1700.1 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.603 (fall) .. 2.786 (rise) |
| ramp | jw_pclkbuf_1 | mos_tt | 25 | A=1 | 2.368 | -1093.8 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.451 (fall) .. 2.749 (rise) |
| ramp | jw_pclkbuf_1 | mos_tt | 125 | A=1 | 2.182 | -613.6 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.229 (fall) .. 2.724 (rise) |
| ramp | jw_pdff_1 | mos_ss | -40 | 0 | 2.627 | 466.0 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_ss | -40 | 1 | 2.627 | 446.0 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_ss | 25 | 0 | 2.457 | 17.3 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_ss | 25 | 1 | 2.457 | 17.3 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_ss | 125 | 0 | 2.232 | 164.2 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_ss | 125 | 1 | 2.232 | 200.5 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | -40 | 0 | 2.472 | 15.4 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | -40 | 1 | 2.472 | 0.4 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | 25 | 0 | 2.368 | 150.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | 25 | 1 | 2.368 | 113.4 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | 125 | 0 | 2.182 | 313.8 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | 125 | 1 | 2.182 | 313.8 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | -40 | 0 | 2.627 | 1163.2 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | -40 | 1 | 2.627 | 1143.2 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | 25 | 0 | 2.457 | 415.0 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | 25 | 1 | 2.457 | 355.0 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | 125 | 0 | 2.232 | 383.5 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | 125 | 1 | 2.232 | 349.8 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | -40 | 0 | 2.472 | 490.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | -40 | 1 | 2.472 | 440.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | 25 | 0 | 2.368 | 382.2 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | 25 | 1 | 2.368 | 322.2 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | 125 | 0 | 2.182 | 413.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | 125 | 1 | 2.182 | 413.1 | yes | Q=0 Q_N=1 |

Worst dip reaction at mos_ss (latch/flop): 20.7 ns (aim 20 ns).

pass = data kept above VB, forbidden state reached within the limit, recovery to Q=0 Q_N=1
(clock buffer: no false trigger at VDD >= 3 V, reaction within the limit, X < 0.1 VDD until VDD is
back above VB).  **0 of 60 rows fail.**
