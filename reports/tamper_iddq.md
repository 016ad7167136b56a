# Static supply current (`make tamper-iddq`)

Magic R+C extracted netlists, typ corner (specification section 4): 3.3 V, mos_tt, 25 C.  Storage cells: bit written by a
GATE / CLK pulse, then GATE = CLK = 0, current averaged over 2.5..3 us.  Stateless cells: operating
point at every input combination.  Requirement (specification section 7): holding latch/flop < 20 uA per bit, aim 1 uA.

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

Worst holding current: 2.464 uA per bit (limit 20 uA: met; aim 1 uA: not met; specification section 7).
