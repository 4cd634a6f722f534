set clk_period 62.5
set port_share 0.3

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports to the analog core
# The analog core has no timing view, so it is given 30% of the period on each side of the ports,
# which leaves 12.5 ns to the half-period paths between the ports and the falling-edge registers.
# The output latch holds decision through the low half and changes it after the rising edge.
set port_delay [expr { $port_share * $clk_period }]
set synchronous_inputs [get_ports {decision cal_en}]
set_input_delay -clock clk -max $port_delay $synchronous_inputs
set_input_delay -clock clk -min 0 $synchronous_inputs
set_output_delay -clock clk -max $port_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# asynchronous reset and power-down
# rst_n and pd are not timed to clk. Their release reaches the registers through the two-stage halt
# synchroniser, which holds the sequencer for two falling edges, so a one-period bound replaces the
# recovery and removal checks.
set asynchronous_inputs [get_ports {rst_n pd}]
set_input_delay -clock clk 0 $asynchronous_inputs
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
