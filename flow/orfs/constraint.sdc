# jw_key_bank (ORFS): same constraints as flow/key_bank.sdc.  ORFS reads the period from
# the first "set clk_period" line for abc (ABC_CLOCK_PERIOD_IN_PS).
# Period 80 ns as make block: with the post-layout Liberty, jw_pdff_1 at the slow corner
# (3.00 V, 125 C) has clk->Q 30.4 ns and setup 23.1 ns, so its key-hold loop (Q -> mux -> D)
# alone needs about 54 ns.
set clk_period 80.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]
set inputs [delete_from_list [all_inputs] [get_ports {clk rst_n}]]
set_input_delay  [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]
# rst_n is an asynchronous reset, released synchronously by the system
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports rst_n]
