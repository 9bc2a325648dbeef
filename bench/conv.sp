Samrix gain boost against a reference core without inductor and bleed PMOS
.include $ROOT/spice/samrix.sp
.include $ROOT/bench/conv_ref.inc

* The reference uses the product's own switching pair. An extracted core does
* not carry it, so its file is included here, and with the schematic core
* ngspice ignores this second copy.
.include $ROOT/spice/samrix_swpair.sp

.param frf=2.44g
.param flo={frf - 10e6}
.param tlo={1/flo}
.param vrf=5m

* test pin levels for the operating points (0 or 1)
.param force=0
.param bleed=0

* equal headroom: a second pair of loads in parallel with the reference's own
.param lpar=1000

* supply
Vdd vdd 0 {vdd}

* RF and LO sources, each mixer behind its own 50 ohm
Vrf rf_s 0 SIN(0 {vrf} {frf})
Vlop lop_s 0 PULSE({vdd-0.6} {vdd-0.3} 0 100p 100p {tlo/2-100p} {tlo})
Vlon lon_s 0 PULSE({vdd-0.3} {vdd-0.6} 0 100p 100p {tlo/2-100p} {tlo})

* force_p of all three mixers and the product's bleed_off, from 1 kohm like the tester
Vforce fp_s 0 {force * vdd}
Vbleed bo_s 0 {bleed * vdd}
Vlow low 0 0

* product mixer, other test pins idle
Rrf rf_s rf 50
Rlop lop_s lop 50
Rlon lon_s lon 50
Rfp fp_s force_p 1k
Rfn low force_n 1k
Rbo bo_s bleed_off 1k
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
Rfp_r fp_s force_p_r 1k
Rfn_r low force_n_r 1k
Xref rf_r lop_r lon_r ifp_i_r ifn_i_r ifp_r ifn_r force_p_r force_n_r vdd 0 conv_ref_top
Cifp_r ifp_r 0 2p
Cifn_r ifn_r 0 2p

* reference at the product's forced drop
Rrf_e rf_s rf_e 50
Rlop_e lop_s lop_e 50
Rlon_e lon_s lon_e 50
Rfp_e fp_s force_p_e 1k
Rfn_e low force_n_e 1k
Xeq rf_e lop_e lon_e ifp_i_e ifn_i_e ifp_e ifn_e force_p_e force_n_e vdd 0 conv_ref_top
XRxp vdd ifp_i_e 0 sky130_fd_pr__res_high_po_5p73 L={lpar}
XRxn vdd ifn_i_e 0 sky130_fd_pr__res_high_po_5p73 L={lpar}
Cifp_e ifp_e 0 2p
Cifn_e ifn_e 0 2p

* saturation probes of the switches' own type, as in the gain bench
Vpd pd 0 {vdd}
Bpg_r pg_r 0 V = max(v(xref.lop_g), v(xref.lon_g))
Bps_r ps_r 0 V = v(xref.cs)
XMprobe_r pd pg_r ps_r 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=6.4 pd=45.8 ps=51.2
Bpg_e pg_e 0 V = max(v(xeq.lop_g), v(xeq.lon_g))
Bps_e ps_e 0 V = v(xeq.cs)
XMprobe_e pd pg_e ps_e 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=6.4 pd=45.8 ps=51.2

.control
* forced drops
* With force_p high the whole switch current of each mixer flows in its ifp_i
* load. The parallel conductance is stepped until the scaled copy's drop is the
* product's, with lload the product's load as one 5p73 length (two 1.86 um
* segments). Poly end resistance slows the step but does not move where it ends.
alterparam force=1
set lload = 3.72
set lpar = 1000
repeat 5
  set lpar_run = $lpar
  alterparam lpar=$lpar_run
  reset
  op
  let drop = v(vdd) - v(xip.ifp_i)
  let drop_same = v(vdd) - v(ifp_i_r)
  let drop_eq = v(vdd) - v(ifp_i_e)
  let g_next = (1 / $lload + 1 / $lpar_run) * drop_eq / drop - 1 / $lload
  let lpar_next = 1 / g_next
  set lpar = $&lpar_next
end
let drop_mv = 1e3 * drop
let ref_drop_mv = 1e3 * drop_same
let ref_eq_drop_mv = 1e3 * drop_eq
echo "drop_mv = $&drop_mv"
echo "ref_drop_mv = $&ref_drop_mv"
echo "ref_eq_drop_mv = $&ref_eq_drop_mv"
echo "lpar_um = $lpar_run"

* transconductor currents
* With the product's bleed off, Mp1 is cut and the whole of Mn1's current
* flows in the inductor. Each pair then carries its whole Mn1 current, so both
* Mn1 drains sit at nearly the same level.
alterparam force=0
alterparam bleed=1
reset
op
let in1_product_ma = -1e3 * l.xip.xind.l1#branch
let in1_reference_ma = 1e3 * @m.xeq.xmn1.msky130_fd_pr__nfet_01v8[id]
let in1_same_load_ma = 1e3 * @m.xref.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "in1_product_ma = $&in1_product_ma"
echo "in1_reference_ma = $&in1_reference_ma"
echo "in1_same_load_ma = $&in1_same_load_ma"

* running mixers
alterparam bleed=0
reset
save v(rf) v(rf_r) v(rf_e) v(ifp) v(ifn) v(ifp_r) v(ifn_r) v(ifp_e) v(ifn_e)
save v(ifp_i_r) v(ifn_i_r) v(xref.cs) v(xref.lop_g) v(xref.lon_g)
save v(ifp_i_e) v(ifn_i_e) v(xeq.cs) v(xeq.lop_g) v(xeq.lon_g)
save @m.xmprobe_r.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xmprobe_e.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 5p 130n 30n 5p

let vdsat_r = @m.xmprobe_r.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_e = @m.xmprobe_e.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let ifd = v(ifp) - v(ifn)
let ifd_r = v(ifp_r) - v(ifn_r)
let ifd_e = v(ifp_e) - v(ifn_e)
linearize v(rf) v(rf_r) v(rf_e) ifd ifd_r ifd_e v(ifp_i_r) v(ifn_i_r) v(xref.cs) v(xref.lop_g) v(xref.lon_g) vdsat_r v(ifp_i_e) v(ifn_i_e) v(xeq.cs) v(xeq.lop_g) v(xeq.lon_g) vdsat_e
set wr_singlescale
wrdata conv.dat v(rf) v(rf_r) v(rf_e) ifd ifd_r ifd_e v(ifp_i_r) v(ifn_i_r) v(xref.cs) v(xref.lop_g) v(xref.lon_g) vdsat_r v(ifp_i_e) v(ifn_i_e) v(xeq.cs) v(xeq.lop_g) v(xeq.lon_g) vdsat_e
.endc
.end
