###############################################################################
# Created by write_sdc
###############################################################################
current_design distal_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name host -period 20.0000 [get_ports {reg_en}]
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_input_delay 3.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {reg_addr[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_max_delay\
    -ignore_clock_latency\
    -from [list [get_ports {early}]\
           [get_ports {rst_n}]] 5.0000
