# jw_key_bank constraints.  CLOCK_PERIOD (ns) comes from the flow (flow.mk).
set period [expr {[info exists ::env(CLOCK_PERIOD)] ? $::env(CLOCK_PERIOD) : 80.0}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]
set inputs [delete_from_list [all_inputs] [get_ports {clk rst_n}]]
set_input_delay  [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]
# rst_n is an asynchronous reset, released synchronously by the system
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports rst_n]
