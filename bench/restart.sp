Samrix self-test cut in step 3 and restarted, with the sequencer in Icarus
.include $ROOT/spice/samrix.sp
.include $ROOT/bench/seq_cosim.inc

* tester schedule
* The first run is cut after 38 test_clk cycles, in step 3 while bleed_off is
* high, and the second starts one cycle later, so its word shows whether the
* core has recovered in time. A whole run takes 56 cycles.
.param tclk=20n
.param t_run1=5n
.param t_abort={t_run1 + 38*tclk}
.param t_run2={t_abort + tclk}
.param t_stop={t_run2 + 57*tclk}

* test_en from a 50 ohm driver with 1 ns edges
Ven en_s 0 PWL(0 0 {t_run1} 0 {t_run1+1n} {vdd}
+ {t_abort} {vdd} {t_abort+1n} 0 {t_run2} 0 {t_run2+1n} {vdd})

* LO muted, as in the selftest deck
Vlop lop_s 0 {vdd-0.45}
Vlon lon_s 0 {vdd-0.45}

.include $ROOT/bench/selftest.inc

* The largest step must stay below the sequencer's output delay in seq_cosim.inc.
.tran 250p {t_stop} 0 250p
.end
