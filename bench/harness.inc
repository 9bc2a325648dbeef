* Samrix bench harness: supply, LO source resistors, idle test pins, windows and the next stage
Vdd vdd 0 {vdd}

* LO inputs from 50 ohm per side
Rlop lop_s lop 50
Rlon lon_s lon 50

* test pins idle, windows from 1 kohm
Vfp fp_s 0 0
Vfn fn_s 0 0
Rfp fp_s force_p 1k
Rfn fn_s force_n 1k
Vlow low 0 0
Rbo low bleed_off 1k
Rsn low sel_node 1k
Rsw low sel_win 1k
Rck low comp_clk 1k
Vwh whi_s 0 {vdd-0.25}
Vwl wlo_s 0 {vdd-0.99}
Rwh whi_s vwin_hi 1k
Rwl wlo_s vwin_lo 1k

* next stage
Cifp ifp 0 2p
Cifn ifn 0 2p
Cout comp_out 0 5f
