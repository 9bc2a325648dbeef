Samrix two-tone IIP3, tones at LO + 10 MHz and LO + 15 MHz, two levels 5 dB apart
.include $ROOT/spice/samrix.sp

* every tone and product sits on a 5 MHz grid, so a 200 ns window is coherent
.param flo=2.43g
.param tlo={1/flo}
.param f1={flo + 10e6}
.param f2={flo + 15e6}

* available power per tone, EMF peak = sqrt(8 Rs P)
.param tone_dbm=-40
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, tone_dbm / 10))}
.param phase=0

* supply
Vdd vdd 0 {vdd}

* two tones from one 50 ohm source
Vt1 rf_a 0 SIN(0 {emf} {f1} 0 0 {phase})
Vt2 rf_s rf_a SIN(0 {emf} {f2} 0 0 {phase})
Rrf rf_s rf 50

* LO, 600 mV p-p differential from 50 ohm per side
Vlop lop_s 0 PULSE({vdd-0.6} {vdd-0.3} 0 100p 100p {tlo/2-100p} {tlo})
Vlon lon_s 0 PULSE({vdd-0.3} {vdd-0.6} 0 100p 100p {tlo/2-100p} {tlo})
Rlop lop_s lop 50
Rlon lon_s lon 50

* test pins idle, windows from 1 kohm
Vlow low 0 0
Rfp low force_p 1k
Rfn low force_n 1k
Rbo low bleed_off 1k
Rsn low sel_node 1k
Rsw low sel_win 1k
Rck low comp_clk 1k
Vwh whi_s 0 {vdd-0.25}
Vwl wlo_s 0 {vdd-0.99}
Rwh whi_s vwin_hi 1k
Rwl wlo_s vwin_lo 1k

Xip rf lop lon ifp ifn vwin_hi vwin_lo force_p force_n bleed_off sel_node sel_win comp_clk comp_out vdd 0
+ samrix

* next stage
Cifp ifp 0 2p
Cifn ifn 0 2p
Cout comp_out 0 5f

* KLU gives the same spectra as the default solver and takes about an eighth
* off each run, which pays for part of the step check below
.option klu

.control
save v(ifp) v(ifn) v(rf_s) l.xip.xind.l1#branch
set wr_singlescale

* Every level runs twice, with both tones at 0 and at 180 degrees. Products of
* odd order (the fundamentals and IM3) flip with them and those of even order do
* not, so the half difference of the two runs keeps the odd ones. That takes the
* second-order products and the loops' settling after the LO starts, which is the
* same in both runs, off the IM3 bins.
* The window opens after 130 ns, once the switch-current loop has settled from
* the operating point to the running LO (within 0.2 %). Opened at 30 ns, the
* settling modulated the gain enough to put skirts of the fundamentals on the IM3
* bins, and the IM3 no longer rose at 3 dB/dB.
* The levels keep the IM3 clear of the transient's integration error, which
* reached about -80 dBV in the IF bins at ss_cold; there the upper level is
* still 10.9 dB below where the switch current clips.
foreach level -42 -37
  foreach phase 0 180
    alterparam tone_dbm=$level
    alterparam phase=$phase
    reset
    tran 5p 330n 130n 5p
    let ifd = v(ifp) - v(ifn)
    let emf = v(rf_s)
    let isw = -l.xip.xind.l1#branch
    linearize ifd emf isw
    wrdata iip3_{$level}_{$phase}.dat ifd emf isw
  end
end

.endc
.end
