* Samrix self-test bench body, shared by the selftest, selftest_lo and restart decks
* supply
Vdd vdd 0 {vdd}

* RF pin terminated
Rrf rf 0 50

* LO from 50 ohm per side, its sources in the deck
Rlop lop_s lop 50
Rlon lon_s lon 50

* tester pins, 50 ohm drivers with 1 ns edges
Vclk clk_s 0 PULSE(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
Rclk clk_s test_clk 50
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

* KLU solves these transients about a quarter faster than the default sparse solver.
.options klu

.control
save v(vdd) v(test_en) v(test_clk) v(test_sdo) v(comp_clk) v(bleed_off) v(xip.ifp_i) v(xip.ifn_i) v(vwin_hi) v(vwin_lo)
run

linearize v(vdd) v(test_en) v(test_clk) v(test_sdo) v(comp_clk) v(bleed_off) v(xip.ifp_i) v(xip.ifn_i) v(vwin_hi) v(vwin_lo)
set wr_singlescale
wrdata selftest.dat v(vdd) v(test_en) v(test_clk) v(test_sdo) v(comp_clk) v(bleed_off) v(xip.ifp_i) v(xip.ifn_i) v(vwin_hi) v(vwin_lo)
.endc
