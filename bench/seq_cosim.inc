* samrix_seq co-simulated in Icarus, with kit buffers on every output
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt samrix_seq_dig test_en test_clk comp_out force_p force_n bleed_off sel_node sel_win comp_clk test_sdo vdd vss

* Input bridges
Ain [%vd(comp_out vss) %vd(test_clk vss) %vd(test_en vss)] [comp_out_d test_clk_d test_en_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Sequencer
* The path is absolute because every run has its own folder. signoff puts the
* project root in for $ROOT, also in an included file like this one.
* The output delay stands in for the flops' clock-to-output time. It must not
* be shorter than the bench's largest time step, or an output that falls inside
* an accepted step cuts that step back and Icarus reports a time reversal.
Aseq [comp_out_d test_clk_d test_en_d] [force_p_d force_n_d bleed_off_d sel_node_d sel_win_d comp_clk_d test_sdo_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/samrix_seq.vvp"] delay=300p

* Output bridges
Aout [force_p_d force_n_d bleed_off_d sel_node_d sel_win_d comp_clk_d test_sdo_d]
+ [force_p_b force_n_b bleed_off_b sel_node_b sel_win_b comp_clk_b test_sdo_b] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* Output drivers
* The bridges switch ideal sources referred to ground, so each output is
* rebuilt by a kit buffer on vdd and vss before it reaches the analog blocks.
Xforce_p   force_p_b   vss vss vdd vdd force_p   sky130_fd_sc_hd__buf_2
Xforce_n   force_n_b   vss vss vdd vdd force_n   sky130_fd_sc_hd__buf_2
Xbleed_off bleed_off_b vss vss vdd vdd bleed_off sky130_fd_sc_hd__buf_2
Xsel_node  sel_node_b  vss vss vdd vdd sel_node  sky130_fd_sc_hd__buf_2
Xsel_win   sel_win_b   vss vss vdd vdd sel_win   sky130_fd_sc_hd__buf_2
Xcomp_clk  comp_clk_b  vss vss vdd vdd comp_clk  sky130_fd_sc_hd__buf_2
Xtest_sdo  test_sdo_b  vss vss vdd vdd test_sdo  sky130_fd_sc_hd__buf_2

* Routing to the analog blocks
Cforce_p   force_p   vss 15f $ wire estimate
Cforce_n   force_n   vss 15f $ wire estimate
Cbleed_off bleed_off vss 15f $ wire estimate
Csel_node  sel_node  vss 15f $ wire estimate
Csel_win   sel_win   vss 15f $ wire estimate
Ccomp_clk  comp_clk  vss 15f $ wire estimate
Ctest_sdo  test_sdo  vss 15f $ wire estimate

.ends samrix_seq_dig
