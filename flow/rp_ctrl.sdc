# rp_ctrl: the reference at its fastest and the ring's divided clock, at the pins of the macro.

current_design rp_ctrl

# fastest reference: 100 MHz
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
# div128 at the ring's fastest band over the search (about 1.3 GHz / 128), tighter than 800 MHz / 128
create_clock -name div128 -period 96.0 [get_ports div128]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# the two clocks run apart: every crossing (rp_sync, rp_lor's toggle and clear, lor's gates)
# keeps a bound of one reference period and no hold check
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div128]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks div128] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div128]
set_false_path -hold -from [get_clocks div128] -to [get_clocks ref_clk]

set inputs [list rst_n near vc_lo vc_hi skip reg_we {reg_addr[*]} {reg_wdata[*]}]
set outputs [all_outputs]

# ports face the analog blocks and a register bus on the reference: a fifth of the period outside
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports $inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {ref_clk div128}]
set_load 0.01 $outputs
set_input_delay -max 2.0 -clock ref_clk [get_ports $inputs]
set_input_delay -min 0.0 -clock ref_clk [get_ports $inputs]
set_output_delay -max 2.0 -clock ref_clk $outputs
set_output_delay -min 0.0 -clock ref_clk $outputs
# open_n leaves on the falling edge; rp_div8 sets rdy once open_n is high while ref_t is still low,
# so it has to arrive before the next rising edge (ref_t lags ref): 1 ns for the wire and rdy's gate
set_output_delay -max 1.0 -clock ref_clk [get_ports open_n]

set_max_transition 1.5 [current_design]
set_max_fanout 16 [current_design]

# sign-off's 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
