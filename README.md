# Samrix

Samrix is a 2.4 GHz single-balanced active downconversion mixer IP in SKY130 for an FMCW radar receiver.
It converts 2.40 to 2.48 GHz at a high-impedance RF pin to a 10 MHz differential IF that drives the next
stage's 2 pF sampling capacitors. The transconductor is an NMOS common-source device with an AC-coupled
PMOS stacked on it, which bleeds part of the current away from the switches and adds its own gm. A lumped
10 nH inductor (Q 8) between the transconductor drain (`gmd`) and the switches' common source (`cs`)
resonates the capacitance of both nodes. A CML buffer drives the switches from a 600 mV bench LO, source
followers drive the IF pins, and a constant-gm cell biases everything. For production test, a StrongARM
comparator and a SystemVerilog sequencer freeze the LO in three states and shift out a 12-bit pass/fail word.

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
  [constant-gm bias + start-up] --> vbn vbp vbcml vbsf
  ifp_i/ifn_i, vwin_hi/vwin_lo --> [selector + StrongARM] --> comp_out --> [sequencer] --> test_sdo
  test_en, test_clk --> [sequencer] --> force_p force_n bleed_off sel_node sel_win comp_clk
```

## Results

The figures below come from one `signoff run signoff/samrix.toml` on this machine (8 cores), the same
run that `make test` makes in CI. Every figure is from ngspice on the schematic with estimated wire
loads, because the core is not drawn yet. No figure comes from the model, which is not built yet.
Corners are tt (1.80 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C).

| row | limit | worst figure | where | view | status |
|---|---|---|---|---|---|
| conversion gain, 2.40 to 2.48 GHz | at least 12 dB | 14.49 dB | ss_hot, 2.40 GHz | schematic | met |
| SSB noise figure estimate, 10 MHz IF | at most 14 dB | 12.64 dB | ss_hot | schematic, frozen-state estimate | met |
| IIP3, tones at 10 and 15 MHz IF | at least -12 dBm | -9.50 dBm, none at ff_cold | ss_cold | schematic | open at ff_cold |
| IF -3 dB bandwidth into 2 pF | at least 40 MHz | 230 MHz | ss_hot | schematic | met |
| IF DC offset, 20 mismatch samples | within 30 mV | 13.3 mV | tt | schematic | met |
| supply power | at most 18 mW | 14.56 mW | tt | schematic | met |
| self-test word reads pass | pass | pass | every corner | schematic with the RTL in Icarus | met |
| self-test over 20 mismatch samples | pass | pass | tt | schematic with the RTL in Icarus | met |
| whole IP from a supply ramp, gain at 2.44 GHz | at least 12 dB | 14.64 dB | ss_hot | schematic | met |
| bias start-up from a 100 us ramp | starts | starts | every corner | schematic | met |
| model against transistor gain | within 1.5 dB | none | | model not built | open |
| sequencer bench, reset test, flow | | none | | not built | open |
| gain boost over the reference core (stretch) | at least 3 dB | 7.40 dB | tt | schematic | met |
| IIP3 after extraction (stretch) | at least -12 dBm | not measured on an extraction | | core not drawn | open |

Our own rows from the design review are in the same run: every comparator decision right and the slowest
within 4.13 ns (ss_cold, budget 5 ns), LO swing loop overshoot at most 11.9 % (ff_cold), I_sw / (gm_n + gm_p)
at least 90.7 mV (ss_cold, rule 60 mV), and the forced load node at least 30.6 mV from both self-test windows
(ff_cold). At ff_cold the IIP3 bench gives no figure, because the IM3 products there are too small for the
transient to resolve and do not rise at 3 dB/dB between the two levels (see `signoff/pending`).
The planted fault (the LO buffer's `force_n` input tied low) makes the self-test row fail, as it must.

The figures are those of the whole CI run on this machine (`.ci/run` in a fresh clone with an empty HOME:
pytest, then the sign-off with its planted fault), which took 1662 s, about 28 minutes, and ended SIGNOFF
OPEN. In that run one whole-IP transient, the `function` bench at tt (1.2 us from a supply ramp at a 5 ps
step), took 306 s of wall time, with other simulations beside it on the 8 cores.

## Using it

```
make        # every bench once at tt, no mismatch, and the results table
make test   # unit tests, then signoff run on every configuration in signoff/ (what CI runs)
make crossings  # block benches at corners outside CI; writes doc/crossings.txt
```

The project needs `signoff`, the sign-off tool that judges every row of the specification against the
benches. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the list of open items in `signoff/pending`, which `make test` prints. The other tools are
ngspice (with XSPICE d_cosim), Icarus Verilog, GNU make and Python 3 with NumPy and pytest, and the SKY130
PDK under `$PDK_ROOT`. `.ci/run` installs what is missing and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the analog top `samrix.sp` |
| `bench/` | ngspice decks, their post-processing scripts and the noise command bench |
| `model/` | measurement code (FFT, IIP3, noise combination, word decoding) |
| `rtl/` | the sequencer and its flat wrapper for d_cosim |
| `signoff/` | `samrix.toml`, the locked limits it includes, and `pending` |
| `tests/` | pytest tests of the measurement code, and planted faults under `faults/` |
| `doc/` | design review table and design notes |
