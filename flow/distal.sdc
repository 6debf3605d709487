# CLOCK
# ck_ctl, a quarter of the 400 MHz reference
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set data_inputs [get_ports {reg_en reg_we reg_addr[*] reg_wdata[*]}]
set analog_outputs [get_ports {band line_en[*] m_coarse[*] m_fine[*] s_coarse[*] s_fine[*] r_coarse[*] r_fine[*]
                               m_load ch_load cal locked lost cal_fail ck_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [get_ports reg_rdata[*]]
set_load 0.02 $analog_outputs

# REGISTER PORT
# The host drives and samples the port on ck_ctl.
set_input_delay -max 3.0 -clock clk $data_inputs
set_input_delay -min 0.5 -clock clk $data_inputs
set_output_delay -max 3.0 -clock clk [get_ports reg_rdata[*]]
set_output_delay -min 0.0 -clock clk [get_ports reg_rdata[*]]

# ANALOG PORTS
# The holding registers load a logic cycle after the codes have settled, and the line enables, band
# and cal settle well inside a cycle, so a third of the period is given to the analog side.
set_output_delay -max 3.3 -clock clk $analog_outputs
set_output_delay -min 0.0 -clock clk $analog_outputs

# ASYNCHRONOUS INPUTS
# early meets a two-flop synchroniser and rst_n a reset synchroniser. Both keep a bound on the
# wire to their first register, and neither has a hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {early rst_n}]
set_false_path -hold -from [get_ports {early rst_n}]
