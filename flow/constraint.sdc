# Sequencer at the 1 MHz clock

# at_mean_arrival, so that port budgets count from the registers' mean clock arrival once the
# tree is built
source /opt/signoff/sdc.tcl

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Surroundings
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [get_ports en]
set_load 0.01 [get_ports {ready fault}]

# Port budgets
# rst_n is released by the chip's reset synchronizer on clk, so recovery and removal are timed
# as for any input. The chip's logic takes a fifth of the period on either side.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 200 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# req and pg are asynchronous and enter two-flop synchronizers. Only the wire to the first stage
# is bounded, and their hold checks are cut.
set_input_delay {*}$outside 0 [get_ports {req pg}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {req pg}]
set_false_path -hold -from [get_ports {req pg}]
