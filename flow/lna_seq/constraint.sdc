current_design lna_seq

# CLOCK
# 124.8 MHz receiver clock (499.2 MHz / 4)
set period 8.01282
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# en is launched by a kit flop of the controller on the same clock edge. The
# maximum covers its clock-to-output delay at the slow corner and the wire,
# the minimum its fastest clock-to-output delay.
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -pin Q [get_ports en]
set_input_delay -max 1.0 -clock clk [get_ports en]
set_input_delay -min 0.1 -clock clk [get_ports en]

# rst_n is asserted asynchronously and released through the synchroniser.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# OUTPUTS
# ready is sampled by a flop of the controller on the next edge. on, fast and
# bypass drive the analog switches' receivers and are not timed.
set_output_delay -max 1.0 -clock clk [get_ports ready]
set_output_delay -min 0.0 -clock clk [get_ports ready]
set_load 0.01 [all_outputs]
