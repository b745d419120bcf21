current_design osarel_logic

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# The specification's derate, applied here too so that the flow repairs against it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# A fifth of the period (4 ns) lies outside the logic at every clocked port, for the
# comparator behind q and for the 1 kohm lines that the outputs drive into the core. q waits
# in the comparator's SR latch until the next compare, so a minimum of zero is pessimistic.
set port_budget [expr {0.2 * $clk_period}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max $port_budget [get_ports q]
set_input_delay -clock clk -min 0.0 [get_ports q]
set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS RESET
# rst_n reaches only the two synchroniser flops, which release the search on a clock edge.
# Its path keeps a bound of one period and no hold check. It has no input delay, so
# check_setup lists it as an unclocked input.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
