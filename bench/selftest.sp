Samrix production self-test with the sequencer in Icarus
.include $ROOT/spice/samrix.sp
.include $ROOT/bench/seq_cosim.inc

* tester schedule
* A run takes 56 test_clk cycles from test_en to the end of its word.
.param tclk=20n
.param t_run1=5n
.param t_stop={t_run1 + 57*tclk}

* test_en from a 50 ohm driver with 1 ns edges
Ven en_s 0 PWL(0 0 {t_run1} 0 {t_run1+1n} {vdd})

* LO muted
* The tester holds both LO pins at their common mode. The held buffer makes the
* word independent of the LO, which the selftest_lo deck shows with the LO running.
Vlop lop_s 0 {vdd-0.45}
Vlon lon_s 0 {vdd-0.45}

.include $ROOT/bench/selftest.inc

* The largest step must stay below the sequencer's output delay in seq_cosim.inc.
.tran 250p {t_stop} 0 250p
.end
