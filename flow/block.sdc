# ============================================================================
# block.sdc : clock and port timing of the test block
# ============================================================================

set clock_period 10.0
create_clock -name clk -period $clock_period [get_ports clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  [expr {0.2 * $clock_period}] -clock clk $inputs

# Inputs arrive with a slew of 0.1 ns, inside the tables of both libraries, because an
# ideal edge would put the first arc of a port-to-port path below every table's axis
set_input_transition 0.1 $inputs
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_load 0.010 [all_outputs]
