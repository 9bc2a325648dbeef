Samrix switch-current loop, recovery from a common-mode load step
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
Cifp ifp 0 2p
Cifn ifn 0 2p
Cout comp_out 0 5f

* load step
* 100 uA more through each load from 1 us on, so the common mode dips by
* about 35 mV and the loop must take the same current back out of the bleed.
Istp xip.ifp_i 0 PULSE(0 100u 1u 1n 1n 10u 20u)
Istn xip.ifn_i 0 PULSE(0 100u 1u 1n 1n 10u 20u)

.control
save v(xip.xisw.cm) v(xip.xisw.ref)
tran 1n 3u 0 1n

* recovery of the sensed common mode past its final value
let cstart = -1
let cmin = -1
let cfinal = -1
meas tran cstart avg v(xip.xisw.cm) from=0.9u to=1u
meas tran cmin min v(xip.xisw.cm) from=1u to=3u
meas tran cfinal avg v(xip.xisw.cm) from=2.8u to=3u
let chalf = (cmin + cfinal)/2
let trec = -1
meas tran trec when v(xip.xisw.cm)=$&chalf rise=1 td=1u
let cmax = -1
meas tran cmax max v(xip.xisw.cm) from=$&trec to=3u
if cstart > 0 & cmin > 0 & cfinal > 0 & trec > 0 & cmax > 0
  let dip_mv = 1000*(cstart - cmin)
  let settle_mv = 1000*(cstart - cfinal)
  let recovery_ns = (trec - 1u)*1e9
  let loop_overshoot_pct = 100*(cmax - cfinal)/(cfinal - cmin)
  echo "loop_dip_mv = $&dip_mv"
  echo "loop_error_mv = $&settle_mv"
  echo "loop_half_recovery_ns = $&recovery_ns"
  echo "loop_overshoot_pct = $&loop_overshoot_pct"
end
.endc
.end
