Samrix operating point, in-band transconductance and the linearity ratio
.include $ROOT/spice/samrix.sp

* supply
Vdd vdd 0 {vdd}

* RF from 50 ohm, LO at its mid level from 50 ohm per side
Vrf rf_s 0 DC 0 AC 1
Rrf rf_s rf 50
Vlo lo_s 0 {vdd-0.45}
Rlop lo_s lop 50
Rlon lo_s lon 50

* force_p high so one switch carries the whole current, other test pins low
Vhigh high 0 {vdd}
Vlow low 0 0
Rfp high force_p 1k
Rfn low force_n 1k
Vbo bo_s 0 0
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

.control
save v(vdd) v(rf) l.xip.xind.l1#branch v(xip.cs) v(xip.ifp_i)
op
let isw = l.xip.xind.l1#branch
let isw_ma = -isw * 1000
let vcs = v(xip.cs)
let vsup = v(vdd)
set supply = $&vsup
let drop1_mv = 1000 * (v(vdd) - v(xip.ifp_i))
echo "isw_ma = $&isw_ma"
echo "cs_v = $&vcs"
echo "drop1_mv = $&drop1_mv"

* RF current per volt at the pin, in band
* The inductor current is read at the band's edges and centre, where the
* C1-L-C2 network adds current gain, and the largest sets the ratio.
ac lin 3 2.40g 2.48g
let gm_band = 1000 * mag(l.xip.xind.l1#branch) / mag(v(rf))
let gm_ms = vecmax(gm_band)
let lin_mv = op1.isw_ma / gm_ms * 1000
echo "gm_ms = $&gm_ms"
echo "lin_mv = $&lin_mv"

* forced drop with the bleed off, as in the self-test's third step
alter vbo dc = $supply
op
let drop3_mv = 1000 * (v(vdd) - v(xip.ifp_i))
echo "drop3_mv = $&drop3_mv"

* self-test windows, 250 mV and 990 mV below the supply
* The forced node must fall between them in step 1 and below the lower one in step 3.
let margin_hi = op1.drop1_mv - 250
let margin_lo = 990 - op1.drop1_mv
let margin_3 = drop3_mv - 990
let window_margin_mv = min(margin_hi, min(margin_lo, margin_3))
echo "window_margin_mv = $&window_margin_mv"
.endc
.end
