lobuf: CML LO buffer into the switching pair, LO running, force states stepped
.include ../spice/samrix_lobuf.sp

.param iscale = 1
.param fl = 2.43e9
.param tper = {1/fl}

* supplies, the block's own apart
Vdd_buf vdd_buf 0 {vdd}
Vdd_aux vdd_aux 0 {vdd}
Vsw sw_supply 0 1.45

* LO, 600 mV p-p differential from 50 ohm per side
Vlop lop_s 0 PULSE({vdd-0.6} {vdd-0.3} 0 100p 100p {tper/2-100p} {tper})
Vlon lon_s 0 PULSE({vdd-0.3} {vdd-0.6} 0 100p 100p {tper/2-100p} {tper})
Rlop lop_s lop 50
Rlon lon_s lon 50

* bias diode as in the constant-gm block
Ibias vdd_aux vbcml {100u*iscale}
XMb vbcml vbcml 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* force steps (0,0) (1,0) (0,1) (1,1), 10 ns each
Vfp fp_s 0 PWL(0 0 10n 0 11n {vdd} 20n {vdd} 21n 0 30n 0 31n {vdd})
Vfn fn_s 0 PWL(0 0 20n 0 21n {vdd})
Rfp fp_s force_p 1k
Rfn fn_s force_n 1k

Xdut lop lon lop_g lon_g force_p force_n vbcml vdd_buf 0 samrix_lobuf

* switching pair load
XSp ifp lop_g cs 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.4 pd=45.8 ps=51.2
XSn ifn lon_g cs 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=6.4 pd=45.8 ps=51.2
Rlp sw_supply ifp 370
Rln sw_supply ifn 370
Isw cs 0 1.9m

* swing loop disturbance, 20 uA pulled from the replica load at 45 ns
Ikick xdut.rep 0 PULSE(0 20u 45n 1n 1n 1u 2u)

.control
set num_threads=1
save v(lop_g) v(lon_g) i(vdd_buf) v(xdut.rep)
tran 5p 80n 0 5p

let tp = 1/2.43e9
let vd = v(lop_g) - v(lon_g)
let dvd = deriv(vd)

* running window
let t0 = 5n
let t1 = 5n + 10*tp
let swing = -1
meas tran swing pp vd from=$&t0 to=$&t1
if swing > 0
  echo "swing_vpp = $&swing"
end
let iavg = 1
meas tran iavg avg i(vdd_buf) from=$&t0 to=$&t1
if iavg < 0
  let idd = -1000*iavg
  echo "idd_ma = $&idd"
end

* slope at the zero crossings, four of each sense
let nslope = 0
let sslope = 0
foreach k 1 2 3 4
  let sr = 0
  meas tran sr find dvd when vd=0 rise=$k td=5n
  if sr > 0
    let sslope = sslope + sr
    let nslope = nslope + 1
  end
  let sf = 0
  meas tran sf find dvd when vd=0 fall=$k td=5n
  if sf < 0
    let sslope = sslope - sf
    let nslope = nslope + 1
  end
end
if nslope = 8
  let slope = sslope/nslope/1e9
  echo "slope_v_per_ns = $&slope"
end

* forced windows, 5 ns after each step
let ripple = 0
let nforced = 0

let t0 = 15n
let t1 = 15n + 10*tp
let vhi = -1
let vlo = -1
meas tran vhi avg v(lop_g) from=$&t0 to=$&t1
meas tran vlo avg v(lon_g) from=$&t0 to=$&t1
if vhi > 0
  echo "vhi_v = $&vhi"
end
if vlo > 0
  echo "vlo_v = $&vlo"
end
let rp = -1
let rn = -1
meas tran rp pp v(lop_g) from=$&t0 to=$&t1
meas tran rn pp v(lon_g) from=$&t0 to=$&t1
if rp >= 0 & rn >= 0
  if rp > ripple
    let ripple = rp
  end
  if rn > ripple
    let ripple = rn
  end
  let nforced = nforced + 1
end

let t0 = 25n
let t1 = 25n + 10*tp
let vhi2 = -1
let vlo2 = -1
meas tran vhi2 avg v(lon_g) from=$&t0 to=$&t1
meas tran vlo2 avg v(lop_g) from=$&t0 to=$&t1
if vhi2 > 0
  echo "vhi2_v = $&vhi2"
end
if vlo2 > 0
  echo "vlo2_v = $&vlo2"
end
let rp = -1
let rn = -1
meas tran rp pp v(lop_g) from=$&t0 to=$&t1
meas tran rn pp v(lon_g) from=$&t0 to=$&t1
if rp >= 0 & rn >= 0
  if rp > ripple
    let ripple = rp
  end
  if rn > ripple
    let ripple = rn
  end
  let nforced = nforced + 1
end

let t0 = 35n
let t1 = 35n + 10*tp
let vcp = -1
let vcn = -1
meas tran vcp avg v(lop_g) from=$&t0 to=$&t1
meas tran vcn avg v(lon_g) from=$&t0 to=$&t1
if vcp > 0
  echo "vcross_p_v = $&vcp"
end
if vcn > 0
  echo "vcross_n_v = $&vcn"
end
let rp = -1
let rn = -1
meas tran rp pp v(lop_g) from=$&t0 to=$&t1
meas tran rn pp v(lon_g) from=$&t0 to=$&t1
if rp >= 0 & rn >= 0
  if rp > ripple
    let ripple = rp
  end
  if rn > ripple
    let ripple = rn
  end
  let nforced = nforced + 1
end

if nforced = 3
  let ripple_mv = 1000*ripple
  echo "ripple_mv = $&ripple_mv"
end

* swing loop step, overshoot of the recovery past its final value
let rstart = -1
let rmin = -1
let rfinal = -1
meas tran rstart avg v(xdut.rep) from=43n to=45n
meas tran rmin min v(xdut.rep) from=45n to=80n
meas tran rfinal avg v(xdut.rep) from=75n to=80n
let rhalf = (rmin + rfinal)/2
let trec = -1
meas tran trec when v(xdut.rep)=$&rhalf rise=1 td=45n
let rmax = -1
meas tran rmax max v(xdut.rep) from=$&trec to=80n
if rstart > 0 & rmin > 0 & rfinal > 0 & trec > 0
  let dip_mv = 1000*(rstart - rmin)
  let loop_overshoot_pct = 100*(rmax - rfinal)/(rfinal - rmin)
  echo "loop_dip_mv = $&dip_mv"
  echo "loop_overshoot_pct = $&loop_overshoot_pct"
end
.endc

.end
