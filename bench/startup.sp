Samrix bias start-up from a slow and a fast supply ramp
.include $ROOT/spice/samrix_bias.sp

* supplies, 100 us and 1 us ramps from 0 V
Vslow vdd_slow 0 PWL(0 0 100u {vdd})
Vfast vdd_fast 0 PWL(0 0 1u {vdd})

* slow ramp
Xslow vbn_s vbp_s vbcml_s vbsf_s vdd_slow 0 samrix_bias
Cvbn_s vbn_s 0 20f $ wire estimate
Cvbp_s vbp_s 0 20f $ wire estimate
Cvbcml_s vbcml_s 0 30f $ wire estimate
Cvbsf_s vbsf_s 0 30f $ wire estimate

* fast ramp
Xfast vbn_f vbp_f vbcml_f vbsf_f vdd_fast 0 samrix_bias
Cvbn_f vbn_f 0 20f $ wire estimate
Cvbp_f vbp_f 0 20f $ wire estimate
Cvbcml_f vbcml_f 0 30f $ wire estimate
Cvbsf_f vbsf_f 0 30f $ wire estimate

.control
save i(vslow) i(vfast) v(vbcml_s) v(vbcml_f) v(xslow.st) v(xfast.st)
tran 20n 120u uic

* live bias draws about 0.34 mA, a dead loop under 2 uA
let islow = 0
let ifast = 0
let stslow = 9
let stfast = 9
meas tran islow avg i(vslow) from=110u to=120u
meas tran ifast avg i(vfast) from=110u to=120u
meas tran stslow find v(xslow.st) at=120u
meas tran stfast find v(xfast.st) at=120u
let bias_slow_ua = -islow * 1e6
let bias_fast_ua = -ifast * 1e6
let live_slow = (bias_slow_ua gt 100) * (bias_slow_ua lt 400) * (stslow lt 0.3)
let live_fast = (bias_fast_ua gt 100) * (bias_fast_ua lt 400) * (stfast lt 0.3)
let start_ok = live_slow * live_fast
echo "bias_slow_ua = $&bias_slow_ua"
echo "bias_fast_ua = $&bias_fast_ua"
echo "start_ok = $&start_ok"
.endc
.end
