* Samrix IF buffers, NMOS source followers into 2 pF
.subckt samrix_ifbuf ifp_i ifn_i ifp ifn vbsf vdd vss

* followers
* Low Vt keeps the forced node's follower output high enough for its sink to stay in
* saturation, and the kit's low-Vt device has far less 1/f noise at the IF.
XMfp vdd ifp_i ifp vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=4 ad=3.48 as=4.06 pd=27.5 ps=32.7 $ 7 mS at 0.7 mA, pole near 500 MHz into 2 pF
XMfn vdd ifn_i ifn vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=4 ad=3.48 as=4.06 pd=27.5 ps=32.7 $ 7 mS at 0.7 mA, pole near 500 MHz into 2 pF

* sink bias filter
XRsf vbsf vbsf_f vss sky130_fd_pr__res_high_po_0p35 L=100 $ 100 kohm, no DC current
XCsf vbsf_f vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF, corner 0.8 MHz keeps the bias core's noise off the sinks at the IF

* sinks, mirrored from the 100 uA reference diode (W 2, L 0.5)
XMsp ifp vbsf_f vss vss sky130_fd_pr__nfet_01v8 W=14 L=0.5 nf=2 ad=2.03 as=2.03 pd=16 ps=16 $ 7 x 100 uA
XMsn ifn vbsf_f vss vss sky130_fd_pr__nfet_01v8 W=14 L=0.5 nf=2 ad=2.03 as=2.03 pd=16 ps=16 $ 7 x 100 uA

* wire estimates
Cwp ifp vss 20f $ wire estimate to the IF pad
Cwn ifn vss 20f $ wire estimate to the IF pad
.ends samrix_ifbuf
