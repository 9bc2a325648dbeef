* Samrix switching pair with poly loads
.subckt samrix_swpair cs lop_g lon_g ifp_i ifn_i vdd vss

* switches
XM2 ifp_i lop_g cs vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=6.4 pd=45.8 ps=51.2 $ Vgs near 1 V at the full 2.4 mA, low Vt for 1.6 instead of 6 nV/rtHz at the gate at 10 MHz
XM3 ifn_i lon_g cs vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=6.4 pd=45.8 ps=51.2 $ as XM2

* loads
* Each load is two series segments, drawn interdigitated (P N N P) between dummies.
XRLp1 vdd rlp vss sky130_fd_pr__res_high_po_5p73 L=1.86 $ half of 356 ohm with its contacts; 0.78 V forced drop at 2.2 mA
XRLp2 rlp ifp_i vss sky130_fd_pr__res_high_po_5p73 L=1.86 $ second half
XRLn1 vdd rln vss sky130_fd_pr__res_high_po_5p73 L=1.86 $ as XRLp1
XRLn2 rln ifn_i vss sky130_fd_pr__res_high_po_5p73 L=1.86 $ as XRLp2
XCLp ifp_i vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 $ 1 pF holds the drop near its average
XCLn ifn_i vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 $ 1 pF holds the drop near its average
.ends samrix_swpair
