Samrix conversion gain, supply power, switch current and drain margin
.include $ROOT/spice/samrix.sp

.param frf=2.44g
.param flo={frf - 10e6}
.param tlo={1/flo}
.param vrf=5m

* supply
Vdd vdd 0 {vdd}

* RF from 50 ohm
Vrf rf_s 0 SIN(0 {vrf} {frf})
Rrf rf_s rf 50

* LO, 600 mV p-p differential from 50 ohm per side
Vlop lop_s 0 PULSE({vdd-0.6} {vdd-0.3} 0 100p 100p {tlo/2-100p} {tlo})
Vlon lon_s 0 PULSE({vdd-0.3} {vdd-0.6} 0 100p 100p {tlo/2-100p} {tlo})
Rlop lop_s lop 50
Rlon lon_s lon 50

* test pins idle, windows from 1 kohm
Vlow low 0 0
Rfp low force_p 1k
Rfn low force_n 1k
Rbo low bleed_off 1k
Rsn low sel_node 1k
Rsw low sel_win 1k
Rck low comp_clk 1k
Vwh whi_s 0 {vdd-0.25}
Vwl wlo_s 0 {vdd-0.99}
Rwh whi_s vwin_hi 1k
Rwl wlo_s vwin_lo 1k

Xip rf lop lon ifp ifn vwin_hi vwin_lo force_p force_n bleed_off sel_node sel_win comp_clk comp_out vdd 0
+ samrix

* next stage
Cifp ifp 0 2p
Cifn ifn 0 2p
Cout comp_out 0 5f

* saturation probe
* A bench copy of one switch (same low-Vt device and size), with the on gate's and cs's voltages copied onto it,
* gives the saturation voltage that the on switch has at each instant.
Bpg pg 0 V = max(v(xip.lop_g), v(xip.lon_g))
Bps ps 0 V = v(xip.cs)
Vpd pd 0 {vdd}
XMprobe pd pg ps 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=6.4 pd=45.8 ps=51.2

* KLU solves these transients about a quarter faster than the default sparse solver.
.options klu

.control
save v(vdd) v(ifp) v(ifn) v(rf) i(vdd) l.xip.xind.l1#branch v(xip.ifp_i) v(xip.ifn_i) v(xip.cs) v(xip.lop_g) v(xip.lon_g)
save @m.xmprobe.msky130_fd_pr__nfet_01v8_lvt[vdsat]
* A 10 ps largest step reads the gain within 0.02 dB of a 5 ps one at tt, and costs less CPU.
tran 10p 130n 30n 10p

meas tran idd avg i(vdd) from=30n to=130n
meas tran isw avg l.xip.xind.l1#branch from=30n to=130n
let power_mw = -idd * v(vdd)[0] * 1000
let isw_ma = -isw * 1000
echo "power_mw = $&power_mw"
echo "isw_ma = $&isw_ma"

let vdsat = @m.xmprobe.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let ifd = v(ifp) - v(ifn)
linearize ifd v(rf) v(xip.ifp_i) v(xip.ifn_i) v(xip.cs) v(xip.lop_g) v(xip.lon_g) vdsat
set wr_singlescale
wrdata gain.dat ifd v(rf) v(xip.ifp_i) v(xip.ifn_i) v(xip.cs) v(xip.lop_g) v(xip.lon_g) vdsat
.endc
.end
