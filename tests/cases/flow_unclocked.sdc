# No clock, so no path is timed

set_load 0.5 [get_ports y]
