* comp: samrix_comp decisions against both windows through both node inputs

.include ../spice/samrix_comp.sp

Vsup vdd 0 {vdd}

* mixer load nodes
Vifp src_ifp 0 PWL(0 1.26 22n 1.26 23n 0.3 62n 0.3 63n 1.26 102n 1.26 103n 0.3
+ 142n 0.3 143n 1.26 162n 1.26 163n {vdd-0.25+0.005}
+ 182n {vdd-0.25+0.005} 183n {vdd-0.25-0.005} 202n {vdd-0.25-0.005} 203n {vdd-0.99+0.005}
+ 222n {vdd-0.99+0.005} 223n {vdd-0.99-0.005} 242n {vdd-0.99-0.005} 243n {vdd-0.25-0.05}
+ 262n {vdd-0.25-0.05} 263n {vdd-0.25+0.05} 282n {vdd-0.25+0.05} 283n {vdd-0.99-0.05}
+ 302n {vdd-0.99-0.05} 303n {vdd-0.99+0.05} 322n {vdd-0.99+0.05} 323n {vdd}
+ 342n {vdd} 343n 0.2 382n 0.2 383n {vdd} 422n {vdd} 423n 0.2)
Rifp src_ifp ifp_i 500
Cifp ifp_i 0 1p
Vifn src_ifn 0 PWL(0 0.3 22n 0.3 23n 1.26 62n 1.26 63n 0.3 102n 0.3 103n 1.26
+ 142n 1.26 143n 0.3 162n 0.3 163n {vdd-0.25-0.05}
+ 182n {vdd-0.25-0.05} 183n {vdd-0.25+0.05} 202n {vdd-0.25+0.05} 203n {vdd-0.99-0.05}
+ 222n {vdd-0.99-0.05} 223n {vdd-0.99+0.05} 242n {vdd-0.99+0.05} 243n {vdd-0.25+0.005}
+ 262n {vdd-0.25+0.005} 263n {vdd-0.25-0.005} 282n {vdd-0.25-0.005} 283n {vdd-0.99+0.005}
+ 302n {vdd-0.99+0.005} 303n {vdd-0.99-0.005} 322n {vdd-0.99-0.005} 323n 0.2
+ 342n 0.2 343n {vdd} 382n {vdd} 383n 0.2 422n 0.2 423n {vdd})
Rifn src_ifn ifn_i 500
Cifn ifn_i 0 1p

* windows
Vwhi src_whi 0 PWL(0 {vdd-0.25} 82n {vdd-0.25} 83n 0.86 162n 0.86 163n {vdd-0.25})
Rwhi src_whi vwin_hi 1k
Vwlo src_wlo 0 PWL(0 0.86 82n 0.86 83n 0.25 162n 0.25 163n {vdd-0.99})
Rwlo src_wlo vwin_lo 1k

* sequencer outputs
Vseln sel_node 0 PWL(0 0 42n 0 43n {vdd} 82n {vdd} 83n 0 122n 0 123n {vdd} 162n {vdd} 163n 0
+ 242n 0 243n {vdd} 322n {vdd} 323n 0 362n 0 363n {vdd} 402n {vdd} 403n 0)
Vselw sel_win 0 PWL(0 {vdd} 82n {vdd} 83n 0 202n 0 203n {vdd} 242n {vdd} 243n 0
+ 282n 0 283n {vdd} 402n {vdd} 403n 0)
Vclk comp_clk 0 PULSE(0 {vdd} 10n 1n 1n 9n 20n)

Xdut ifp_i ifn_i vwin_hi vwin_lo sel_node sel_win comp_clk comp_out vdd 0 samrix_comp
Cload comp_out 0 5f

.control
set num_threads=1
save v(comp_out) v(comp_clk) v(vdd) i(vsup)
tran 10p 450n 0 20p

* expected bit per evaluation, 1 when the node is above the window
compose expect values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let count = length(expect)
meas tran vsupply find v(vdd) at=1n
let vmid = vsupply/2
let errors = 0
let tworst = 0

* one evaluation each 20 ns, comp_clk at 50 % 10.5 ns into the slot
let k = 0
while k < count
  let tedge = 20n*k + 10.5n
  let tdead = tedge + 5n
  let tnext = tedge + 19.4n
  let vdead = -1
  let vlate = -1
  meas tran vdead find v(comp_out) at=$&tdead
  meas tran vlate find v(comp_out) at=$&tnext
  let bit = expect[k]
  * a measure that did not happen leaves -1
  if vdead < -0.5 | vlate < -0.5
    let errors = errors + 1
  else
    if (vdead > vmid) ne bit
      let errors = errors + 1
    end
    if (vlate > vmid) ne bit
      let errors = errors + 1
    end
  end

  * resolution time, skipped at the first slot whose previous state is unknown
  if k > 0
    let tstart = tedge - 1.5n
    let tdelay = -1
    meas tran tdelay trig v(comp_clk) val=$&vmid rise=1 td=$&tstart targ v(comp_out) val=$&vmid cross=1 td=$&tstart
    if tdelay < 0
      let tworst = 99e-9
    else
      if tdelay > tworst
        let tworst = tdelay
      end
    end
  end
  let k = k + 1
end

* supply current, low phase after the last decision and the high phase before it
let idle = 1
let hold = 1
meas tran idle avg i(vsup) from=443n to=449n
meas tran hold avg i(vsup) from=434n to=439n
let ok = errors eq 0
let tres_ns = tworst*1e9
let idle_ua = -idle*1e6
let hold_ua = -hold*1e6
echo "ok = $&ok"
echo "errors = $&errors"
echo "tres_ns = $&tres_ns"
echo "idle_ua = $&idle_ua"
echo "hold_ua = $&hold_ua"
.endc

.end
