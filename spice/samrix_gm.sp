* Samrix transconductor, NMOS common source with AC-coupled bleed PMOS
.subckt samrix_gm rf gmd vbn vbp bleed_off vdd vss

* input coupling and gate bias
XCin rf gn sky130_fd_pr__cap_mim_m3_1 w=45 l=45 mult=1 $ 4.2 pF keeps 95 % of the pin at Mn1's gate
XRbn vbn gn vss sky130_fd_pr__res_high_po_0p35 L=23 $ 24 kohm, corner 1.6 MHz with Cin
XCc rf gp sky130_fd_pr__cap_mim_m3_1 w=35 l=35 mult=1 $ 2.5 pF, Mp1 sees most of the pin
XRbp pb gp vss sky130_fd_pr__res_high_po_0p35 L=5.5 $ 6.4 kohm, 20 ns bleed_off settling with Cc

* transconductors
XMn1 gmd gn vss vss sky130_fd_pr__nfet_01v8 W=200 L=0.4 nf=40 ad=29.0 as=29.0 pd=220.0 ps=220.0 $ 4.8 mA at tt, wide for gm per current, L 0.4 for ro at gmd
XMp1 gmd gp vdd vdd sky130_fd_pr__pfet_01v8 W=300 L=0.4 nf=60 ad=43.5 as=43.5 pd=330 ps=330 $ bleed set by the switch-current loop, 1.1 to 4.5 mA, wide so it stays saturated at ss_hot

* bleed_off moves the far end of Rbp from vbp to vdd
XMi1 bleed_on bleed_off vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
XMi2 bleed_on bleed_off vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
XMtn vbp bleed_on pb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, no DC current
XMtp vbp bleed_off pb vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, no DC current
XMpu pb bleed_on vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls Mp1's gate to vdd
.ends samrix_gm
