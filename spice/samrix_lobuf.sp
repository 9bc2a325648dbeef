* samrix_lobuf: two-stage CML LO buffer with replica swing control and force inputs
.subckt samrix_lobuf lop lon lop_g lon_g force_p force_n vbcml vdd vss

* stage 1, DC-coupled at the LO common mode
XM1 mid_n lop t1 vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ steers 0.47 mA with 0.3 V per side, about 20 fF at the pin
XM2 mid_p lon t1 vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as XM1
XR1a vdd mid_n1 vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ three load units, 1.2 kohm, 0.9 of the stage 2 swing
XR1b mid_n1 mid_n2 vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ load unit
XR1c mid_n2 mid_n vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ load unit
XR2a vdd mid_p1 vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ as XR1a
XR2b mid_p1 mid_p2 vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ load unit
XR2c mid_p2 mid_p vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ load unit
XM7 t1 vctl s1 vss sky130_fd_pr__nfet_01v8 W=36 L=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 $ three tail units, 0.3 of stage 2
XM8 s1 lo_en vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ about 20 mV drop, off when forced
Cw1 mid_n vss 10f $ wire estimate
Cw2 mid_p vss 10f $ wire estimate

* stage 2, main pair
XM3 lop_g mid_n t2m vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1.6 mA with its source near 0.7 V, so the tail keeps headroom
XM4 lon_g mid_p t2m vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XM3
XM11 t2m vctl s2m vss sky130_fd_pr__nfet_01v8 W=120 L=0.5 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38 $ ten tail units
XM9 s2m lo_en vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ source switch, about 25 mV at 1.6 mA

* stage 2, force pair
* The force pair copies the main pair and its tail, so a forced level equals a full LO swing.
XM5 lon_g force_p t2f vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XM3, gate at VDD like the on half
XM6 lop_g force_n t2f vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XM5
XM28 t2f vctl s2f vss sky130_fd_pr__nfet_01v8 W=120 L=0.5 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38 $ as XM11
XM10 s2f frc_en vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ as XM9

* stage 2 loads and tail
XRp vdd lop_g vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ load unit, 400 ohm, 48 ps with the switch gate
XRn vdd lon_g vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ load unit
Cwp lop_g vss 30f $ wire estimate
Cwn lon_g vss 30f $ wire estimate

* replica of the on half at one tenth
XRr1 vdd rep1 vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ ten load units in series
XRr2 rep1 rep2 vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ load unit
XRr3 rep2 rep3 vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ load unit
XRr4 rep3 rep4 vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ load unit
XRr5 rep4 rep5 vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ load unit
XRr6 rep5 rep6 vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ load unit
XRr7 rep6 rep7 vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ load unit
XRr8 rep7 rep8 vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ load unit
XRr9 rep8 rep9 vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ load unit
XRr10 rep9 rep vss sky130_fd_pr__res_high_po_2p85 L=2.35 $ load unit
XM12 rep vdd r1 vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ one tenth of XM3, gate high as in the on half
XM14 r1 vctl r2 vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ one tail unit, 160 uA
XM13 r2 vdd vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one tenth of XM9

* swing reference, 0.35 VDD below VDD
XRt1 vdd ref1 vss sky130_fd_pr__res_high_po_0p35 L=4 $ seven of twenty units on top, 18 uA in all
XRt2 ref1 ref2 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRt3 ref2 ref3 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRt4 ref3 ref4 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRt5 ref4 ref5 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRt6 ref5 ref6 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRt7 ref6 ref vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRb1 ref refb1 vss sky130_fd_pr__res_high_po_0p35 L=4 $ thirteen units below
XRb2 refb1 refb2 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRb3 refb2 refb3 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRb4 refb3 refb4 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRb5 refb4 refb5 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRb6 refb5 refb6 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRb7 refb6 refb7 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRb8 refb7 refb8 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRb9 refb8 refb9 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRb10 refb9 refb10 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRb11 refb10 refb11 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRb12 refb11 refb12 vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit
XRb13 refb12 vss vss sky130_fd_pr__res_high_po_0p35 L=4 $ divider unit

* swing loop
* The loop sets the tail current to the reference drop over the replica load, so the swing
* follows VDD and the resistor ratio instead of the bias current.
XM17 ota_d ref ota_t vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 25 uA each side, wide for a low Vgs
XM18 g rep ota_t vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XM17, replica on the inverting side
XM19 ota_d ota_d vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ mirror load, wide so XM17 keeps its drain headroom
XM20 g ota_d vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XM19
XM21 ota_t vbcml vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the bias diode, 50 uA, lower gm for phase margin
XC1 g vdd sky130_fd_pr__cap_mim_m3_1 W=38 L=38 $ 3 pF dominant pole, crossover well below the vctl pole near 0.2 GHz
XM16 vctl g vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 160 uA, short so g stays near 0.9 V
XM15 vctl vctl vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ diode, one tail unit, keeps vctl low impedance

* force decode
XM22 nor_m force_p vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up, nanosecond edges are enough
XM23 lo_en force_n nor_m vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM22
XM24 lo_en force_p vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pull-down
XM25 lo_en force_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM24
XM26 frc_en lo_en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter for the force tail
XM27 frc_en lo_en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM26

.ends samrix_lobuf
