# Trim controller constraints

current_design trim_ctrl

# Constrain the tester's clock
# The production tester clocks the search at about 1 MHz. A 20 ns period leaves a wide
# margin for a faster tester, and each port side takes 20% of it for the tester's own timing.
set clk_period 20.0
set io_fraction 0.2
create_clock -name clk -period $clk_period [get_ports clk]

# Budget the ports
set io_delay [expr {$clk_period * $io_fraction}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
