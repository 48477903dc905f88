current_design todra_ctrl

# CLOCK
# 25 MHz sample clock from the stage's clock input
set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en rst_n}]
set_load 0.02 [get_ports {pd hold ready}]
set_output_delay [expr 0.2 * $clk_period] -clock clk [get_ports {pd hold ready}]

# ASYNCHRONOUS INPUTS
# en and rst_n are asynchronous to clk and enter through two-flop synchronisers; their
# delay is only bounded, and they carry no hold check.
set_input_delay 0.0 -clock clk [get_ports {en rst_n}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
