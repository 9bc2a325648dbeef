* Reference mixer for the gain-boost comparison
* The product's bias, LO buffer, switching pair with its loads and IF buffers
* around the same Mn1 and input network, with no bleed PMOS, no inductor (Mn1's
* drain is the switches' common source) and no padding. The load nodes are
* ports, so the bench can hang extra load on them.

.subckt conv_ref_top rf lop lon ifp_i ifn_i ifp ifn force_p force_n vdd vss
Xbias vbn vbcml vbsf vss vdd vss samrix_bias
Xlo lop lon lop_g lon_g force_p force_n vbcml vdd vss samrix_lobuf

* Mn1 and its input network as in samrix_gm
XCin rf gn sky130_fd_pr__cap_mim_m3_1 w=45 l=45 mult=1
XRbn vbn gn vss sky130_fd_pr__res_high_po_0p35 L=23
XMn1 cs gn vss vss sky130_fd_pr__nfet_01v8 W=200 L=0.4 nf=40 ad=29 as=29 pd=220 ps=220

Xsw cs lop_g lon_g ifp_i ifn_i vdd vss samrix_swpair
Xif ifp_i ifn_i ifp ifn vbsf vdd vss samrix_ifbuf

Cw_cs cs vss 25f $ wire estimate, both product nets in one
Cw_vbn vbn vss 20f $ wire estimate
Cw_vbcml vbcml vss 30f $ wire estimate
Cw_vbsf vbsf vss 30f $ wire estimate
.ends conv_ref_top
