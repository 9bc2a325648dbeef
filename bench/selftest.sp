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

.include $ROOT/bench/selftest.inc
.end
