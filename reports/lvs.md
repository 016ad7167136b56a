# LVS

Kit KLayout LVS (run_lvs.py, default options) against cells/<cell>.cdl, from signoff/lvs_cell.sh. Device-less cells (fill, tap) are compared in a row between two jw_inv_1 (signoff/lvs_context.py): the kit deck purges a circuit without devices before it has pins (rule_decks/rfmos_model_mapping.lvs), so it cannot compare them alone.

31 of 31 match.

| cell | status |
|---|---|
| jw_a21oi_1 | match |
| jw_and2_1 | match |
| jw_buf_1 | match |
| jw_buf_2 | match |
| jw_buf_4 | match |
| jw_dfrbp_1 | match |
| jw_dlhq_1 | match |
| jw_fill_1 | match |
| jw_fill_2 | match |
| jw_fill_4 | match |
| jw_inv_1 | match |
| jw_inv_2 | match |
| jw_inv_4 | match |
| jw_mux2_1 | match |
| jw_nand2_1 | match |
| jw_nand2_2 | match |
| jw_nand3_1 | match |
| jw_nor2_1 | match |
| jw_nor2_2 | match |
| jw_nor3_1 | match |
| jw_o21ai_1 | match |
| jw_or2_1 | match |
| jw_pclkbuf_1 | match |
| jw_pdff_1 | match |
| jw_pdlat_1 | match |
| jw_pnornand_1 | match |
| jw_tap | match |
| jw_tiehi | match |
| jw_tielo | match |
| jw_xnor2_1 | match |
| jw_xor2_1 | match |
