* Bench LO: 600 mV p-p differential with 100 ps edges, period tlo
Vlop lop_s 0 PULSE({vdd-0.6} {vdd-0.3} 0 100p 100p {tlo/2-100p} {tlo})
Vlon lon_s 0 PULSE({vdd-0.3} {vdd-0.6} 0 100p 100p {tlo/2-100p} {tlo})
