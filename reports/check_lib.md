# Liberty entries against the independent re-simulation

Written by `make check-lib-all` (tests/libcheck/report.py) from tests/libcheck/check_lib.py on each committed corner: every entry checked, on the Magic R+C extraction, by the library's own benches. Limit: 10 % (check_lib_tolerance, specification section 6), leakage within 0.013 pW and internal energy within 0.001 pJ (leakage_floor, energy_floor); the worst entry of a type is the one that uses most of its limit (above 1.00 it fails). Entry types without a deviation are statements checked in kind (timing_sense, timing_type, max_transition).

## fast (jolt_warden_fast_3p60V_m40C.lib): 1047 entries, 0 outside the limit

| entry type | checked | largest deviation (share of its limit) | where |
|---|---|---|---|
| capacitance | 49 | 0.2 % (0.02) | jw_inv_1 A |
| cell_fall | 94 | 7.8 % (0.78) | jw_nor3_1 A->Y [slew 1.6 ns, load 2.5 fF] |
| cell_leakage_power | 27 | 0.0 % (0.00) | jw_pdlat_1 mean of 6 states |
| cell_rise | 94 | 0.7 % (0.07) | jw_and2_1 B->X [slew 1.6 ns, load 2.5 fF] |
| fall_capacitance | 49 | 0.4 % (0.04) | jw_pdff_1 D, worst state !CLK&Q (least 0.0058896 pF, CLK&!Q) |
| fall_transition | 94 | 1.1 % (0.11) | jw_and2_1 B->X [slew 1.6 ns, load 2.5 fF] |
| hold_falling fall_constraint | 2 | 0.3 % (0.03) | jw_pdlat_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| hold_falling rise_constraint | 2 | 0.1 % (0.01) | jw_dlhq_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| hold_rising fall_constraint | 2 | 0.4 % (0.04) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| hold_rising rise_constraint | 2 | 0.5 % (0.05) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| internal_power fall_power | 94 | 0.9 % (0.09) | jw_nor2_2 B->Y [slew 0.1 ns, load 50 fF] |
| internal_power rise_power | 94 | 4.9 % (0.49) | jw_buf_1 A->X [slew 0.1 ns, load 50 fF] |
| leakage_power | 124 | 6.89e-05 pW (floor 0.013 pW) (0.01) | jw_nand2_2 !A&!B (solutions 0.0158286 / 0.0158286 pW) |
| max_capacitance | 28 | 0.0 % (0.00) | jw_dlhq_1 Q [slew 3 ns, transitions <= 3 ns: the last load index keeps 1.026 ns] |
| max_transition | 28 |  |  |
| min_pulse_width_high | 4 | 0.5 % (0.05) | jw_pdff_1 CLK high pulse [slew 0.05 ns] |
| min_pulse_width_low | 3 | 2.5 % (0.25) | jw_dfrbp_1 CLK low pulse [slew 0.05 ns] |
| recovery_rising rise_constraint | 1 | 0.8 % (0.08) | jw_dfrbp_1 RESET_B vs CLK [related 0.4 ns, constrained 0.4 ns] |
| removal_rising rise_constraint | 1 | 1.2 % (0.12) | jw_dfrbp_1 RESET_B vs CLK [related 0.4 ns, constrained 0.4 ns] |
| rise_capacitance | 49 | 0.3 % (0.03) | jw_dfrbp_1 RESET_B, worst state D&!CLK&!Q (least 0.010695 pF, !D&!CLK&!Q) |
| rise_transition | 94 | 1.3 % (0.13) | jw_or2_1 A->X [slew 1.6 ns, load 2.5 fF] |
| setup_falling fall_constraint | 2 | 1.2 % (0.12) | jw_pdlat_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| setup_falling rise_constraint | 2 | 0.8 % (0.08) | jw_pdlat_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| setup_rising fall_constraint | 2 | 0.9 % (0.09) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| setup_rising rise_constraint | 2 | 2.5 % (0.25) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| timing_sense | 52 |  |  |
| timing_type | 52 |  |  |

## slow (jolt_warden_slow_3p00V_125C.lib): 1047 entries, 0 outside the limit

| entry type | checked | largest deviation (share of its limit) | where |
|---|---|---|---|
| capacitance | 49 | 0.4 % (0.04) | jw_pdlat_1 D |
| cell_fall | 94 | 0.6 % (0.06) | jw_a21oi_1 A2->Y [slew 1.6 ns, load 2.5 fF] |
| cell_leakage_power | 27 | 0.0 % (0.00) | jw_pdlat_1 mean of 6 states |
| cell_rise | 94 | 0.8 % (0.08) | jw_inv_2 A->Y [slew 1.6 ns, load 2.5 fF] |
| fall_capacitance | 49 | 0.4 % (0.04) | jw_pdlat_1 D, worst state !GATE&!Q (least 0.0064847 pF, GATE&Q) |
| fall_transition | 94 | 1.3 % (0.13) | jw_or2_1 A->X [slew 1.6 ns, load 2.5 fF] |
| hold_falling fall_constraint | 2 | 0.3 % (0.03) | jw_pdlat_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| hold_falling rise_constraint | 2 | 0.2 % (0.02) | jw_pdlat_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| hold_rising fall_constraint | 2 | 0.3 % (0.03) | jw_pdff_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| hold_rising rise_constraint | 2 | 2.7 % (0.27) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| internal_power fall_power | 94 | 0.000205 pJ (floor 0.001 pJ) (0.20) | jw_nor2_2 B->Y [slew 0.1 ns, load 50 fF] |
| internal_power rise_power | 94 | 4.1 % (0.41) | jw_and2_1 B->X [slew 0.1 ns, load 50 fF] |
| leakage_power | 124 | 0.0 % (0.00) | jw_pdlat_1 !GATE&D&!Q (solutions 3.91e+06 / 3.91e+06 pW) |
| max_capacitance | 28 | 0.8 % (0.08) | jw_nand3_1 Y [slew 3 ns, transitions <= 3 ns: 1.854 ns at 50 fF, 3.119 ns at 100 fF] |
| max_transition | 28 |  |  |
| min_pulse_width_high | 4 | 0.6 % (0.06) | jw_pdff_1 CLK high pulse [slew 0.05 ns] |
| min_pulse_width_low | 3 | 9.0 % (0.90) | jw_dfrbp_1 CLK low pulse [slew 0.05 ns] |
| recovery_rising rise_constraint | 1 | 0.1 % (0.01) | jw_dfrbp_1 RESET_B vs CLK [related 0.4 ns, constrained 0.4 ns] |
| removal_rising rise_constraint | 1 | 0.2 % (0.02) | jw_dfrbp_1 RESET_B vs CLK [related 0.4 ns, constrained 0.4 ns] |
| rise_capacitance | 49 | 0.5 % (0.05) | jw_dfrbp_1 RESET_B, worst state D&!CLK&!Q (least 0.0099811 pF, !D&!CLK&!Q) |
| rise_transition | 94 | 1.3 % (0.13) | jw_buf_1 A->X [slew 1.6 ns, load 2.5 fF] |
| setup_falling fall_constraint | 2 | 1.1 % (0.11) | jw_pdlat_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| setup_falling rise_constraint | 2 | 0.6 % (0.06) | jw_pdlat_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| setup_rising fall_constraint | 2 | 1.4 % (0.14) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| setup_rising rise_constraint | 2 | 0.1 % (0.01) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| timing_sense | 52 |  |  |
| timing_type | 52 |  |  |

## typ (jolt_warden_typ_3p30V_25C.lib): 1047 entries, 0 outside the limit

| entry type | checked | largest deviation (share of its limit) | where |
|---|---|---|---|
| capacitance | 49 | 0.2 % (0.02) | jw_dfrbp_1 RESET_B |
| cell_fall | 94 | 2.5 % (0.25) | jw_o21ai_1 A1->Y [slew 1.6 ns, load 2.5 fF] |
| cell_leakage_power | 27 | 0.0 % (0.00) | jw_pdlat_1 mean of 6 states |
| cell_rise | 94 | 0.5 % (0.05) | jw_inv_4 A->Y [slew 1.6 ns, load 2.5 fF] |
| fall_capacitance | 49 | 0.4 % (0.04) | jw_pdff_1 D, worst state !CLK&Q (least 0.0055979 pF, CLK&Q) |
| fall_transition | 94 | 1.1 % (0.11) | jw_mux2_1 A1->X [slew 1.6 ns, load 2.5 fF] (largest of 2 edges, least 0.094283 ns) |
| hold_falling fall_constraint | 2 | 0.3 % (0.03) | jw_dlhq_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| hold_falling rise_constraint | 2 | 0.0 % (0.00) | jw_dlhq_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| hold_rising fall_constraint | 2 | 0.3 % (0.03) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| hold_rising rise_constraint | 2 | 1.7 % (0.17) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| internal_power fall_power | 94 | 0.000142 pJ (floor 0.001 pJ) (0.14) | jw_nor2_2 B->Y [slew 0.1 ns, load 50 fF] |
| internal_power rise_power | 94 | 5.8 % (0.58) | jw_and2_1 B->X [slew 0.1 ns, load 50 fF] |
| leakage_power | 124 | 0.0 % (0.00) | jw_pdlat_1 !GATE&!D&!Q (solutions 7.84069e+06 / 7.84069e+06 pW) |
| max_capacitance | 28 | 0.6 % (0.06) | jw_nor3_1 Y [slew 3 ns, transitions <= 3 ns: 1.929 ns at 50 fF, 3.373 ns at 100 fF] |
| max_transition | 28 |  |  |
| min_pulse_width_high | 4 | 1.0 % (0.10) | jw_pdff_1 CLK high pulse [slew 0.05 ns] |
| min_pulse_width_low | 3 | 5.1 % (0.51) | jw_dfrbp_1 CLK low pulse [slew 0.05 ns] |
| recovery_rising rise_constraint | 1 | 0.3 % (0.03) | jw_dfrbp_1 RESET_B vs CLK [related 0.4 ns, constrained 0.4 ns] |
| removal_rising rise_constraint | 1 | 0.5 % (0.05) | jw_dfrbp_1 RESET_B vs CLK [related 0.4 ns, constrained 0.4 ns] |
| rise_capacitance | 49 | 0.4 % (0.04) | jw_dfrbp_1 RESET_B, worst state D&!CLK&!Q (least 0.010245 pF, !D&!CLK&!Q) |
| rise_transition | 94 | 1.4 % (0.14) | jw_or2_1 B->X [slew 1.6 ns, load 2.5 fF] |
| setup_falling fall_constraint | 2 | 1.3 % (0.13) | jw_pdlat_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| setup_falling rise_constraint | 2 | 0.6 % (0.06) | jw_pdlat_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| setup_rising fall_constraint | 2 | 1.3 % (0.13) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| setup_rising rise_constraint | 2 | 1.0 % (0.10) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| timing_sense | 52 |  |  |
| timing_type | 52 |  |  |
