# Samrix self-test sequencer, test mode

# Clock
create_clock -name test_clk -period 20 [get_ports test_clk]
set_clock_uncertainty -setup 0.2 [get_clocks test_clk]
set_clock_uncertainty -hold 0.05 [get_clocks test_clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# comp_out comes from the comparator's minimum output inverter, close to an inv_1.
# 10 fF is about one selector's inverter and transmission gates.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {test_clk test_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports comp_out]
set_load 0.01 [all_outputs]

# Tester ports
# The tester launches test_en and strobes test_sdo on its own test_clk edge,
# which reaches our pin later than the tester sees it. We allow 5 ns each way
# for its skew, the pads and the board, and ask no hold beyond the edge.
set_input_delay -clock test_clk -max 5 [get_ports test_en]
set_input_delay -clock test_clk -min 0 [get_ports test_en]
set_output_delay -clock test_clk -max 5 [get_ports test_sdo]
set_output_delay -clock test_clk -min 0 [get_ports test_sdo]

# test_en clears at once and its release is resampled by reset_sync, so a release
# that misses the removal window only costs a cycle. The recovery check stays.
set_false_path -hold -from [get_ports test_en]

# Comparator
# comp_out moves only after a comp_clk rise: one clock-to-output, then up to
# 5 ns of decision (the comp_resolve row). It cannot move sooner than 0.5 ns.
set_input_delay -clock test_clk -max 6 [get_ports comp_out]
set_input_delay -clock test_clk -min 0.5 [get_ports comp_out]

# Analog controls
# The selectors and the LO buffer must settle in the second half of the cycle,
# ahead of the next comp_clk rise. The comparator tracks while comp_clk is low,
# so the selectors may move on the edge that drops it and no hold is asked.
set analog_outputs [get_ports {force_p force_n bleed_off sel_node sel_win comp_clk}]
set_output_delay -clock test_clk -max 10 $analog_outputs
set_output_delay -clock test_clk -min 0 $analog_outputs
