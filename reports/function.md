# Function after extraction (make function)

Each cell's Magic R+C extraction (`build/extract/<cell>.spice`) in ngspice against its Verilog model (`views/verilog/jolt_warden.v`) in iverilog on the same vector list (`tests/function/function.py`), at the specification's function corners (typ = mos_tt 3.3 V 25 C, slow = mos_ss 3 V 125 C; specification section 4). An output passes when it is below 10 % / above 90 % of the rail at its sample (specification section 6), taken the stated settling time after its input change; outputs carry 10fF, tie outputs also 100 kOhm to the opposite rail. Fill and tap cells: every node on a rail, the rails apart, DC current below 1 nA. Margin: the worst sample's distance from its 10 % / 90 % limit. Storage cells: the samples before the first capture or reset, where the model's output is x, are not checked. The polymorphic cells (jw_p*) are checked with their above-VB function; brown-out is `make brownout`.

| cell | corner | result | vectors | settle | worst margin | failure |
|---|---|---|---|---|---|---|
| jw_a21oi_1 | mos_tt 3.3 V 25 C | pass | 8 (8 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_a21oi_1 | mos_ss 3 V 125 C | pass | 8 (8 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_and2_1 | mos_tt 3.3 V 25 C | pass | 4 (4 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_and2_1 | mos_ss 3 V 125 C | pass | 4 (4 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_buf_1 | mos_tt 3.3 V 25 C | pass | 2 (2 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_buf_1 | mos_ss 3 V 125 C | pass | 2 (2 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_buf_2 | mos_tt 3.3 V 25 C | pass | 2 (2 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_buf_2 | mos_ss 3 V 125 C | pass | 2 (2 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_buf_4 | mos_tt 3.3 V 25 C | pass | 2 (2 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_buf_4 | mos_ss 3 V 125 C | pass | 2 (2 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_dfrbp_1 | mos_tt 3.3 V 25 C | pass | 21 (40 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_dfrbp_1 | mos_ss 3 V 125 C | pass | 21 (40 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_dlhq_1 | mos_tt 3.3 V 25 C | pass | 13 (12 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_dlhq_1 | mos_ss 3 V 125 C | pass | 13 (12 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_fill_1 | mos_tt 3.3 V 25 C | pass | 1 (1 samples) | DC | 1000 pA below the leakage limit |  |
| jw_fill_1 | mos_ss 3 V 125 C | pass | 1 (1 samples) | DC | 1000 pA below the leakage limit |  |
| jw_fill_2 | mos_tt 3.3 V 25 C | pass | 1 (1 samples) | DC | 1000 pA below the leakage limit |  |
| jw_fill_2 | mos_ss 3 V 125 C | pass | 1 (1 samples) | DC | 1000 pA below the leakage limit |  |
| jw_fill_4 | mos_tt 3.3 V 25 C | pass | 1 (1 samples) | DC | 1000 pA below the leakage limit |  |
| jw_fill_4 | mos_ss 3 V 125 C | pass | 1 (1 samples) | DC | 1000 pA below the leakage limit |  |
| jw_inv_1 | mos_tt 3.3 V 25 C | pass | 2 (2 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_inv_1 | mos_ss 3 V 125 C | pass | 2 (2 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_inv_2 | mos_tt 3.3 V 25 C | pass | 2 (2 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_inv_2 | mos_ss 3 V 125 C | pass | 2 (2 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_inv_4 | mos_tt 3.3 V 25 C | pass | 2 (2 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_inv_4 | mos_ss 3 V 125 C | pass | 2 (2 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_mux2_1 | mos_tt 3.3 V 25 C | pass | 8 (8 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_mux2_1 | mos_ss 3 V 125 C | pass | 8 (8 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_nand2_1 | mos_tt 3.3 V 25 C | pass | 4 (4 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_nand2_1 | mos_ss 3 V 125 C | pass | 4 (4 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_nand2_2 | mos_tt 3.3 V 25 C | pass | 4 (4 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_nand2_2 | mos_ss 3 V 125 C | pass | 4 (4 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_nand3_1 | mos_tt 3.3 V 25 C | pass | 8 (8 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_nand3_1 | mos_ss 3 V 125 C | pass | 8 (8 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_nor2_1 | mos_tt 3.3 V 25 C | pass | 4 (4 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_nor2_1 | mos_ss 3 V 125 C | pass | 4 (4 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_nor2_2 | mos_tt 3.3 V 25 C | pass | 4 (4 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_nor2_2 | mos_ss 3 V 125 C | pass | 4 (4 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_nor3_1 | mos_tt 3.3 V 25 C | pass | 8 (8 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_nor3_1 | mos_ss 3 V 125 C | pass | 8 (8 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_o21ai_1 | mos_tt 3.3 V 25 C | pass | 8 (8 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_o21ai_1 | mos_ss 3 V 125 C | pass | 8 (8 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_or2_1 | mos_tt 3.3 V 25 C | pass | 4 (4 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_or2_1 | mos_ss 3 V 125 C | pass | 4 (4 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_pclkbuf_1 | mos_tt 3.3 V 25 C | pass | 2 (2 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_pclkbuf_1 | mos_ss 3 V 125 C | pass | 2 (2 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_pdff_1 | mos_tt 3.3 V 25 C | pass | 12 (22 samples) | 150 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_pdff_1 | mos_ss 3 V 125 C | pass | 12 (22 samples) | 150 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_pdlat_1 | mos_tt 3.3 V 25 C | pass | 13 (24 samples) | 150 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_pdlat_1 | mos_ss 3 V 125 C | pass | 13 (24 samples) | 150 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_pnornand_1 | mos_tt 3.3 V 25 C | pass | 4 (4 samples) | 60 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_pnornand_1 | mos_ss 3 V 125 C | pass | 4 (4 samples) | 60 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_tap | mos_tt 3.3 V 25 C | pass | 1 (1 samples) | DC | 1000 pA below the leakage limit |  |
| jw_tap | mos_ss 3 V 125 C | pass | 1 (1 samples) | DC | 1000 pA below the leakage limit |  |
| jw_tiehi | mos_tt 3.3 V 25 C | pass | 1 (1 samples) | 20 ns | 169.7 mV (level within 160.3 mV of its rail) |  |
| jw_tiehi | mos_ss 3 V 125 C | pass | 1 (1 samples) | 20 ns | 60.4 mV (level within 239.6 mV of its rail) |  |
| jw_tielo | mos_tt 3.3 V 25 C | pass | 1 (1 samples) | 20 ns | 176.4 mV (level within 153.6 mV of its rail) |  |
| jw_tielo | mos_ss 3 V 125 C | pass | 1 (1 samples) | 20 ns | 86.1 mV (level within 213.9 mV of its rail) |  |
| jw_xnor2_1 | mos_tt 3.3 V 25 C | pass | 4 (4 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_xnor2_1 | mos_ss 3 V 125 C | pass | 4 (4 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |
| jw_xor2_1 | mos_tt 3.3 V 25 C | pass | 4 (4 samples) | 20 ns | 330.0 mV (level within 0.0 mV of its rail) |  |
| jw_xor2_1 | mos_ss 3 V 125 C | pass | 4 (4 samples) | 20 ns | 300.0 mV (level within 0.0 mV of its rail) |  |

62 of 62 cell-corner runs pass; simulation CPU 26 s (sum over the runs as last simulated).
