# Static supply current (`make tamper-iddq`)

Magic R+C extracted netlists, 3.3 V, mos_tt, 27 C.  Storage cells: bit written by a GATE / CLK
pulse, then GATE = CLK = 0, current averaged over 2.5..3 us.  Stateless cells: operating point
at every input combination.  Requirement (issue 4): holding latch/flop < 20 uA per bit, goal 1 uA.

| cell | state | I(VDD) [uA] |
|---|---|---|
| jw_pdlat_1 | holding 0 (Q=0.00 Q_N=3.30) | 2.364 |
| jw_pdlat_1 | holding 1 (Q=3.30 Q_N=0.00) | 2.365 |
| jw_pdff_1 | holding 0 (Q=0.00 Q_N=3.30) | 2.454 |
| jw_pdff_1 | holding 1 (Q=3.30 Q_N=0.00) | 2.455 |
| jw_pnornand_1 | A=0 B=0 | 0.090 |
| jw_pnornand_1 | A=0 B=1 | 2.364 |
| jw_pnornand_1 | A=1 B=0 | 2.364 |
| jw_pnornand_1 | A=1 B=1 | 0.090 |
| jw_pclkbuf_1 | A=0 | 2.365 |
| jw_pclkbuf_1 | A=1 | 2.365 |

Worst holding current: 2.455 uA per bit (limit 20 uA: met; goal 1 uA: not met).
