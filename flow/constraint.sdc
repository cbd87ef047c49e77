current_design sequencer

source /opt/signoff/sdc.tcl

# CLOCK
set clk_period 724.6
create_clock -name clk -period $clk_period [get_ports clk]

# PORT DRIVE AND LOAD
# Every output drives a buf_2 interface buffer (1.8 fF) and up to a few hundred um of route to
# the level shifters, so 10 fF is taken as the load.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 $outputs

# PORT BUDGETS
# The controls come from registers on the same bench clock through buf_2 interface buffers, and
# the outputs feed level shifters before the analog switches. Each side gets 20 % of the period
# and the sequencer keeps the remaining 60 %.
set port_delay [expr {0.2 * $clk_period}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside $port_delay $inputs
set_output_delay {*}$outside $port_delay $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
