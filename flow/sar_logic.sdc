current_design sar_logic

# 35 MHz, the stretch clock, so 25 MHz is covered too
set period 28.57
set half [expr {$period / 2.0}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built]} {
    set_propagated_clock [get_clocks clk]
}

# the final timing uses the same derate, so the flow repairs against it
set_timing_derate -late 1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# Every output drives a refsw UP or DN gate set (6 um at 0.15 um, about 10 fF), one
# gate of the top or a pin of the macro, with 10 fF of column wire on top.
set_load 0.020 [all_outputs]

# The latch may take the whole 10 ns of the comparator_speed limit after the
# rising edge, plus 1 ns of clock buffers in the top, and cmp is captured at the
# falling edge.
set_input_delay -clock clk -max 11.0 [get_ports cmp]
set_input_delay -clock clk -min 0.3 [get_ports cmp]

# the row generator launches row_start and releases rst_n 1 ns after a falling edge
set_input_delay -clock clk -clock_fall -max 3.0 [get_ports {row_start rst_n}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {row_start rst_n}]

# The plates must move within 3 ns of the edge that decides them, so that the DAC
# and preamplifier keep their settling time. Outputs are launched from both edges (the
# plate controls also from vcm_return) and have no register behind them, so checking them
# against both edges gives every output 3 ns from its launching edge, and a hold
# requirement of zero.
set output_budget 3.0
set outputs [all_outputs]
set_output_delay -clock clk -max [expr {$half - $output_budget}] $outputs
set_output_delay -clock clk -clock_fall -max [expr {$half - $output_budget}] -add_delay $outputs
set_output_delay -clock clk -min 0 -add_delay $outputs
set_output_delay -clock clk -clock_fall -min 0 -add_delay $outputs
