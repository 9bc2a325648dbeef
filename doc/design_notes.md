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
