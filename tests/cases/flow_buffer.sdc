# One buffer between two ports

create_clock -name clk -period 10

set_input_delay 0.5 -clock clk [get_ports a]
set_output_delay 2.0 -clock clk [get_ports y]
set_load 0.5 [get_ports y]
