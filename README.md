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

RESULTS_TABLE

## Using it

```
make        # every bench once at tt, no mismatch, and the results table
make test   # unit tests, then signoff run on every configuration in signoff/ (what CI runs)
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
