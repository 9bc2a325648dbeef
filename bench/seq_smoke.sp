Samrix sequencer smoke test, Icarus co-simulation at 50 MHz

.include seq_cosim.inc

.param t_enable=45n t_disable=1.1u t_rerun=1.2u
.param drop_forced=0.6 drop_bleed=1.3

* Supply
Vsupply vdd 0 {vdd}

* Tester drive
Vclk clk_source 0 PULSE(0 {vdd} 10n 1n 1n 9n 20n)
Rclk clk_source test_clk 50
Ven en_source 0 PWL(0 0 {t_enable} 0 {t_enable + 1n} {vdd} {t_disable} {vdd} {t_disable + 1n} 0
+ {t_rerun} 0 {t_rerun + 1n} {vdd})
Ren en_source test_en 50

Xseq test_en test_clk comp_out force_p force_n bleed_off sel_node sel_win comp_clk test_sdo vdd 0 samrix_seq_dig

* Comparator stand-in
* The selected node sits a forced drop below vdd when its switch is held on,
* and at vdd otherwise. After t_rerun the first comparison of step 2 is
* inverted, so the second word must read fail.
Bforced forced 0 V = (v(sel_node) > {vdd/2}) ? (v(force_n) > {vdd/2}) : (v(force_p) > {vdd/2})
Bnode node 0 V = {vdd} - v(forced) * ((v(bleed_off) > {vdd/2}) ? {drop_bleed} : {drop_forced})
Bwindow window 0 V = (v(sel_win) > {vdd/2}) ? {vdd - 0.95} : {vdd - 0.25}
Bfault fault 0 V = (time > {t_rerun}) * (v(force_n) > {vdd/2}) * (v(sel_node) > {vdd/2}) * (v(sel_win) < {vdd/2})
Bbit bit 0 V = abs((v(node) > v(window)) - v(fault))

* Evaluate while comp_clk is high and hold while it is low, with a 2.5 ns
* time constant that stands in for the comparator's resolution time.
Bhold hold 0 I = (v(comp_clk) > {vdd/2}) * (v(hold) - {vdd} * v(bit)) / 25k
Chold hold 0 100f
Rhold hold 0 1G
Xcomp_out hold 0 0 vdd vdd comp_out sky130_fd_sc_hd__buf_2

.control
save v(vdd) v(test_en) v(test_sdo)
tran 0.2n 2.2u

let half = v(vdd)[0] / 2
let t_start = -1
let t_rearm = -1
let t_word = -1
let t_reword = -1
meas tran t_start when v(test_en)=$&half rise=1
meas tran t_rearm when v(test_en)=$&half rise=2
meas tran t_word when v(test_sdo)=$&half rise=1
if t_rearm > 0
  meas tran t_reword when v(test_sdo)=$&half rise=1 from=$&t_rearm
end
set half = $&half
set t_start = $&t_start
set t_word = $&t_word
set t_reword = $&t_reword
set t_rearm = $&t_rearm

* Bit cells, read from the middle of each cell on a uniform grid
linearize v(test_sdo)
let cell = 20n
let grid = 0.2n
let sdo = v(test_sdo)
compose good values 1 0 0 1 1 0 1 1 0 0 1 0

if $t_word > 0
  let word_ok = 1
  let k = 0
  while k < 12
    let level = sdo[floor(($t_word + (k + 0.5) * cell) / grid + 0.5)]
    let bit = level gt $half
    if bit ne good[k]
      let word_ok = 0
    end
    echo "bit$&k = $&bit"
    let k = k + 1
  end
  echo "word_ok = $&word_ok"
  let quiet_from = floor(($t_word + 12.5 * cell) / grid)
  let quiet_to = floor($t_rearm / grid)
  let idle_ok = 0
  if quiet_to gt quiet_from
    let idle_ok = vecmax(sdo[quiet_from, quiet_to]) lt $half
  end
  echo "idle_ok = $&idle_ok"
  let length_ns = ($t_word + 12 * cell - $t_start) * 1e9
  let length_cycles = length_ns / (cell * 1e9)
  echo "length_ns = $&length_ns"
  echo "length_cycles = $&length_cycles"
else
  echo "word_ok = 0"
end

if $t_reword > 0
  let flip_word_ok = 1
  let k = 0
  while k < 12
    let level = sdo[floor(($t_reword + (k + 0.5) * cell) / grid + 0.5)]
    let bit = level gt $half
    if bit ne good[k]
      let flip_word_ok = 0
    end
    if k eq 10
      let flip_pass = bit
    end
    let k = k + 1
  end
  echo "flip_word_ok = $&flip_word_ok"
  echo "flip_pass = $&flip_pass"
else
  echo "flip_pass = 1"
end
.endc

.end
