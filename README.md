# Samrix

Samrix is a 2.4 GHz single-balanced active downconversion mixer IP in SKY130 for an FMCW radar receiver.
It converts 2.40 to 2.48 GHz at its RF pin to a 10 MHz differential IF that drives the next
stage's 2 pF sampling capacitors. The transconductor is an NMOS common-source device with an AC-coupled
PMOS stacked on it, which bleeds part of the current away from the switches and adds its own gm. A lumped
10 nH inductor (Q 8) between the transconductor drain (`gmd`) and the switches' common source (`cs`)
resonates the capacitance of both nodes. A CML buffer drives the switches from a 600 mV bench LO, source
followers drive the IF pins, and a constant-gm cell biases the transconductor, the LO buffer and the
followers. A loop on the loads' common mode sets the bleed, so the switch current times the load is a
fixed fraction of VDD (7/15) at every corner. For production test, a StrongARM comparator and a
SystemVerilog sequencer freeze the LO in three states and shift out a 12-bit pass/fail word. In the third
state the bleed is off and Mn1's reference is raised by two thirds, so the forced node sits near its floor,
where mismatch moves it little. The mixer core is drawn in Magic, wired for its currents at
85 C, and simulated from its extraction.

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

## Results

The figures below come from one CI run on this machine (8 cores): `.ci/run` in a fresh clone with an empty
HOME at commit 1ec76f0, alone on the machine, which ran pytest (236 passed), then `signoff run` on
`signoff/core.toml` (SIGNOFF PASS) and on `signoff/samrix.toml` (SIGNOFF OPEN, exit 0), each with its planted
faults. The records, plots and crossing printout were made on the same circuits just before it. The mixer core is simulated from its capacitance-only extraction in
every row except the binding IIP3 row, which keeps the schematic core, and the other blocks are schematics
with estimated wire loads. The model row compares the model, with parameters from that corner's block
simulations, against the same bench's own transistor transients. The corners are tt (1.80 V, 27 C), ss_hot
(1.71 V, 85 C, low poly and MIM), ss_cold (1.71 V, -40 C, high), ff_cold (1.71 V, -40 C, high) and ff_hot
(1.89 V, 85 C, low). The datasheet (`doc/datasheet.md`) gives the worst, typical and best figure of each row.

| row | limit | worst figure | where | view | status |
|---|---|---|---|---|---|
| conversion gain, 2.40 to 2.48 GHz | at least 12 dB | 15.34 dB (up to 18.69 dB) | ss_hot, 2.48 GHz | extracted core | met |
| SSB noise figure estimate, 10 MHz IF | at most 14 dB | 12.20 dB (folded estimate 13.63 dB) | ss_hot | extracted core, frozen-state estimate | met |
| IIP3, tones at 10 and 15 MHz IF | at least -12 dBm | -6.72 dBm (slope 2.38, worse single level) | ff_cold | schematic core | met |
| IF -3 dB bandwidth into 2 pF | at least 40 MHz | 214 MHz | ss_cold | extracted core | met |
| IF DC offset, 20 mismatch samples | within 30 mV | -11.2 mV | tt | extracted core | met |
| supply power | at most 18 mW | 16.75 mW | tt | extracted core | met |
| self-test word reads pass | pass | pass | every corner | transistors with the RTL in Icarus | met |
| self-test over 20 mismatch samples | pass | pass | tt | transistors with the RTL in Icarus | met |
| whole IP from a supply ramp, gain at 2.44 GHz | at least 12 dB | 15.34 dB (17.51 dB at tt) | ss_hot | extracted core | met |
| LO swing loop, overshoot of a step recovery | at most 20 % | 2.1 % | ff_hot | whole mixer, extracted core | met |
| bias start-up from a 100 us ramp | starts | starts | every corner | schematic | met |
| model against transistor gain | within 1.5 dB | 0.26 dB (0.08 dB at tt) | ss_hot | model and extracted core | met |
| sequencer bench, failed checks | none | 0 of 429 checks in 14 cases | | RTL in Icarus | met |
| sequencer reset, unknown outputs | none | 0 in 36 cases | | RTL in Icarus | met |
| sequencer routing violations | none | 0 | | stock OpenROAD flow, sky130hd | met |
| sequencer slack, slow and fast Liberty corners | at least 0 ns | 0.161 ns (slow), 0.093 ns (fast), both hold | | stock OpenROAD flow | met |
| gain boost over the reference core (stretch) | at least 3 dB | 14.56 dB at equal headroom, 11.13 dB with the same loads | tt | extracted core | met |
| IIP3 after extraction (stretch) | at least -12 dBm | -6.93 dBm (slope 2.14, worse single level) | ff_cold | extracted core | met |

Our own rows from the design reviews are in the same run:

| row | limit | worst figure | where |
|---|---|---|---|
| comparator decisions and slowest decision | all right, at most 5 ns | all right, 2.51 ns | ss_cold |
| switch-current loop, overshoot of a 100 uA step recovery | at most 20 % | 0.21 % | ff_hot |
| bias block current | at most 400 uA | 306 uA | ss_hot |
| forced node's distance from the self-test windows | at least 100 mV | 141.7 mV (step 1) | ff_hot |
| mismatch sigma of the step 1 forced drop, 20 samples | at most 25 mV | 10.0 mV | tt |
| forced node's distance from the windows in every one of 20 mismatch samples | at least 50 mV | 129.9 mV (step 1) | ff_hot (also run at ss_hot and ff_cold) |
| mismatch sigma of the step 3 forced drop, 20 samples | at most 25 mV | 17.4 mV (3.0 mV at ss_hot) | ff_cold |
| self-test word over 20 mismatch samples | pass | pass | ss_hot and ff_cold |
| self-test cut in step 3 and restarted | pass | pass | every corner |
| self-test with the LO running through the test | pass | pass | ff_cold |
| IM3 move with the largest step halved | at most 0.5 dB | 0.40 dB | ss_cold |
| SSB noise figure estimate with margin | at most 12.5 dB | 12.20 dB (10.36 dB at ff_cold) | ss_hot |
| SSB noise figure estimate with the gate noise near 2 f_LO and 4 f_LO folded in | at most 14 dB | 13.63 dB (12.06 dB at ff_cold) | ss_hot |
| LO swing loop, phase margin from a Tian probe in the whole mixer | at least 60 degrees | 66.7 degrees (crossover 92 MHz) | ff_hot |
| switch-current loop, phase margin from a Tian probe in the whole mixer | at least 60 degrees | 87.5 degrees (crossover 2.5 MHz) | ss_cold |
| switch current over the in-band RF current per volt | at least 60 mV | 37.4 mV (58.2 mV at ss_hot) | ff_cold, unmet and listed in `signoff/pending` |

The binding IIP3 row reads -6.72 dBm (ff_cold) to -4.14 dBm (ff_hot), with IM3 slopes of 2.38 to 3.01 between
-42 and -37 dBm per tone on the side that sets the figure and at least 12.0 dB between the upper level and clipping. Where the slope is off 3
by more than 0.5 the bench prints the worse single-level figure instead. The self-test and restart decks hold both LO pins at their common mode,
as a tester without a 2.4 GHz source would, because the sequencer holds the LO buffer in every step. One run
with the LO running (`selftest_lo`, at ff_cold) reads the same word.

The model (`model/mixer.py`) computes the gain from the series C1-L-C2 network of "An Improved Active Mixer
Architecture for Millimeter Wave Applications" (Section II) and the switches' noise from its Section IV. Its
bench takes gm, the drain admittance, the inductor, the loads and the followers from AC runs of the
extracted core, and the switches' admittance at `cs` and their conversion from a short transient with the LO
running and a small probe current. It agrees with its own transistor transients within 0.08 to 0.26 dB. Its
noise figure (7.0 to 8.1 dB) leaves out the LO buffer, the followers and the switch-current loop, and reads
well below the frozen-state estimate, which stays the figure for the NF row. `make records` runs the model
bench at every corner and the IIP3 and noise benches at ss_hot, and `make plots` draws the datasheet's curves
from those records.

Four planted faults are caught. The LO buffer's `force_n` input tied low fails the `selftest` row at every
corner. Mn1's reference diode in the bias block drawn twice as wide halves Mn1's current (the model's gm
falls) and fails `window_margin` at the cold corners. The sequencer's expected pattern with its last bit inverted fails the
`logic` row. The B halves of the switching pair taken to the wrong load in the drawing script fail LVS in
`signoff/core.toml`. The drawn core is 10 644 um2 (117.0 um by 91.0 um, below).

![The drawn mixer core](doc/samrix_core.png)

### Extracted core against schematic

The same benches run on the schematic core (`signoff sim signoff/samrix.toml gain ifbw offset
--schematic`, on this machine on the same circuits just after the CI run) give the comparison below. The schematic core carries no
wire estimates at `gmd` and `cs`, because the extraction replaces them.

| figure | extracted core (CI run) | schematic core |
|---|---|---|
| gain, least and most over corners and band | 15.34 to 18.69 dB | 15.88 to 19.74 dB |
| IF -3 dB bandwidth, least and most | 214 to 327 MHz | 222 to 346 MHz |
| IF DC offset over 20 samples at tt | -11.2 to 10.5 mV | -11.2 to 7.3 mV |

The extraction puts 89 fF of wiring at `gmd` and 24 fF at `cs` and costs 0.3 to 1.2 dB of gain. `make crossings` ran the block benches and the gain bench once at five crossings outside the
CI corners (`doc/crossings.txt`). The comparator, which took 6.64 ns at ss, 1.71 V, -40 C with low
passives, now decides in 3.26 ns there with larger hold capacitors. The LO swing at the switch gates, once
0.975 V at ff, 1.71 V, 85 C with low passives, is now at least 1.07 V at every crossing, within the 1.0 V budget. The noise estimate reads up to 12.75 dB
at the crossings (ss, 1.71 V, 85 C with high passives), above our own 12.5 dB row of the sign-off corners
but within the specification's 14 dB, and the swing loop's phase margin is at least 63.5 degrees there.

### CPU time

The CI run took 1411 s of wall time (23.5 minutes) and 10 141 s of user and 143 s of system time (171
CPU-minutes) with up to 8 simulations side by side, alone on this machine (8 cores). The three CI runs
before it, on the previous circuits, took 178, 168 and 179 CPU-minutes, so the machine's speed moves the
figure by several per cent from run to run. A second run at 4104823, which adds only the crossings' noise
and loop-gain runs (not part of CI) and a shared input check in the noise code, printed the same figures in
1267 s of wall time and 156 CPU-minutes. All are above the budget of 150 CPU-minutes, and the overrun is
listed in `signoff/pending`. The two IIP3 benches take 78 of the 171 minutes, and the design notes (CI CPU
time) say why their length stays. The self-test bench takes 14.0 minutes, because the mismatch rows at
ss_hot and ff_cold add 40 runs. `lobuf` now runs the whole mixer for 150 ns (about 1 minute a corner,
against 7 s for the stand-alone buffer before), and `loopgain` adds 7 s a corner. On a 2-core machine at
this speed the run is about 86 minutes, within CI's 120. A CI run at f7b636d, on the same circuits with
the same figures and alone on a later machine of this kind (8 cores), took 3622 s of wall time and 26 402 s
of user and 273 s of system time (445 CPU-minutes). The seven benches timed in it (`iip3`, `iip3_sch`,
`gain`, `offset`, `noise`, `model` and `lobuf`) took 2.2 to 3.4 times their time a run in the table below
(`iip3` 1233 s, `gain` 123 s). At that speed a 2-core machine would need about 3.7 hours, beyond CI's 120
minutes. The table sums the wall time of each run (its first file to its last) in the CI run at 1ec76f0;
each is one ngspice thread except where named.

| bench | runs | minutes | seconds per run |
|---|---|---|---|
| `iip3` (extracted core) | 5 | 40.3 | 484 |
| `iip3_sch` (schematic core, with the step check) | 5 | 37.5 | 450 |
| `function` | 5 | 26.8 | 322 |
| `selftest` (LO muted) | 65 (5 corners, 20 samples at tt, ss_hot and ff_cold) | 14.0 | 13 |
| `model` (two ngspice runs at a time) | 5 | 10.6 | 127 |
| `gain` | 16 | 9.5 | 36 |
| `offset` | 20 | 7.2 | 22 |
| `noise` (two ngspice runs at a time) | 5 | 6.8 | 82 |
| `lobuf` (whole mixer) | 5 | 5.1 | 61 |
| `selftest_lo` (LO running) | 1 | 3.5 | 211 |
| `oppoint` | 85 (5 corners, 20 samples at tt, ss_hot, ff_cold and ff_hot) | 1.9 | 1 |
| `conv` | 1 | 1.7 | 103 |
| `restart` (LO muted) | 5 | 1.6 | 19 |
| `flow` (OpenROAD, two threads) | 1 | 1.6 | 98 |
| `selftest` under the planted `force_n` fault | 5 | 1.0 | 12 |
| `loopgain` (two ngspice runs at a time), `comp`, `isw`, `ifbw`, `startup`, the bias fault | 30 | 1.9 | |
| `logic`, `reset`, `signoff/core.toml` and pytest | | under 1 | |

## Using it

```
make            # every bench once at tt, no mismatch, and the results table
make test       # unit tests, then signoff run on every configuration in signoff/ (what CI runs)
make layout     # the drawn core, build/layout/samrix_core.gds, from layout/samrix_core.tcl
make crossings  # block benches at corners outside CI; writes doc/crossings.txt
make wiring     # gain at ss_hot and oppoint at ff_cold with the core's wiring resistance; writes doc/wiring.txt
make doc/samrix_core.png  # the picture of the drawn core (needs the klayout Python module)
make records    # the model at every corner, IIP3 and noise at ss_hot; writes doc/records/
make plots      # the datasheet's plots from doc/records/ (needs matplotlib)
```

The project needs `signoff`, the sign-off tool that judges every row of the specification against the
benches. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the list of open items in `signoff/pending`, which `make test` prints. The other tools are
ngspice (with XSPICE d_cosim), Icarus Verilog, Magic and Netgen, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, GNU make and Python 3 with NumPy and pytest (matplotlib for `make plots`), and the
SKY130 PDK under `$PDK_ROOT`. `.ci/run` installs what is missing and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the analog top `samrix.sp` |
| `bench/` | ngspice decks, their post-processing scripts, the command benches (noise, loop gain, schematic-core IIP3, model, logic, reset and the wiring run), and the scripts that collect records and draw the datasheet's plots |
| `layout/` | the Magic script that draws the core, and the script that renders its picture |
| `model/` | the gain and noise model of the mixer |
| `measure/` | measurement code (FFT, IIP3, noise combination and folding, loop gain and margins, step recovery, switching averages, word decoding) |
| `rtl/` | the sequencer and its flat wrapper for d_cosim |
| `flow/` | the sequencer's run through the stock OpenROAD flow (sky130hd) and its timing scripts |
| `signoff/` | `samrix.toml`, the locked limits it includes, `core.toml` for the drawn core, and `pending` |
| `tests/` | pytest tests of the model and the measurement code, and planted faults under `faults/` |
| `doc/` | datasheet, design review table, design notes, crossing figures, records and plots |
