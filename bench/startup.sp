Samrix bias start-up from a slow and a fast supply ramp
.include $ROOT/spice/samrix_bias.sp

* supplies, 100 us and 1 us ramps from 0 V
Vslow vdd_slow 0 PWL(0 0 100u {vdd})
Vfast vdd_fast 0 PWL(0 0 1u {vdd})

* slow ramp
Xslow vbn_s vbcml_s vbsf_s 0 vdd_slow 0 samrix_bias
Cvbn_s vbn_s 0 20f $ wire estimate
Cvbcml_s vbcml_s 0 30f $ wire estimate
Cvbsf_s vbsf_s 0 30f $ wire estimate

* fast ramp
Xfast vbn_f vbcml_f vbsf_f 0 vdd_fast 0 samrix_bias
Cvbn_f vbn_f 0 20f $ wire estimate
Cvbcml_f vbcml_f 0 30f $ wire estimate
Cvbsf_f vbsf_f 0 30f $ wire estimate

.control
save i(vslow) i(vfast) v(vdd_slow) v(vdd_fast) v(xslow.st) v(xfast.st) v(xslow.vpg) v(xfast.vpg) v(xslow.vbm) v(xfast.vbm)
tran 20n 120u uic

* loop state at the end of both ramps
let vsg_slow = v(vdd_slow) - v(xslow.vpg)
let vsg_fast = v(vdd_fast) - v(xfast.vpg)
* A failed meas keeps the value set here, which reads as a dead loop.
let islow = 0
let ifast = 0
let stslow = 9
let stfast = 9
let sgslow = 0
let sgfast = 0
let bmslow = 0
let bmfast = 0
meas tran islow avg i(vslow) from=110u to=120u
meas tran ifast avg i(vfast) from=110u to=120u
meas tran stslow find v(xslow.st) at=120u
meas tran stfast find v(xfast.st) at=120u
meas tran sgslow find vsg_slow at=120u
meas tran sgfast find vsg_fast at=120u
meas tran bmslow find v(xslow.vbm) at=120u
meas tran bmfast find v(xfast.vbm) at=120u

* Started means the start-up node is released and both mirror gates sit well
* past the levels a dead loop leaves (Vsg and vbm near 0 V). The block's
* current is printed on its own and judged by its own row.
let live_slow = (stslow lt 0.3) * (sgslow gt 0.5) * (bmslow gt 0.4)
let live_fast = (stfast lt 0.3) * (sgfast gt 0.5) * (bmfast gt 0.4)
let start_ok = live_slow * live_fast
let bias_slow_ua = -islow * 1e6
let bias_fast_ua = -ifast * 1e6
let bias_ua = (bias_slow_ua gt bias_fast_ua) * bias_slow_ua + (bias_slow_ua le bias_fast_ua) * bias_fast_ua
let vsg_mv = 1e3 * ((sgslow lt sgfast) * sgslow + (sgslow ge sgfast) * sgfast)
let vbm_mv = 1e3 * ((bmslow lt bmfast) * bmslow + (bmslow ge bmfast) * bmfast)
let st_mv = 1e3 * ((stslow gt stfast) * stslow + (stslow le stfast) * stfast)
echo "bias_slow_ua = $&bias_slow_ua"
echo "bias_fast_ua = $&bias_fast_ua"
echo "bias_ua = $&bias_ua"
echo "vsg_mv = $&vsg_mv"
echo "vbm_mv = $&vbm_mv"
echo "st_mv = $&st_mv"
echo "start_ok = $&start_ok"
.endc
.end
