current_design sequencer

# CLOCK
# 400 ns is the period of the VCO's fastest corner, 2.5 MHz.
set period 400
create_clock -name osc -period $period [get_ports osc]
set_clock_uncertainty -setup 0.2 [get_clocks osc]
set_clock_uncertainty -hold 0.05 [get_clocks osc]

# INPUTS
# ref4 and rst_n are asynchronous to osc. ref4 enters a two-stage synchroniser, and
# rst_n is timed as if launched by osc, so recovery and removal are checked too.
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {ref4 rst_n}]
set_input_delay -clock osc -max [expr {0.2 * $period}] [get_ports {ref4 rst_n}]
set_input_delay -clock osc -min 0 [get_ports {ref4 rst_n}]

# OUTPUTS
# Each output drives one sg13g2_buf_1 of the sequencer's I/O cell.
set_load 0.005 [all_outputs]
set_output_delay -clock osc -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock osc -min 0 [all_outputs]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
