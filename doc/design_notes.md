# Design notes

Failures met while building the first cut, each with its cause and the fix that went in.
The figures come from `signoff sim signoff/samrix.toml BENCH --corner ...` runs on the schematic.

## Switching pair starved of headroom

With 20 um switches the on switch needed so much Vgs at the full switch current that `cs` sat at 0.62 V at tt, which left Mn1 close to triode. The switches were widened to 40 um (8 fingers), which lifts `cs` above 0.7 V. The gain bench prints the on switch's drain margin at every corner so that this shows up at once if it comes back.

## Padding at gmd on the edge of the transfer peak

The current transfer of the series C1-L-C2 network peaks sharply with the padding at `gmd`. A padding value at the peak lost gain once MIM moved by +11.5 %, because the peak then fell below the band. The padding is now 0.17 pF (9 um by 9 um), just below the peak, so the +11.5 % case stays on the flat side.

## Constant-gm bias current too high

The first source resistor of the constant-gm cell was too short, and the loop settled at about 70 uA per branch, which would have put the bias block over its 0.4 mA budget. A 12 um long res_high_po_1p41 sets about 35 uA at tt. The startup bench reads 0.20 to 0.31 mA for the whole block over the four corners.

## Comparator slow at the low window at ss_cold

The comp bench first failed at ss_cold (1.71 V, -40 C). Near `vwin_lo` (0.76 V there) the regular-Vt input pair had almost no overdrive, so a 5 mV input took 6 ns to resolve and a node at 0.2 V against the low window took 10 ns, past the 5 ns budget. The input pair now uses `nfet_01v8_lvt`, and the same bench resolves every case within 2.6 ns at ss_cold.

## LO buffer swing loop ringing

A 20 uA step pulled from the replica load (lobuf bench, tt) rang at about 290 MHz with a decay of roughly 0.55 per half cycle, which is a phase margin near 20 degrees. The loop's crossover was close to the pole at `vctl`, where the gates of three large tail devices hang on a diode. The dominant capacitor at the error amplifier output went from 1 pF to 3 pF and the amplifier's tail from 100 uA to 50 uA. The same step now overshoots its final value by 1 % to 8 % over the four corners, and the forced-state ripple at the switch gates fell from 100 mV to 10 to 25 mV.

## Second-order products on the IM3 bins

With the LO at 2.43 GHz and tones at 2.44 and 2.445 GHz, second-order products fall exactly on both IM3 bins (the tone difference at 5 MHz, and twice the first tone less twice the LO at 20 MHz). Single runs at -45 and -40 dBm per tone gave an IM3 slope of 3.57 at ff_cold, so no figure, and 2.82 on the 20 MHz side at tt. The IIP3 bench now runs each level twice, with the first tone at 0 and 180 degrees, and takes the half-sum and half-difference of the two spectra, which removes the second-order products from the IM3 bins. The slopes then read 2.95 to 3.04 at the four corners.

## Noise figure estimate at 28 dB

The first noise run read 28.4 dB at tt and 30.8 dB at ss_hot (limit 14 dB). About 97 % of the excess was the crossing state. The first LO buffer stage (W 12 um, L 0.15 um) has 1/f noise some twenty times its thermal noise at 10 MHz, and the balanced pair passes gate noise to the IF with a gain near 14 in that state. The forced states added bias-core noise, because the forced node's IF follower pulled its output to about 0.14 V, so its sink went into triode and the `vbsf` noise no longer cancelled between the two sides.

The attempts, each run with the noise bench at tt and ss_hot on the schematic:

| attempt | change | NF tt / ss_hot | what it showed |
|---|---|---|---|
| 1 | low-Vt switches, LO stage 1 and 2 devices and IF followers, still DC-coupled | 18.7 dB / not run | stage 1 is then thermal-limited, and DC coupling still passes its noise |
| 2 | switch gates AC-coupled (2 pF, 1.1 kohm, far ends switched for the forced levels) | 13.2 dB / not run | the forced levels settled in 3 to 4 ns through Rg, too slow, and the gate bias sagged in state (1,1) |
| 3 | plus an RC filter on the follower sinks' bias | 12.5 dB / 16.7 dB | at ss_hot the crossing share D rose to 0.35 with a 7.5 V/ns slope |
| 4 | 4 pF coupling, 0.5 kohm gate resistors | not run / 17.0 dB | the division of the buffer's noise goes with Rg times Cc, not Cc alone, and the swing fell to 0.91 V |
| 5 | 1 pF, 0.55 kohm, forced levels applied by switches at the gates | not run / 13.9 dB | swing 0.79 V, below the 1.0 V budget |
| 6 | 12 or 13 stage-2 tail units, Rg about 0.8 kohm | not run / 13.2, 12.8 dB | ss_hot swing 1.01 V, too little margin |
| 7 | the (1,1) gate short as a 4 um PMOS | not run | the crossing levels split (1.09 and 1.16 V at ss_cold); a 12 um transmission gate fixed it |
| 8 | half-unit replica and loop diode, 14 tail units | 10.5 dB / 12.6 dB | kept |

The switch gates are now AC-coupled through 1 pF with 854 ohm to a gate bias of 5/6 VDD, which puts the high-pass near 170 MHz and divides the buffer's 10 MHz noise by about 16. The forced levels (VDD and 0 V) are applied at the gates by small switches, and a transmission gate shorts the gates in state (1,1). The switches, the LO buffer's signal devices and the IF followers are low-Vt, and the follower sinks take their bias through a 100 kohm, 2 pF filter. The noise bench's steering sweep now drives a current between the gates instead of sweeping the DC LO input, because the AC-coupled gates no longer follow a DC input.

## Co-simulation time reversal

With the sequencer's output delay at 10 ps, ngspice stopped the self-test run with a time reversal error from the Icarus shim, which voids the run. The delay on the d_cosim model is now 300 ps, longer than the self-test deck's largest time step (50 ps), and the deck says so beside its `.tran` line.

## Self-test restart at ss_hot

A self-test cut in step 3 and restarted at once read fail at ss_hot: the step 1 low-window bit came out 0 with the node 52 mV deeper than in a clean run. When `bleed_off` is released, Cc (2.5 pF, charged to VDD on Mp1's side) discharges through the bias resistor into `vbp`, whose only sink is the 35 uA bias leg, so Mp1's gate slews for about 90 ns and then settles with a time constant near 58 ns. The sequencer now waits ten test_clk cycles (200 ns at 50 MHz) in IDLE before it freezes the LO, which leaves a few millivolts of the error at the first strobe.

## Function bench settling

The function bench starts from a 200 ns supply ramp. Mn1's gate settles through its 24 kohm bias resistor and Cin with a time constant of 125 to 150 ns, so a gain window starting at 800 ns still read 0.5 dB high at ss_hot. The window now starts at 1.1 us.

## IIP3 at ff_cold below the transient's resolution

After the noise rework the IIP3 bench gave no figure at ff_cold: the IM3 slope read 3.67 and 2.66 dB/dB on the two sides. At -45 dBm per tone the IM3 was only about 1.5 to 3 uV, and a rerun of the same deck with a 2 ps instead of a 5 ps largest step moved it by 5 dB, so those bins hold integration error rather than third-order products. Levels 2 dB higher (-43 and -38 dBm) did not help, and ss_cold's clipping margin (12.9 dB at -40 dBm) leaves no room to raise the levels for every corner. The row stays open at ff_cold in `signoff/pending`. The ratio of fundamental to IM3 there puts IIP3 between -6 and -3 dBm, well above the -12 dBm limit, but that is not a figure the bench may print.

## Crossing runs outside the CI corners

`make crossings` ran the block benches and the gain bench once at three crossings of the specification's ranges (ss at 1.71 V and -40 C with low resistors and capacitors, ff at 1.71 V and 85 C with high and with low passives). Four misses came out, and none is mended yet, so each stands in `signoff/pending`. With fast devices, low resistors, 85 C and 1.71 V the gain falls to 11.94 dB, the LO swing to 0.975 V and the bias block draws 423 uA. At ss and -40 C with low passives the comparator takes 6.64 ns for a node at 0.2 V against the low window. The raw figures are in `doc/crossings.txt`.

One attempt on the comparator at that crossing, doubling the input pair and the tail (8 um each), made it worse: 80 ns at the crossing and 7.4 ns at ss_cold, most likely because the larger gates take more charge from the 18 fF hold capacitors when the tail switches on. It was reverted.
