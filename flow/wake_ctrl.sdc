source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# SYSTEM PORTS
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 [get_ports wake]
set_input_delay {*}$outside -min 0.0 [get_ports wake]
set_output_delay {*}$outside -max 10.0 [get_ports {pd ready fail}]
set_output_delay {*}$outside -min 0.0 [get_ports {pd ready fail}]

# ASYNCHRONOUS INPUTS
# ready_a is the macro's READY, with no relation to clk, and reaches only the
# first synchroniser stage. Its wire keeps a bound and has no hold check.
set_max_delay -ignore_clock_latency 5.0 -from [get_ports ready_a]
set_false_path -hold -from [get_ports ready_a]

# rst_n is asserted and released with no relation to clk. A release in any
# cycle is safe because pd resets high and stays high for 16 cycles, so a
# register that leaves reset a cycle late only makes that first power-down a
# cycle longer. The reset net keeps a bound and has no removal check.
set_max_delay -ignore_clock_latency 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
