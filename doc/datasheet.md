# Samrix datasheet

Samrix is a single-balanced active downconversion mixer for a 2.4 GHz FMCW radar receiver in SKY130.
It takes 2.40 to 2.48 GHz at its RF pin and delivers a 10 MHz differential IF into the 2 pF sampling
capacitors of the next stage. An NMOS common-source transconductor
carries an AC-coupled PMOS that bleeds part of its current away from the switches and adds its own gm. A
10 nH inductor (Q 8) between the transconductor's drain (`gmd`) and the switches' common source (`cs`)
tunes out the capacitance there, so more of the RF current reaches the switches. A loop on the loads'
common mode sets the bleed, which keeps the switch current times the load at a fixed fraction of VDD at
every corner. A two-stage CML buffer drives the switches from a 600 mV LO, source followers drive the IF
pins, and a constant-gm cell biases all blocks. For production test a StrongARM comparator and a small
sequencer check the core with the LO held static and send a 12-bit pass/fail word.

## Block diagram

```
            vdd
             |                                   ifp_i ---[IF buffer]--- ifp (2 pF)
  rf --Cin--+--(Mp1 via Cc, bleed)        loads  ifn_i ---[IF buffer]--- ifn (2 pF)
            |        |                      |  |
            +--Mn1   gmd --[ L, Q 8 ]-- cs -- switching pair
                 |                               |  |
                vss                        lop_g lon_g
                                                 |
  lop/lon (600 mVpp) --> [CML LO buffer, 2 stages] <-- force_p, force_n
  [constant-gm bias + start-up] --> vbn vbcml vbsf
  ifp_i/ifn_i common mode, 23/30 VDD --> [switch-current loop] --> vbp (held while bleed_off)
  ifp_i/ifn_i, vwin_hi/vwin_lo --> [selector + StrongARM] --> comp_out --> [sequencer] --> test_sdo
  test_en, test_clk --> [sequencer] --> force_p force_n bleed_off sel_node sel_win comp_clk
```

## Pins

| pin | direction | function |
|---|---|---|
| `rf` | in | RF input, 2.40 to 2.48 GHz, DC-blocked on chip; not matched and mostly capacitive (Cin and Cc to the gates of Mn1 and Mp1), so it loads a 50 ohm source; gain is given at the pin voltage |
| `lop`, `lon` | in | differential LO, 600 mV peak-to-peak around VDD - 0.45 V |
| `ifp`, `ifn` | out | differential IF from the source followers, for 2 pF per pin |
| `test_en` | in | self-test enable; low holds the sequencer in reset and the mixer in normal mode |
| `test_clk` | in | self-test clock, up to 50 MHz |
| `vwin_hi`, `vwin_lo` | in | self-test window voltages (analog) |
| `test_sdo` | out | self-test word, one bit per `test_clk` cycle, low when idle |
| `vdd`, `vss` | supply | 1.71 to 1.89 V |

The inductor joins `gmd` and `cs`, which the drawn core brings out for it (see the integration notes).

With the LO running and a 5 mV source behind 50 ohm, the `gain` bench reads 2.72 to 2.94 mV at `rf` over
the sign-off corners at 2.40, 2.44 and 2.48 GHz (CI run at f7b636d), so the pin carries 0.54 to 0.59 of
the source's EMF, and the gain from the EMF is 4.6 to 5.3 dB below the gain from the pin that the
electrical characteristics give.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply voltage | 1.71 | 1.80 | 1.89 | V |
| temperature | -40 | 27 | 85 | C |
| RF frequency | 2.40 | | 2.48 | GHz |
| IF frequency | | 10 | | MHz |
| LO level, differential peak-to-peak | | 600 | | mV |
| LO edges (10 to 90 %), from 50 ohm per side | | 100 | | ps |
| IF load per pin | | 2 | | pF |
| `test_clk` frequency | | 50 | 50 | MHz |
| `vwin_hi` | | VDD - 0.25 | | V |
| `vwin_lo` | | VDD - 0.99 | | V |

The corners of the sign-off are tt (1.80 V, 27 C, typical passives), ss_hot (1.71 V, 85 C, low poly and
MIM), ss_cold (1.71 V, -40 C, high), ff_cold (1.71 V, -40 C, high) and ff_hot (1.89 V, 85 C, low). The poly
corner moves the load drop, so each slow and fast MOS corner takes the poly corner that is worst with it.

## Electrical characteristics

Every figure below is from the CI run that the README names (`signoff run signoff/samrix.toml`, commit
1ec76f0), over the five corners and, where the row asks, 20 mismatch samples, except the model's noise
figure, which comes from `make records` on the same sources. The supply power over the corners is what the
same run's `gain` bench printed at 2.44 GHz. "Extracted core" means the
drawn mixer core simulated from its capacitance-only extraction with the other blocks as schematics.

| parameter | conditions | limit | worst | typical (tt) | best | from |
|---|---|---|---|---|---|---|
| conversion gain | 2.40 to 2.48 GHz, 10 MHz IF, IF over RF pin voltage | at least 12 dB | 15.34 dB (ss_hot, 2.48 GHz) | 17.70 dB (2.44 GHz) | 18.69 dB (ss_cold, 2.40 GHz) | transistors, extracted core (`gain`) |
| conversion gain, whole IP | from a supply ramp, sequencer idle, 2.44 GHz | at least 12 dB | 15.34 dB (ss_hot) | 17.51 dB | 17.91 dB (ff_cold) | transistors, extracted core (`function`) |
| model against transistor gain | largest difference at 2.40, 2.44 and 2.48 GHz | at most 1.5 dB | 0.26 dB (ss_hot) | 0.08 dB | 0.08 dB (ff_hot) | model, parameters from the extracted core (`model`) |
| SSB noise figure | 10 MHz IF, estimate | at most 14 dB | 12.20 dB (ss_hot) | 11.08 dB | 10.36 dB (ff_cold) | frozen-state .noise, extracted core (`noise`) |
| SSB noise figure, own margin | as above | at most 12.5 dB | 12.20 dB (ss_hot) | 11.08 dB | 10.36 dB (ff_cold) | as above |
| SSB noise figure, gate noise folded | as above, LO buffer's gate noise near 2 f_LO and 4 f_LO folded by the crossing window | at most 14 dB | 13.63 dB (ss_hot) | 12.74 dB | 12.06 dB (ff_cold) | as above |
| SSB noise figure, model | 10 MHz IF | | 8.10 dB (ss_hot) | 7.50 dB | 7.05 dB (ss_cold) | model (`make records`) |
| IIP3 | tones at 10 and 15 MHz IF | at least -12 dBm | -6.72 dBm (ff_cold) | -5.01 dBm | -4.14 dBm (ff_hot) | transistors, schematic core (`iip3_sch`) |
| IIP3 after extraction (stretch) | as above | at least -12 dBm | -6.93 dBm (ff_cold) | -5.14 dBm | -4.31 dBm (ff_hot) | transistors, extracted core (`iip3`) |
| IF -3 dB bandwidth | 2 pF per pin | at least 40 MHz | 214 MHz (ss_cold) | 259 MHz | 327 MHz (ss_hot) | transistors, extracted core (`ifbw`) |
| IF DC offset | LO running, 20 mismatch samples at tt | within 30 mV | -11.2 mV | | 10.5 mV (largest positive) | transistors, extracted core (`offset`) |
| supply power | normal operation, tt | at most 18 mW | 16.75 mW | 16.75 mW | | transistors, extracted core (`gain`) |
| supply power over the corners | normal operation, LO running | | 23.54 mW (ff_hot) | 16.75 mW | 11.42 mW (ff_cold) | transistors, extracted core (`gain`) |
| self-test word | every corner, and 20 mismatch samples at tt, ss_hot and ff_cold | pass | pass | pass | pass | transistors with the sequencer in Icarus (`selftest`) |
| gain over the core without inductor and Mp1 (stretch) | tt, equal transconductor current | at least 3 dB | | 14.56 dB | | transistors, extracted core (`conv`) |
| LO swing loop, overshoot of a step recovery | replica load, 20 uA step, LO running | at most 20 % | 2.1 % (ff_hot) | 0.3 % | 0.0 % (ss_cold) | whole mixer, extracted core (`lobuf`) |
| LO swing loop, phase margin | Tian probe, LO frozen at its mid level | at least 60 degrees | 66.7 degrees (ff_hot) | 68.7 degrees | 75.5 degrees (ff_cold) | whole mixer, extracted core (`loopgain`) |
| switch-current loop, phase margin | as above | at least 60 degrees | 87.5 degrees (ss_cold) | 88.2 degrees | 89.5 degrees (ff_cold) | as above |
| bias start-up | 100 us supply ramp | starts | starts | starts | starts | schematic (`startup`) |
| sequencer bench | 14 cases, 429 checks | no failure | 0 | | | RTL in Icarus (`logic`) |
| sequencer reset | 36 cases | no unknown output | 0 | | | RTL in Icarus (`reset`) |
| sequencer layout | routed on sky130hd | no violation | 0 | | | stock OpenROAD flow (`flow`) |
| sequencer slack, setup or hold | 50 MHz, 5 % derate | at least 0 ns | 0.093 ns (fast) | | 0.161 ns (slow) | stock OpenROAD flow (`flow`) |

The worst IIP3 comes with an IM3 slope of 2.38 dB/dB at ff_cold. Where a slope is off 3 by more than 0.5, the
bench prints the lower of the two single-level figures, so the figure is never optimistic. The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in a transient. The switch-current ratio that our design review asked for (at least 60 mV) is also
unmet, at 37.4 to 58.2 mV, while the IIP3 rows hold.

## Supply power

The specification bounds the power at typical only. At the other corners it follows Mn1's current, which the
constant-gm cell sets for a constant gm, so it rises where mobility is low (hot) and where the bias resistor is
low (low poly). The bleed PMOS takes up what the switches do not need, so the extra current never reaches the
loads. The LO buffer, the followers and the bias block are referred to the same cell and move with it.

| corner | supply power | Mn1 | rest of the IP |
|---|---|---|---|
| tt | 16.75 mW | 5.07 mA | 4.66 mA |
| ss_hot | 21.14 mW | 7.11 mA | 5.58 mA |
| ss_cold | 11.89 mW | 3.63 mA | 3.76 mA |
| ff_hot | 23.54 mW | 7.14 mA | 5.88 mA |
| ff_cold | 11.42 mW | 3.28 mA | 3.79 mA |

The power is that of the `gain` bench with the LO running. The currents are from an ngspice operating point
of the whole mixer with the schematic core and the LO frozen at its mid level, run after the CI run on the
same circuits, where Mn1's current is the core's whole supply current. The LO buffer's first stage runs at
0.94 mA, twice its former current, for steeper gate edges and a lower noise figure.

## Curves

The curves come from `make records` and `make plots` on the committed sources (records in
`doc/records/`, written by `bench/records.py`; plots by `bench/plots.py`). The model's gain is drawn
against RF frequency at each corner, with the transistor gain of the same bench's own transients at
2.40, 2.44 and 2.48 GHz as circles. The model takes its parameters from that corner's block
simulations, with the drawn core extracted.

![Gain against RF frequency](plots/gain_vs_rf.png)

The IF response is the AC response of the loads and followers into 2 pF per pin, from the model
bench's load run, normalised at 10 MHz. It stays within 2 dB up to 200 MHz at every corner, so the
IF bandwidth is set by the follower and load pole well above the 40 MHz the specification asks for.

![IF response into 2 pF](plots/if_response.png)

The two-tone plot is from the `iip3_sch` bench at ss_hot, the corner with the lowest IIP3. Tones at
10 and 15 MHz IF give IM3 at 5 and 20 MHz. The plot shows the IM3 product that gives the lower
intercept, with lines of slope 1 and 3 through the lower level.

![Two-tone IIP3 at ss_hot](plots/iip3.png)

The noise terms are from the `noise` bench at ss_hot, the corner with the highest noise figure (`make
records`, the same figures as the CI run). The frozen-state estimate sums the RF group (source, input
network, transconductor and inductor, scaled by (pi/2)^2) and the three frozen LO states, each weighted
by its share of the LO period. The folded estimate replaces the crossing term (purple bar). The LO
buffer's gate noise is then taken at the IF, at 2 f_LO plus and minus the IF and at 4 f_LO plus and minus
the IF, each weighted by the power of that harmonic of the crossing window from the same transient, and
the window's remaining power at the largest of those densities.

| term at ss_hot | share of F | largest contributors |
|---|---|---|
| RF group, (pi/2)^2 F_RF | 8.01 | F_RF is 3.25; each of Mn1's 40 fingers adds about 4 % of the source noise, the inductor 4 % |
| switch on, each of two states | 1.13 | IF sinks and followers (61 %), load resistors (20 %) |
| crossing, frozen (D = 0.191) | 6.32 | gate bias resistors `xlo.xrgp`, `xlo.xrgn` (65 %), their switches (8 %), stage 1 pair (4 %) |
| crossing, folded | 12.81 | gate noise 5.9 nV/rtHz at 10 MHz, 11.5 at 4.85 GHz, 5.5 at 9.71 GHz; at 4.85 GHz the stage 1 pair `xlo.xm1`, `xlo.xm2` makes 78 % of the buffer's part |

F is 16.59 (12.20 dB) with the frozen crossing term and 23.08 (13.63 dB) with the folded one. The LO
buffer's devices make 78 % of the crossing state's IF noise. Near 2 f_LO the gate noise is the buffer's
first-stage pair amplified by the second stage, so the folded figure sits 1.4 to 1.7 dB above the frozen one
over the corners.

![Noise contributors at ss_hot](plots/noise_terms.png)

The model's own noise figure against the IF is drawn below. It counts only the white noise of the
transconductor, the inductor's loss, the switches (the cyclostationary expression of Section IV of "An
Improved Active Mixer Architecture for Millimeter Wave Applications") and the loads, so it reads about
5 dB below the frozen-state estimate. The frozen-state estimate is the figure held to the specification.

![Model NF against IF](plots/nf_vs_if.png)

The drawn core is 117.0 um by 91.0 um (10 644 um2), without the inductor.

![The drawn mixer core](samrix_core.png)

## Self-test

With `test_en` high the sequencer freezes the LO buffer in three states, compares one load node
against one window at a time and sends the result. Each comparison gives the raw bit "node above
window".

| step | state | comparisons, node above window (expected bit) |
|---|---|---|
| 1 | `force_p`, bleed on | `ifp_i` > `vwin_hi` (0), `ifp_i` > `vwin_lo` (1), `ifn_i` > `vwin_hi` (1) |
| 2 | `force_n`, bleed on | `ifn_i` > `vwin_hi` (0), `ifn_i` > `vwin_lo` (1), `ifp_i` > `vwin_hi` (1) |
| 3 | `force_p`, bleed off | `ifp_i` > `vwin_hi` (0), `ifp_i` > `vwin_lo` (0) |

The sequencer waits 10 cycles after the reset is released for Mp1's gate to recover, lets each step
settle for 6 cycles, and strobes the comparator on every second cycle. The word starts on cycle 44 after
`test_en` rises and ends on cycle 56 (1.12 us at 50 MHz). It leaves MSB first, one bit per `test_clk`:

| bit | 11 | 10 | 9 to 2 | 1 | 0 |
|---|---|---|---|---|---|
| content | 1 | 0 | raw bits in the order of the table | pass | not pass |

A good part sends 1 0 0 1 1 0 1 1 0 0 1 0. `test_sdo` is low before and after the word, so an output
stuck high or low, a dead clock or a strobe one bit late never reads pass. Pass means that all eight raw
bits match. The windows sit at fixed offsets below VDD. The step 1 and step 2 drops stay between them at
every corner and mismatch sample because the switch current is referenced to the load. In step 3 the bias
block raises Mn1's reference by two thirds, so the forced node sits near its floor (1365 to 1545 mV below
VDD at the strobe over the sign-off corners), and its settled spread over 20 mismatch samples is 16.4 mV
at ff_cold (sigma).

The test sees faults in the core's bias, the switch-current loop, the bleed and the force paths. With the
LO buffer held it cannot see the LO path, the RF coupling capacitors or the followers, as the cases below
show (runs at tt on the schematic, from the design notes, made before the step 3 boost). Since the boost a
weak Mn1 is seen at tt only below about 40 % of its current, and a Mn1 at half its current still fails at
the cold corners.

| fault | self-test | gain at 2.44 GHz |
|---|---|---|
| none | pass | 18.5 dB |
| LO buffer stage 2 tail dead | pass, not seen | none |
| Cin open | pass, not seen | 5.0 dB |
| Cc open (Mp1's gate off the pin) | pass, not seen | 14.8 dB |
| one gate coupling capacitor open | pass, not seen | none |
| one IF follower dead | pass, not seen | 13.6 dB |
| switch-current amplifier tail dead | fail, step 1 | -38.9 dB |
| Mp1 open | fail, step 1 | 9.4 dB |
| `force_n` input tied low | fail, step 2 | |

## Integration notes

- The inductor is 10 nH with Q 8 at 2.44 GHz (19.16 ohm in series) and joins `gmd` to `cs`. It carries the
  switch current (about 2.3 mA at tt) as DC, so `gmd` and `cs` sit at the same level, about 0.8 V. The
  model was run at 10 nH only, and the gain falls by about 1.5 dB from 2.2 to 2.7 GHz at that value. The
  core labels `gmd` and `cs` on inner metal, not yet as pins at its edge, so the inductor's connection must
  be drawn into the core at the analog top.
- The core's supply ports sit on rails over the transconductor: `vss` on metal3 above Mn1 and `vdd` on
  metal4 above Mp1, and `cs` is on a metal4 strap at the left end of the switch row. At 85 C the `vdd` rail
  carries about 7.1 mA and the `vss` rail about 6.9 mA, so the analog top's straps to them must be at least
  2.6 um of metal1 or metal2, or 1.1 um of metal3 or metal4 (the kit's limits at 90 C), with via arrays of
  at least 25 via1 or 15 via2 or via3 cuts at each layer change.
- The LO must be 600 mV peak-to-peak differential with real edges. The CML buffer gives 1.15 to 1.18 V
  differential peak-to-peak at the switch gates over the sign-off corners (`lobuf`, whole mixer) and at
  least 1.07 V at the crossings outside them (`make crossings`).
- `vwin_hi` and `vwin_lo` must track VDD (VDD - 0.25 V and VDD - 0.99 V) and may come through 1 kohm.
  They drive only the selector's transmission gates, which draw no DC current.
- Each IF pin is specified into 2 pF. The IF pins sit one follower gate-source voltage below the load
  nodes, whose common mode the switch-current loop holds at 23/30 of VDD. None of the project's benches
  prints the IF pins' DC level.
- `test_en` low puts the mixer in normal mode, with every forcing output of the sequencer low.
