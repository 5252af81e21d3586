current_design sequencer

set clk_period 2.5

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# run, done and rst_n come from outside the clock and each meets a two-stage synchroniser,
# so they keep only a one-period bound.
set asynchronous [get_ports {run done rst_n}]
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# OUTPUTS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
