* samrix_comp: test comparator with node and window selectors

.subckt samrix_comp ifp_i ifn_i vwin_hi vwin_lo sel_node sel_win comp_clk comp_out vdd vss

* select drive
XMsnp seln_b sel_node vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four small TG gates
XMsnn seln_b sel_node vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS for a mid-rail trip
XMswp selw_b sel_win vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the node select
XMswn selw_b sel_win vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the node select

* node selector
XMtpn ifp_i seln_b node vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes 0.2 V to about 0.8 V
XMtpp ifp_i sel_node node vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the upper half, 2x for hole mobility
XMtnn ifn_i sel_node node vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the ifp_i gate
XMtnp ifn_i seln_b node vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the ifp_i gate

* window selector
XMthn vwin_hi selw_b win vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the node gates, so both inputs see equal R and C
XMthp vwin_hi sel_win win vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the node gates
XMtln vwin_lo sel_win win vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the node gates
XMtlp vwin_lo selw_b win vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the node gates

* clock phases
XMc1p clkb comp_clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the isolation NMOS and the second stage
XMc1n clkb comp_clk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XMc2p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=0.87 pd=6.58 ps=9.87 $ drives the tail and four precharge gates, about 15 fF
XMc2n clkd clkb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS

* gate isolation
XRn node nr vss sky130_fd_pr__res_high_po_0p35 L=5 $ 5k, so the switch charge splits alike on both inputs
XRw win wr vss sky130_fd_pr__res_high_po_0p35 L=5 $ matches XRn
XMinp nr comp_clk gn vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens first, on comp_clk itself
XMinn nr clkb gn vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ opens one inverter later, still ahead of the tail
XMiwp wr comp_clk gw vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMinp
XMiwn wr clkb gw vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMinn
XCn gn vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ 32 fF hold, so the tail kick on the floating gate stays small with low MIM and cold slow devices
XCw gw vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ matches XCn

* strongarm input pair and tail
XMtail tail clkd vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=0.87 pd=6.58 ps=9.87 $ keeps the tail drop small at 0.76 V common mode
XMin1 dn gn tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=2 ad=0.58 as=0.87 pd=6.58 ps=9.87 $ low Vt, so a 0.76 V window at ss_cold still has overdrive
XMin2 dw gw tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=2 ad=0.58 as=0.87 pd=6.58 ps=9.87 $ matches XMin1

* regenerative latch
XMln1 on ow dn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration, half the input pair
XMln2 ow on dw vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMln1
XMlp1 on ow vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the losing side at VDD
XMlp2 ow on vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMlp1

* precharge while comp_clk is low
XMpo1 on clkd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in well under the 10 ns low phase
XMpo2 ow clkd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMpo1
XMpd1 dn clkd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the integration nodes too
XMpd2 dw clkd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMpd1

* latch output buffers
XMbn1p sn on vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load on on and ow whatever the SR state
XMbn1n sn on vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, mid-rail trip
XMbw1p sw ow vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMbn1p
XMbw1n sw ow vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMbn1n
XMbn2p setb sn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores active-low drive for the NANDs
XMbn2n setb sn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XMbw2p rstb sw vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMbn2p
XMbw2n rstb sw vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XMbn2n

* sr latch, set by setb low
XMs1p q setb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XMs2p q qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XMs1n q setb s_mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair at 2x the inverter NMOS
XMs2n s_mid qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XMr1p qb rstb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the set NAND
XMr2p qb q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the set NAND
XMr1n qb rstb r_mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the set NAND
XMr2n r_mid q vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the set NAND

* output buffer
XMop comp_out qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 fF digital load
XMon comp_out qb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 fF digital load
XMdp xq q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy load, balances q against qb
XMdn xq q vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy load

* wire estimates
Cw_ifp ifp_i vss 5f $ wire estimate, run from the mixer loads
Cw_ifn ifn_i vss 5f $ wire estimate, run from the mixer loads
Cw_node node vss 3f $ wire estimate
Cw_win win vss 3f $ wire estimate
Cw_clk comp_clk vss 10f $ wire estimate, from the sequencer
Cw_out comp_out vss 10f $ wire estimate, to the sequencer
.ends samrix_comp
