Samrix core alone, forced drop with the switch gates held
.include $ROOT/spice/samrix_ind.sp

* supply
Vdd vdd 0 {vdd}

* bias: one-finger diode references, each carrying a finger's share of the
* transconductor currents (Mn1 3.4 mA over 40 fingers, Mp1 1.5 mA over 60)
Irn vdd vbn 85u
XMrn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Irp vbp 0 25u
XMrp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* switch gates held: lop_g at vdd, lon_g at 0; rf from 50 ohm; bleed on
Vhigh high 0 {vdd}
Rlop high lop_g 1k
Rlon lon_g 0 1k
Rrf rf 0 50
Rbo bleed_off 0 1k

Xind gmd cs samrix_ind
Xcore rf gmd cs lop_g lon_g ifp_i ifn_i vbn vbp bleed_off vdd 0 samrix_core

.control
save v(vdd) v(ifp_i) v(ifn_i) v(cs) l.xind.l1#branch
op
let drop_mv = 1000 * (v(vdd) - v(ifp_i))
let off_mv = 1000 * (v(vdd) - v(ifn_i))
let isw_ma = -1000 * l.xind.l1#branch
let cs_v = v(cs)
echo "drop_mv = $&drop_mv"
echo "off_mv = $&off_mv"
echo "isw_ma = $&isw_ma"
echo "cs_v = $&cs_v"
.endc
.end
