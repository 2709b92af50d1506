current_design controller

# CLOCK
set period 156.25
create_clock -name clk -period $period [get_ports clk]

# SYNCHRONOUS PORTS
# A fifth of the period is given to the wiring on either side of a port. The control
# lines drive the IP's own CMOS buffers, and DATA and VALID are sampled on the same clock.
set port_budget [expr {0.2 * $period}]
set outputs [all_outputs]
set_output_delay -clock clk -max $port_budget $outputs
set_output_delay -clock clk -min 0 $outputs

# ASYNCHRONOUS INPUTS
# RST_N, MODE and COMP change at any time, and each meets two flip-flops first. The
# input delay only gives the timer a start point. The max delay replaces the setup
# check and keeps their wiring within the same budget, and no hold check applies.
set asynchronous [get_ports {rst_n mode comp}]
set_input_delay -clock clk 0 $asynchronous
set_max_delay -ignore_clock_latency -from $asynchronous $port_budget
set_false_path -hold -from $asynchronous

# ELECTRICAL
# Liberty gives no fanout limit, so one is set here for the flow to repair.
set_max_fanout 16 [current_design]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 $outputs
