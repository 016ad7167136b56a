# Brown-out benches (`make brownout`)

Extracted (Magic R+C) jw_pdlat_1, jw_pdff_1, jw_pclkbuf_1; data written at 3.3 V, then
GATE = CLK = 0 (clock buffer: A = 1).  ramp: 3.3 -> 1.0 V in 30 us, 5 us at 1.0 V, back to
3.3 V in 30 us.  dip: 3.3 -> 1.0 V in 3 ns, 200 ns at 1.0 V, 3 ns back.  Reaction = time from
VDD crossing VB (extracted jw_pnornand_1 at the same corner/T) to Q and Q_N both > 0.9 VDD
(clock buffer: X < 0.1 VDD; negative = X fell slightly before VDD reached the gate's VB, the
buffer's own threshold being a few mV higher; X must still pass A = 1 for VDD >= 3.0 V).
'after' = state at the end, after VDD is back at 3.3 V (required: Q = 0, Q_N = 1 whatever D was).
Limits: dip 100 ns (goal 20 ns at mos_ss); ramp: latch/flop 2 us (= 154 mV of the 77 mV/us ramp), clock buffer 100 ns.
Max time step 0.25 ns (dip) / 20 ns (ramp).

| wave | cell | corner | T | D | VB [V] | reaction [ns] | pass | after |
|---|---|---|---|---|---|---|---|---|
| dip | jw_pclkbuf_1 | mos_ss | -40 | A=1 | 2.627 | 40.8 | yes | X<=0.01 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pclkbuf_1 | mos_ss | 27 | A=1 | 2.452 | 42.7 | yes | X<=0.08 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pclkbuf_1 | mos_ss | 125 | A=1 | 2.232 | 41.7 | yes | X<=0.06 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pclkbuf_1 | mos_tt | -40 | A=1 | 2.472 | 21.7 | yes | X<=0.02 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pclkbuf_1 | mos_tt | 27 | A=1 | 2.367 | 24.1 | yes | X<=0.08 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pclkbuf_1 | mos_tt | 125 | A=1 | 2.182 | 25.6 | yes | X<=0.06 VDD below VB; X=0 for VDD 1.000 (fall) .. 3.300 (rise) |
| dip | jw_pdff_1 | mos_ss | -40 | 0 | 2.627 | 9.2 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_ss | -40 | 1 | 2.627 | 10.5 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_ss | 27 | 0 | 2.452 | 10.0 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_ss | 27 | 1 | 2.452 | 11.5 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_ss | 125 | 0 | 2.232 | 13.5 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_ss | 125 | 1 | 2.232 | 13.7 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | -40 | 0 | 2.472 | 7.0 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | -40 | 1 | 2.472 | 7.5 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | 27 | 0 | 2.367 | 8.2 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | 27 | 1 | 2.367 | 8.4 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | 125 | 0 | 2.182 | 10.9 | yes | Q=0 Q_N=1 |
| dip | jw_pdff_1 | mos_tt | 125 | 1 | 2.182 | 9.9 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | -40 | 0 | 2.627 | 13.7 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | -40 | 1 | 2.627 | 11.5 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | 27 | 0 | 2.452 | 15.3 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | 27 | 1 | 2.452 | 12.0 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | 125 | 0 | 2.232 | 20.7 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_ss | 125 | 1 | 2.232 | 13.7 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | -40 | 0 | 2.472 | 10.3 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | -40 | 1 | 2.472 | 8.3 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | 27 | 0 | 2.367 | 11.7 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | 27 | 1 | 2.367 | 8.9 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | 125 | 0 | 2.182 | 15.4 | yes | Q=0 Q_N=1 |
| dip | jw_pdlat_1 | mos_tt | 125 | 1 | 2.182 | 10.2 | yes | Q=0 Q_N=1 |
| ramp | jw_pclkbuf_1 | mos_ss | -40 | A=1 | 2.627 | -1822.9 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.767 (fall) .. 2.975 (rise) |
| ramp | jw_pclkbuf_1 | mos_ss | 27 | A=1 | 2.452 | -1639.8 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.578 (fall) .. 2.827 (rise) |
| ramp | jw_pclkbuf_1 | mos_ss | 125 | A=1 | 2.232 | -729.7 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.288 (fall) .. 2.692 (rise) |
| ramp | jw_pclkbuf_1 | mos_tt | -40 | A=1 | 2.472 | -1700.3 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.603 (fall) .. 2.783 (rise) |
| ramp | jw_pclkbuf_1 | mos_tt | 27 | A=1 | 2.367 | -1034.3 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.447 (fall) .. 2.746 (rise) |
| ramp | jw_pclkbuf_1 | mos_tt | 125 | A=1 | 2.182 | -612.2 | yes | X<=0.00 VDD below VB; X=0 for VDD 2.229 (fall) .. 2.725 (rise) |
| ramp | jw_pdff_1 | mos_ss | -40 | 0 | 2.627 | 646.0 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_ss | -40 | 1 | 2.627 | 621.0 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_ss | 27 | 0 | 2.452 | 69.2 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_ss | 27 | 1 | 2.452 | 34.4 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_ss | 125 | 0 | 2.232 | 183.3 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_ss | 125 | 1 | 2.232 | 211.5 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | -40 | 0 | 2.472 | 110.2 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | -40 | 1 | 2.472 | 90.2 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | 27 | 0 | 2.367 | 220.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | 27 | 1 | 2.367 | 193.4 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | 125 | 0 | 2.182 | 321.4 | yes | Q=0 Q_N=1 |
| ramp | jw_pdff_1 | mos_tt | 125 | 1 | 2.182 | 321.4 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | -40 | 0 | 2.627 | 1163.3 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | -40 | 1 | 2.627 | 1128.3 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | 27 | 0 | 2.452 | 398.5 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | 27 | 1 | 2.452 | 338.5 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | 125 | 0 | 2.232 | 382.6 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_ss | 125 | 1 | 2.232 | 349.6 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | -40 | 0 | 2.472 | 490.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | -40 | 1 | 2.472 | 450.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | 27 | 0 | 2.367 | 419.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | 27 | 1 | 2.367 | 379.1 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | 125 | 0 | 2.182 | 407.6 | yes | Q=0 Q_N=1 |
| ramp | jw_pdlat_1 | mos_tt | 125 | 1 | 2.182 | 407.6 | yes | Q=0 Q_N=1 |

Worst dip reaction at mos_ss (latch/flop): 20.7 ns (goal 20 ns).

pass = data kept above VB, forbidden state reached within the limit, recovery to Q=0 Q_N=1
(clock buffer: no false trigger at VDD >= 3.0 V, reaction within the limit, X < 0.1 VDD until VDD is
back above VB).  **0 of 60 rows fail.**
