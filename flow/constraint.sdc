# cauxo_search timing constraints, at eight times the fastest search clock (2 MHz)
source /opt/signoff/sdc.tcl

create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set synchronous_inputs [get_ports {rst_n en dwell[*] bypass warm start_code[*] start_fine}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# port budgets from the mean clock arrival at the registers
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 12.5 $synchronous_inputs
set_input_delay {*}$outside -min 1.0 $synchronous_inputs
set_output_delay {*}$outside -max 12.5 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# The detector's above is asynchronous to clk and lands on the two-flop
# synchroniser, so it keeps only a bound on its wire and no hold check.
# Its input delay only clocks the port, and the bound ignores the tree.
set_input_delay 0.0 -clock clk [get_ports above]
set_max_delay -ignore_clock_latency -from [get_ports above] 10.0
set_false_path -hold -from [get_ports above]
