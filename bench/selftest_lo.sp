Samrix production self-test with the LO running and the sequencer in Icarus
.include $ROOT/spice/samrix.sp
.include $ROOT/bench/seq_cosim.inc

* tester schedule
.param tclk=20n
.param t_run1=5n
.param t_stop={t_run1 + 57*tclk}

* test_en from a 50 ohm driver with 1 ns edges
Ven en_s 0 PWL(0 0 {t_run1} 0 {t_run1+1n} {vdd})

* LO, 600 mV p-p differential from 50 ohm per side, running through the test
.param flo=2.43g
.param tlo={1/flo}
Vlop lop_s 0 PULSE({vdd-0.6} {vdd-0.3} 0 100p 100p {tlo/2-100p} {tlo})
Vlon lon_s 0 PULSE({vdd-0.3} {vdd-0.6} 0 100p 100p {tlo/2-100p} {tlo})

.include $ROOT/bench/selftest.inc

* The largest step must stay below the sequencer's output delay in seq_cosim.inc.
.tran 50p {t_stop} 0 50p
.end
