current_design phaser_ctrl

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]

# SYNCHRONOUS PORTS
# rst_n is released in step with clk by the block that drives strobe, so its release is
# timed (recovery and removal) like any other input.
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {rst_n strobe state[*] err_clr}]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# SERIAL PORT
# sclk, sdi and cs_n are asynchronous and land on the first synchroniser stage only.
set_false_path -from [get_ports {sclk sdi cs_n}]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05
