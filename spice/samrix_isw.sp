* Samrix switch-current loop, load common mode held at a fixed fraction of VDD through the bleed
.subckt samrix_isw ifp_i ifn_i vbp vbcml bleed_off vdd vss

* load common-mode sense
XRs1 ifp_i cm vss sky130_fd_pr__res_high_po_1p41 L=40 $ about 9.5 kohm, so a forced state passes some 40 uA between the loads
XRs2 ifn_i cm vss sky130_fd_pr__res_high_po_1p41 L=40 $ as XRs1

* reference, 23/30 of VDD: forced drop 7/15 VDD
XRr1 vdd ref1 vss sky130_fd_pr__res_high_po_1p41 L=6 $ seven of thirty 1.7 kohm units on top, 36 uA
XRr2 ref1 ref2 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr3 ref2 ref3 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr4 ref3 ref4 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr5 ref4 ref5 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr6 ref5 ref6 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr7 ref6 ref vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr8 ref refb1 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit, twenty-three below
XRr9 refb1 refb2 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr10 refb2 refb3 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr11 refb3 refb4 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr12 refb4 refb5 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr13 refb5 refb6 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr14 refb6 refb7 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr15 refb7 refb8 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr16 refb8 refb9 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr17 refb9 refb10 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr18 refb10 refb11 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr19 refb11 refb12 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr20 refb12 refb13 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr21 refb13 refb14 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr22 refb14 refb15 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr23 refb15 refb16 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr24 refb16 refb17 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr25 refb17 refb18 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr26 refb18 refb19 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr27 refb19 refb20 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr28 refb20 refb21 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr29 refb21 refb22 vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit
XRr30 refb22 vss vss sky130_fd_pr__res_high_po_1p41 L=6 $ divider unit

* error amplifier
XM1 oa_d ref tail vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long and wide for a low offset
XM2 oa_o cm tail vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM1
XM3 oa_d oa_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, low Vt so the pair keeps its drain headroom at 1.3 V input
XM4 oa_o oa_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM3
XM5 tail vbcml vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/16 of the 50 uA diode, low gm for the loop

* hold while the bleed is off
* The hold opens at once when bleed_off rises but closes only about 150 ns after
* it falls, once Mp1's gate has come back from VDD through Rbp. Closed earlier,
* the amplifier would integrate that recovery and overshoot the bleed.
XMi1 bleed_on bleed_off vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
XMi2 bleed_on bleed_off vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XRd bleed_on dly vss sky130_fd_pr__res_high_po_0p35 L=150 $ about 150 kohm, 150 ns with Cd
XCd dly vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF
XMd dly bleed_off vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties Cd within a nanosecond
XMj1 hold_b dly vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
XMj2 hold_b dly vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XMk1 hold_on hold_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
XMk2 hold_on hold_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XMhn oa_o hold_on ctl vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ hold switch
XMhp oa_o hold_b ctl vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold switch
XCh ctl_z vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 $ 3.2 pF dominant pole and hold
XRz ctl ctl_z vss sky130_fd_pr__res_high_po_0p35 L=16 $ about 16 kohm, zero near 3 MHz against the pole at Mp1's gate

* bleed reference
XMc vbp ctl vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ up to 100 uA at the top of the amplifier output
XMrp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Mp1 replica, same L
.ends samrix_isw
