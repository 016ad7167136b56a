# Liberty entries against the independent re-simulation

Written by `make check-lib-all` (tests/libcheck/report.py) from tests/libcheck/check_lib.py on each committed corner: every entry checked, on the Magic R+C extraction, by the library's own benches. Limit: 10 % (check_lib_tolerance, specification section 6), leakage within 0.013 pW and internal energy within 0.001 pJ (leakage_floor, energy_floor); the worst entry of a type is the one that uses most of its limit (above 1.00 it fails). Entry types without a deviation are statements checked in kind (timing_sense, timing_type, max_transition).

## typ (jolt_warden_typ_3p30V_25C.lib): 791 entries, 8 outside the limit

| entry type | checked | largest deviation (share of its limit) | where |
|---|---|---|---|
| capacitance | 49 | 17.5 % (1.75) | jw_pnornand_1 A |
| cell_fall | 51 | 0.6 % (0.06) | jw_pdlat_1 D->Q [slew 0.1 ns, load 5 fF] |
| cell_leakage_power | 27 | 20.8 pW (floor 0.013 pW) (1599.47) | jw_tiehi mean of 1 states |
| cell_rise | 51 | 0.4 % (0.04) | jw_pdlat_1 D->Q_N [slew 0.4 ns, load 2.5 fF] |
| fall_capacitance | 49 | 22.3 % (2.23) | jw_pnornand_1 A, worst state B |
| fall_transition | 51 | 1.3 % (0.13) | jw_buf_1 A->X [slew 0.4 ns, load 2.5 fF] |
| hold_falling fall_constraint | 2 | 4.7 % (0.47) | jw_dlhq_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| hold_falling rise_constraint | 2 | 2.4 % (0.24) | jw_dlhq_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| hold_rising fall_constraint | 2 | 0.5 % (0.05) | jw_pdff_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| hold_rising rise_constraint | 2 | 3.2 % (0.32) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| internal_power fall_power | 52 | 0.000271 pJ (floor 0.001 pJ) (0.27) | jw_nor3_1 C->Y [slew 0.2 ns, load 20 fF] |
| internal_power rise_power | 52 | 2.1 % (0.21) | jw_nor3_1 A->Y [slew 1.6 ns, load 50 fF] |
| leakage_power | 124 | 20.8 pW (floor 0.013 pW) (1599.47) | jw_tiehi - (solutions 3.7233e-16 / 3.7233e-16 pW) |
| max_capacitance | 28 | 0.6 % (0.06) | jw_nor3_1 Y [slew 3 ns, transitions <= 3 ns: 1.929 ns at 50 fF, 3.373 ns at 100 fF] |
| max_transition | 28 |  |  |
| min_pulse_width_high | 4 | 2.4 % (0.24) | jw_dlhq_1 GATE high pulse [slew 0.05 ns] |
| min_pulse_width_low | 3 | 2.6 % (0.26) | jw_dfrbp_1 CLK low pulse [slew 0.05 ns] |
| recovery_rising rise_constraint | 1 | 0.4 % (0.04) | jw_dfrbp_1 RESET_B vs CLK [related 0.4 ns, constrained 0.4 ns] |
| removal_rising rise_constraint | 1 | 0.9 % (0.09) | jw_dfrbp_1 RESET_B vs CLK [related 0.4 ns, constrained 0.4 ns] |
| rise_capacitance | 49 | 13.4 % (1.34) | jw_pnornand_1 A, worst state !B |
| rise_transition | 51 | 1.3 % (0.13) | jw_buf_1 A->X [slew 0.4 ns, load 2.5 fF] |
| setup_falling fall_constraint | 2 | 2.3 % (0.23) | jw_dlhq_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| setup_falling rise_constraint | 2 | 1.9 % (0.19) | jw_dlhq_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| setup_rising fall_constraint | 2 | 1.3 % (0.13) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| setup_rising rise_constraint | 2 | 2.0 % (0.20) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| timing_sense | 52 |  |  |
| timing_type | 52 |  |  |

## slow (jolt_warden_slow_3p00V_125C.lib): 791 entries, 11 outside the limit

| entry type | checked | largest deviation (share of its limit) | where |
|---|---|---|---|
| capacitance | 49 | 12.2 % (1.22) | jw_pnornand_1 A |
| cell_fall | 51 | 0.3 % (0.03) | jw_pdlat_1 D->Q [slew 0.1 ns, load 5 fF] |
| cell_leakage_power | 27 | 12.8 pW (floor 0.013 pW) (985.97) | jw_tielo mean of 1 states |
| cell_rise | 51 | 0.3 % (0.03) | jw_nor3_1 C->Y [slew 0.2 ns, load 20 fF] |
| fall_capacitance | 49 | 18.5 % (1.85) | jw_nor3_1 A, worst state !B&!C |
| fall_transition | 51 | 1.2 % (0.12) | jw_buf_1 A->X [slew 0.4 ns, load 2.5 fF] |
| hold_falling fall_constraint | 2 | 5.0 % (0.50) | jw_dlhq_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| hold_falling rise_constraint | 2 | 1.4 % (0.14) | jw_dlhq_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| hold_rising fall_constraint | 2 | 0.6 % (0.06) | jw_pdff_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| hold_rising rise_constraint | 2 | 2.1 % (0.21) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| internal_power fall_power | 52 | 3.8 % (0.38) | jw_nor2_2 B->Y [slew 1.6 ns, load 50 fF] |
| internal_power rise_power | 52 | 2.5 % (0.25) | jw_or2_1 A->X [slew 0.2 ns, load 20 fF] |
| leakage_power | 124 | 12.8 pW (floor 0.013 pW) (985.97) | jw_tielo - (solutions 1.3673e-24 / 1.3673e-24 pW) |
| max_capacitance | 28 | 0.8 % (0.08) | jw_nand3_1 Y [slew 3 ns, transitions <= 3 ns: 1.854 ns at 50 fF, 3.119 ns at 100 fF] |
| max_transition | 28 |  |  |
| min_pulse_width_high | 4 | 1.1 % (0.11) | jw_dlhq_1 GATE high pulse [slew 0.05 ns] |
| min_pulse_width_low | 3 | 6.9 % (0.69) | jw_dfrbp_1 CLK low pulse [slew 0.05 ns] |
| recovery_rising rise_constraint | 1 | 3.5 % (0.35) | jw_dfrbp_1 RESET_B vs CLK [related 0.4 ns, constrained 0.4 ns] |
| removal_rising rise_constraint | 1 | 0.3 % (0.03) | jw_dfrbp_1 RESET_B vs CLK [related 0.4 ns, constrained 0.4 ns] |
| rise_capacitance | 49 | 12.6 % (1.26) | jw_pnornand_1 A, worst state !B |
| rise_transition | 51 | 1.3 % (0.13) | jw_dfrbp_1 CLK->Q_N [slew 0.4 ns, load 2.5 fF] |
| setup_falling fall_constraint | 2 | 2.0 % (0.20) | jw_dlhq_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| setup_falling rise_constraint | 2 | 0.2 % (0.02) | jw_pdlat_1 D vs GATE [related 0.4 ns, constrained 0.4 ns] |
| setup_rising fall_constraint | 2 | 1.3 % (0.13) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| setup_rising rise_constraint | 2 | 0.7 % (0.07) | jw_dfrbp_1 D vs CLK [related 0.4 ns, constrained 0.4 ns] |
| timing_sense | 52 |  |  |
| timing_type | 52 |  |  |

## fast (jolt_warden_fast_3p60V_m40C.lib): 766 entries, 8 outside the limit

| entry type | checked | largest deviation (share of its limit) | where |
|---|---|---|---|
| capacitance | 49 | 20.7 % (2.07) | jw_pnornand_1 A |
| cell_fall | 51 | 0.4 % (0.04) | jw_pdlat_1 D->Q [slew 0.1 ns, load 5 fF] |
| cell_leakage_power | 27 | 11.7 pW (floor 0.013 pW) (902.55) | jw_tielo mean of 1 states |
| cell_rise | 51 | 0.4 % (0.04) | jw_dlhq_1 GATE->Q [slew 0.2 ns, load 20 fF] |
| fall_capacitance | 49 | 28.6 % (2.86) | jw_pnornand_1 A, worst state B |
| fall_transition | 51 | 1.1 % (0.11) | jw_buf_1 A->X [slew 0.4 ns, load 2.5 fF] |
| internal_power fall_power | 52 | 0.000375 pJ (floor 0.001 pJ) (0.37) | jw_inv_2 A->Y [slew 0.2 ns, load 20 fF] |
| internal_power rise_power | 52 | 1.4 % (0.14) | jw_or2_1 A->X [slew 0.2 ns, load 20 fF] |
| leakage_power | 124 | 11.7 pW (floor 0.013 pW) (902.55) | jw_tielo - (solutions -7.70465e-26 / -7.70465e-26 pW) |
| max_capacitance | 28 | 0.0 % (0.00) | jw_dlhq_1 Q [slew 3 ns, transitions <= 3 ns: the last load index keeps 1.026 ns] |
| max_transition | 28 |  |  |
| rise_capacitance | 49 | 13.9 % (1.39) | jw_pnornand_1 A, worst state !B |
| rise_transition | 51 | 1.2 % (0.12) | jw_or2_1 B->X [slew 0.4 ns, load 2.5 fF] |
| timing_sense | 52 |  |  |
| timing_type | 52 |  |  |
