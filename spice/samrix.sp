* Samrix analog top
.include samrix_ind.sp

.subckt samrix rf lop lon ifp ifn vwin_hi vwin_lo force_p force_n bleed_off sel_node sel_win
+ comp_clk comp_out vdd vss
Xbias vbn vbcml vbsf bleed_off vdd vss samrix_bias
Xisw ifp_i ifn_i vbp vbcml bleed_off vdd vss samrix_isw
Xlo lop lon lop_g lon_g force_p force_n vbcml vdd vss samrix_lobuf
Xcore rf gmd cs lop_g lon_g ifp_i ifn_i vbn vbp bleed_off vdd vss samrix_core
Xind gmd cs samrix_ind
Xif ifp_i ifn_i ifp ifn vbsf vdd vss samrix_ifbuf
Xcomp ifp_i ifn_i vwin_hi vwin_lo sel_node sel_win comp_clk comp_out vdd vss samrix_comp

* bias wire estimates
Cw_vbn vbn vss 20f $ wire estimate
Cw_vbp vbp vss 20f $ wire estimate
Cw_vbcml vbcml vss 30f $ wire estimate
Cw_vbsf vbsf vss 30f $ wire estimate
.ends samrix
