Samrix IF bandwidth, ifp_i switch forced on, small-signal current into cs
.include $ROOT/spice/samrix.sp

* supply
Vdd vdd 0 {vdd}

* RF pin terminated, LO at its mid level from 50 ohm per side
Rrf rf 0 50
Vlo lo_s 0 {vdd-0.45}
Rlop lo_s lop 50
Rlon lo_s lon 50

* force_p high, other test pins low, windows from 1 kohm
Vhigh high 0 {vdd}
Vlow low 0 0
Rfp high force_p 1k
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

* test current into cs
Iac 0 xip.cs DC 0 AC 1

.control
save v(ifp) v(ifn)

* The switch-current loop takes back the common-mode part of the test current
* below a few MHz, so the response is taken against its largest value above
* 10 MHz, which can only lower the figure.
ac dec 40 10meg 10g
let gd = mag(v(ifp) - v(ifn))
let g0 = vecmax(gd)
let gn = gd / g0
meas ac f3db when gn = 0.70711 fall=1
let bw_mhz = f3db / 1e6
let zif10 = gd[0]
echo "zif_ohm = $&g0"
echo "zif10_ohm = $&zif10"
echo "bw_mhz = $&bw_mhz"
.endc
.end
