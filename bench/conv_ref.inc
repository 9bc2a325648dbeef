* Reference mixer for the gain-boost comparison
* The same Mn1 with its input network, switches and loads as the product core,
* with no bleed PMOS, no inductor (Mn1's drain is the switches' common source)
* and no padding. rload sets the load length so a second copy can be given the
* product's headroom.

.subckt conv_ref_core rf cs lop_g lon_g ifp_i ifn_i vbn vdd vss lload=5.0

* input coupling and gate bias
XCin rf gn sky130_fd_pr__cap_mim_m3_1 w=45 l=45 mult=1
XRbn vbn gn vss sky130_fd_pr__res_high_po_0p35 L=23

* transconductor
XMn1 cs gn vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.4 nf=20 ad=14.5 as=14.5 pd=110 ps=110

* switches
XM2 ifp_i lop_g cs vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.4 pd=45.8 ps=51.2
XM3 ifn_i lon_g cs vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.4 pd=45.8 ps=51.2

* loads
XRLp vdd ifp_i vss sky130_fd_pr__res_high_po_5p73 L={lload}
XRLn vdd ifn_i vss sky130_fd_pr__res_high_po_5p73 L={lload}
XCLp ifp_i vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1
XCLn ifn_i vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1

Cw_cs cs vss 25f $ wire estimate, both product nets in one
.ends conv_ref_core

* reference top, the product's other blocks around the reference core
.subckt conv_ref_top rf lop lon ifp ifn vdd vss lload=5.0
Xbias vbn vbp vbcml vbsf vdd vss samrix_bias
Xlo lop lon lop_g lon_g low low vbcml vdd vss samrix_lobuf
Xcore rf cs lop_g lon_g ifp_i ifn_i vbn vdd vss conv_ref_core lload={lload}
Xif ifp_i ifn_i ifp ifn vbsf vdd vss samrix_ifbuf
Rlow low vss 1k
Cw_vbn vbn vss 20f $ wire estimate
Cw_vbp vbp vss 20f $ wire estimate
Cw_vbcml vbcml vss 30f $ wire estimate
Cw_vbsf vbsf vss 30f $ wire estimate
.ends conv_ref_top
