Samrix gain boost against a reference core without inductor and bleed PMOS
.include $ROOT/spice/samrix.sp
.include $ROOT/bench/conv_ref.inc

.param frf=2.44g
.param flo={frf - 10e6}
.param tlo={1/flo}
.param vrf=5m

* Load length for equal headroom: the product's switch current over the
* reference's (2.35 mA over 3.4 mA at tt) times the product's length 5.0.
.param lload_eq=3.45

* supply
Vdd vdd 0 {vdd}

* RF and LO sources, each mixer behind its own 50 ohm
Vrf rf_s 0 SIN(0 {vrf} {frf})
Vlop lop_s 0 PULSE({vdd-0.6} {vdd-0.3} 0 100p 100p {tlo/2-100p} {tlo})
Vlon lon_s 0 PULSE({vdd-0.3} {vdd-0.6} 0 100p 100p {tlo/2-100p} {tlo})

* product mixer, test pins idle
Rrf rf_s rf 50
Rlop lop_s lop 50
Rlon lon_s lon 50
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
Cifp ifp 0 2p
Cifn ifn 0 2p
Cout comp_out 0 5f

* reference, same loads
Rrf_r rf_s rf_r 50
Rlop_r lop_s lop_r 50
Rlon_r lon_s lon_r 50
Xref rf_r lop_r lon_r ifp_r ifn_r vdd 0 conv_ref_top lload=5.0
Cifp_r ifp_r 0 2p
Cifn_r ifn_r 0 2p

* reference, loads scaled to the product's headroom
Rrf_e rf_s rf_e 50
Rlop_e lop_s lop_e 50
Rlon_e lon_s lon_e 50
Xeq rf_e lop_e lon_e ifp_e ifn_e vdd 0 conv_ref_top lload={lload_eq}
Cifp_e ifp_e 0 2p
Cifn_e ifn_e 0 2p

* saturation probes, as in the gain bench
Vpd pd 0 {vdd}
Bpg_r pg_r 0 V = max(v(xref.lop_g), v(xref.lon_g))
Bps_r ps_r 0 V = v(xref.cs)
XMprobe_r pd pg_r ps_r 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.4 pd=45.8 ps=51.2
Bpg_e pg_e 0 V = max(v(xeq.lop_g), v(xeq.lon_g))
Bps_e ps_e 0 V = v(xeq.cs)
XMprobe_e pd pg_e ps_e 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.4 pd=45.8 ps=51.2

.control
save v(rf) v(ifp) v(ifn) v(ifp_r) v(ifn_r) v(ifp_e) v(ifn_e)
save v(xref.ifp_i) v(xref.ifn_i) v(xref.cs) v(xref.lop_g) v(xref.lon_g)
save v(xeq.ifp_i) v(xeq.ifn_i) v(xeq.cs) v(xeq.lop_g) v(xeq.lon_g)
save @m.xmprobe_r.msky130_fd_pr__nfet_01v8[vdsat] @m.xmprobe_e.msky130_fd_pr__nfet_01v8[vdsat]
save i(vdd) l.xip.xind.l1#branch @m.xref.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 5p 130n 30n 5p

let vdsat_r = @m.xmprobe_r.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_e = @m.xmprobe_e.msky130_fd_pr__nfet_01v8[vdsat]
let ifd = v(ifp) - v(ifn)
let ifd_r = v(ifp_r) - v(ifn_r)
let ifd_e = v(ifp_e) - v(ifn_e)
linearize v(rf) ifd ifd_r ifd_e v(xref.ifp_i) v(xref.ifn_i) v(xref.cs) v(xref.lop_g) v(xref.lon_g) vdsat_r v(xeq.ifp_i) v(xeq.ifn_i) v(xeq.cs) v(xeq.lop_g) v(xeq.lon_g) vdsat_e
set wr_singlescale
wrdata conv.dat v(rf) ifd ifd_r ifd_e v(xref.ifp_i) v(xref.ifn_i) v(xref.cs) v(xref.lop_g) v(xref.lon_g) vdsat_r v(xeq.ifp_i) v(xeq.ifn_i) v(xeq.cs) v(xeq.lop_g) v(xeq.lon_g) vdsat_e
.endc
.end
