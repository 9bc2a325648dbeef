Samrix production self-test with the sequencer in Icarus, restarted once from step 3
.include $ROOT/spice/samrix.sp
.include $ROOT/bench/seq_cosim.inc

.param frf=2.44g
.param flo={frf - 10e6}
.param tlo={1/flo}
.param tclk=20n

* tester schedule
* A run takes 56 test_clk cycles from test_en to the end of its word. Run 1 is
* read whole. Run 2 is cut in step 3, while bleed_off is high, and run 3 starts
* one cycle later, so its word shows whether the core has recovered in time.
.param t_run1=5n
.param t_cut={t_run1 + 56*tclk}
.param t_run2={t_cut + 10n}
.param t_abort={t_run2 + 38*tclk}
.param t_run3={t_abort + tclk}
.param t_stop={t_run3 + 57*tclk}

* supply
Vdd vdd 0 {vdd}

* RF pin terminated
Rrf rf 0 50

* LO, 600 mV p-p differential from 50 ohm per side
Vlop lop_s 0 PULSE({vdd-0.6} {vdd-0.3} 0 100p 100p {tlo/2-100p} {tlo})
Vlon lon_s 0 PULSE({vdd-0.3} {vdd-0.6} 0 100p 100p {tlo/2-100p} {tlo})
Rlop lop_s lop 50
Rlon lon_s lon 50

* tester pins, 50 ohm drivers with 1 ns edges
Vclk clk_s 0 PULSE(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
Rclk clk_s test_clk 50
Ven en_s 0 PWL(0 0 {t_run1} 0 {t_run1+1n} {vdd}
+ {t_cut} {vdd} {t_cut+1n} 0 {t_run2} 0 {t_run2+1n} {vdd}
+ {t_abort} {vdd} {t_abort+1n} 0 {t_run3} 0 {t_run3+1n} {vdd})
Ren en_s test_en 50
Csdo test_sdo 0 20f

* windows from 1 kohm
Vwh whi_s 0 {vdd-0.25}
Vwl wlo_s 0 {vdd-0.99}
Rwh whi_s vwin_hi 1k
Rwl wlo_s vwin_lo 1k

Xip rf lop lon ifp ifn vwin_hi vwin_lo force_p force_n bleed_off sel_node sel_win comp_clk comp_out vdd 0
+ samrix
Xseq test_en test_clk comp_out force_p force_n bleed_off sel_node sel_win comp_clk test_sdo vdd 0
+ samrix_seq_dig

* next stage
Cifp ifp 0 2p
Cifn ifn 0 2p

* The largest step must stay below the sequencer's output delay in seq_cosim.inc.
.tran 50p {t_stop}

.control
save v(vdd) v(test_en) v(test_clk) v(test_sdo) v(comp_clk) v(bleed_off) v(xip.ifp_i) v(xip.ifn_i) v(vwin_hi) v(vwin_lo)
run

linearize v(vdd) v(test_en) v(test_clk) v(test_sdo) v(comp_clk) v(bleed_off) v(xip.ifp_i) v(xip.ifn_i) v(vwin_hi) v(vwin_lo)
set wr_singlescale
wrdata selftest.dat v(vdd) v(test_en) v(test_clk) v(test_sdo) v(comp_clk) v(bleed_off) v(xip.ifp_i) v(xip.ifn_i) v(vwin_hi) v(vwin_lo)
.endc
.end
