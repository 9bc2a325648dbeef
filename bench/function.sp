Samrix main function from a supply ramp with the sequencer idle, gain at 2.44 GHz
.include $ROOT/spice/samrix.sp
.include $ROOT/bench/seq_cosim.inc

.param frf=2.44g
.param flo={frf - 10e6}
.param tlo={1/flo}
.param vrf=5m

* supply ramp and gain window
* 200 ns is ten times the bias block's own node time constants, so the bias
* starts from the supply level rather than from a coupled step. Mn1's gate then
* settles through Rbn and Cin with about 150 ns at ss_hot, and the window opens
* once the gain there is within 0.1 dB of its final value.
.param t_ramp=200n
.param t_window=1.1u
.param t_stop={t_window + 100n}

* supply
Vdd vdd 0 PWL(0 0 {t_ramp} {vdd})

* RF from 50 ohm
Vrf rf_s 0 SIN(0 {vrf} {frf})
Rrf rf_s rf 50

* LO, 600 mV p-p differential from 50 ohm per side
Vlop lop_s 0 PULSE({vdd-0.6} {vdd-0.3} 0 100p 100p {tlo/2-100p} {tlo})
Vlon lon_s 0 PULSE({vdd-0.3} {vdd-0.6} 0 100p 100p {tlo/2-100p} {tlo})
Rlop lop_s lop 50
Rlon lon_s lon 50

* tester idle, test_en and test_clk held low by 50 ohm drivers
Vtester tester 0 0
Ren tester test_en 50
Rclk tester test_clk 50
Csdo test_sdo 0 20f

* windows from 1 kohm, ramped with the supply
Vwh whi_s 0 PWL(0 0 {t_ramp} {vdd-0.25})
Vwl wlo_s 0 PWL(0 0 {t_ramp} {vdd-0.99})
Rwh whi_s vwin_hi 1k
Rwl wlo_s vwin_lo 1k

Xip rf lop lon ifp ifn vwin_hi vwin_lo force_p force_n bleed_off sel_node sel_win comp_clk comp_out vdd 0
+ samrix
Xseq test_en test_clk comp_out force_p force_n bleed_off sel_node sel_win comp_clk test_sdo vdd 0
+ samrix_seq_dig

* next stage
Cifp ifp 0 2p
Cifn ifn 0 2p

* KLU solves these transients about a quarter faster than the default sparse solver.
.options klu
* A 20 ps largest step reads the gain within 0.05 dB of a 10 ps one at tt and ss_hot,
* and the LO edges still get five steps each.
.tran 20p {t_stop} {t_window} 20p

.control
save v(vdd) v(ifp) v(ifn) v(rf) i(vdd) l.xip.xind.l1#branch
run

let ifd = v(ifp) - v(ifn)
let isw = l.xip.xind.l1#branch
let idd = i(vdd)
linearize v(vdd) ifd v(rf) isw idd
set wr_singlescale
wrdata function.dat v(vdd) ifd v(rf) isw idd
.endc
.end
