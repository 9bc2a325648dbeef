* Samrix mixer core
.include samrix_gm.sp
.include samrix_swpair.sp

.subckt samrix_core rf gmd cs lop_g lon_g ifp_i ifn_i vbn vbp bleed_off vdd vss
Xgm rf gmd vbn vbp bleed_off vdd vss samrix_gm
Xsw cs lop_g lon_g ifp_i ifn_i vdd vss samrix_swpair

* padding at gmd
XCpad gmd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 $ 0.21 pF, peak near the band with low MIM, past it with high MIM at the cold corners

.ends samrix_core
