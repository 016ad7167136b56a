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
| dip | jw_pclkbuf_1 | mos_ss | -40 | A=1 | 2.527 | 40.8 | yes | X<=0.07 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pclkbuf_1 | mos_ss | 25 | A=1 | 2.443 | 42.9 | yes | X<=0.04 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pclkbuf_1 | mos_ss | 125 | A=1 | 2.232 | 41.2 | yes | X<=0.02 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pclkbuf_1 | mos_tt | -40 | A=1 | 2.447 | 21.7 | yes | X<=0.06 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pclkbuf_1 | mos_tt | 25 | A=1 | 2.367 | 24.2 | yes | X<=0.01 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pclkbuf_1 | mos_tt | 125 | A=1 | 2.178 | 25.5 | yes | X<=0.02 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pdff_1 | mos_ss | -40 | 0 | 2.527 | 9.1 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_ss | -40 | 1 | 2.527 | 9.6 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_ss | 25 | 0 | 2.443 | 10.0 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_ss | 25 | 1 | 2.443 | 10.8 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_ss | 125 | 0 | 2.232 | 13.5 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_ss | 125 | 1 | 2.232 | 13.0 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | -40 | 0 | 2.447 | 7.0 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | -40 | 1 | 2.447 | 7.0 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | 25 | 0 | 2.367 | 8.2 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | 25 | 1 | 2.367 | 7.9 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | 125 | 0 | 2.178 | 10.7 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | 125 | 1 | 2.178 | 9.4 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | -40 | 0 | 2.527 | 13.6 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | -40 | 1 | 2.527 | 11.4 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | 25 | 0 | 2.443 | 15.0 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | 25 | 1 | 2.443 | 12.0 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | 125 | 0 | 2.232 | 20.7 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | 125 | 1 | 2.232 | 13.7 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | -40 | 0 | 2.447 | 10.3 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | -40 | 1 | 2.447 | 8.3 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | 25 | 0 | 2.367 | 11.7 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | 25 | 1 | 2.367 | 8.9 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | 125 | 0 | 2.178 | 15.4 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | 125 | 1 | 2.178 | 10.2 | yes | Q=0 Q_N=1 |
| ramp | jw_pclkbuf_1 | mos_ss | -40 | A=1 | 2.527 | -3079.2 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.764 (fall) .. 2.925 (rise) |
| ramp | jw_pclkbuf_1 | mos_ss | 25 | A=1 | 2.443 | -1821.7 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.582 (fall) .. 2.824 (rise) |
| ramp | jw_pclkbuf_1 | mos_ss | 125 | A=1 | 2.232 | -718.1 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.287 (fall) .. 2.691 (rise) |
| ramp | jw_pclkbuf_1 | mos_tt | -40 | A=1 | 2.447 | -2003.6 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.601 (fall) .. 2.757 (rise) |
| ramp | jw_pclkbuf_1 | mos_tt | 25 | A=1 | 2.367 | -1084.1 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.451 (fall) .. 2.746 (rise) |
| ramp | jw_pclkbuf_1 | mos_tt | 125 | A=1 | 2.178 | -657.4 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.228 (fall) .. 2.723 (rise) |
| ramp | jw_pdff_1 | mos_ss | -40 | 0 | 2.527 | 13.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_ss | -40 | 1 | 2.527 | 13.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_ss | 25 | 0 | 2.443 | 11.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_ss | 25 | 1 | 2.443 | 11.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_ss | 125 | 0 | 2.232 | 177.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_ss | 125 | 1 | 2.232 | 211.3 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | -40 | 0 | 2.447 | 2.0 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | -40 | 1 | 2.447 | 2.0 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | 25 | 0 | 2.367 | 165.3 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | 25 | 1 | 2.367 | 137.8 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | 125 | 0 | 2.178 | 270.3 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | 125 | 1 | 2.178 | 270.3 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | -40 | 0 | 2.527 | 93.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | -40 | 1 | 2.527 | 53.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | 25 | 0 | 2.443 | 322.3 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | 25 | 1 | 2.443 | 262.3 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | 125 | 0 | 2.232 | 390.9 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | 125 | 1 | 2.232 | 359.2 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | -40 | 0 | 2.447 | 274.7 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | -40 | 1 | 2.447 | 234.7 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | 25 | 0 | 2.367 | 399.6 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | 25 | 1 | 2.367 | 359.6 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | 125 | 0 | 2.178 | 361.6 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | 125 | 1 | 2.178 | 361.6 | yes | Q=0 Q_N=1 |

Worst dip reaction at mos_ss (latch/flop): 20.7 ns (aim 20 ns).

pass = data kept above VB, forbidden state reached within the limit, recovery to Q=0 Q_N=1
(clock buffer: no false trigger at VDD >= 3 V, reaction within the limit, X < 0.1 VDD until VDD is
back above VB).  **0 of 60 rows fail.**
