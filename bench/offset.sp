Samrix IF DC offset with the LO running and no RF
.include $ROOT/spice/samrix.sp

.param flo=2.43g
.param tlo={1/flo}

* supply
Vdd vdd 0 {vdd}

* RF pin terminated in the source resistance
Rrf rf 0 50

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

* KLU solves these transients about a quarter faster than the default sparse solver.
.options klu

.control
save v(ifp) v(ifn)
* 30 ns of settling, then a window of exactly 50 LO periods
let t_start = 30n
let t_stop = t_start + 50 / 2.43g
tran 5p $&t_stop 25n 5p
let ifd = v(ifp) - v(ifn)
let offset_v = 1
meas tran offset_v avg ifd from=$&t_start to=$&t_stop
let offset_mv = offset_v * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
