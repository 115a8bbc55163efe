###############################################################################
# Created by write_sdc
###############################################################################
current_design phy_ctrl
create_clock -name clk250 -period 4.0000 [get_ports {clk250}]
set_max_delay\
    -ignore_clock_latency\
    -from [list [get_clocks {clk125}]\
           [get_clocks {clk250}]] 4.0000
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
