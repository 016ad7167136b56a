# DRC

Kit KLayout DRC (run_drc.py, extra rules on, no density), from signoff/drc_cell.sh.

32 of 32 clean.

| cell | violations | status |
|---|---|---|
| jw_a21oi_1 | 0 | clean |
| jw_and2_1 | 0 | clean |
| jw_buf_1 | 0 | clean |
| jw_buf_2 | 0 | clean |
| jw_buf_4 | 0 | clean |
| jw_dfrbp_1 | 0 | clean |
| jw_dlhq_1 | 0 | clean |
| jw_fill_1 | 0 | clean |
| jw_fill_2 | 0 | clean |
| jw_fill_4 | 0 | clean |
| jw_inv_1 | 0 | clean |
| jw_inv_2 | 0 | clean |
| jw_inv_4 | 0 | clean |
| jw_mux2_1 | 0 | clean |
| jw_nand2_1 | 0 | clean |
| jw_nand2_2 | 0 | clean |
| jw_nand3_1 | 0 | clean |
| jw_nor2_1 | 0 | clean |
| jw_nor2_2 | 0 | clean |
| jw_nor3_1 | 0 | clean |
| jw_o21ai_1 | 0 | clean |
| jw_or2_1 | 0 | clean |
| jw_pclkbuf_1 | 0 | clean |
| jw_pdff_1 | 0 | clean |
| jw_pdlat_1 | 0 | clean |
| jw_pnornand_1 | 0 | clean |
| jw_tap | 0 | clean |
| jw_tiehi | 0 | clean |
| jw_tielo | 0 | clean |
| jw_xnor2_1 | 0 | clean |
| jw_xor2_1 | 0 | clean |
| abut_row | 0 | clean |
