Samrix design review
====================

The plan was reviewed before any circuit work, and a second review of the plan added three cases later.
Each finding below has its failing case, its severity, what was done about it and the bench, run or test
that covers it. The figures come from the ``signoff run`` on the schematic that the README names;
"open" means the covering test is not built yet and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - With padding at ``cs`` (C2/C1 = 2) and a loop Q of only 1 to 2, the network's current transfer
       falls below that of no inductor, and a 0.4 to 0.7 kohm output resistance at ``gmd`` costs up to
       5 dB more. The worst-corner gain ends near 11.5 dB.
     - high
     - ``cs`` carries only device parasitics, the padding (0.17 pF) sits at ``gmd``, and Mn1 and Mp1
       use L = 0.4 um. The padding was placed just below the transfer peak so that MIM at +11.5 % stays
       on the flat side.
     - ``gain`` at 2.40, 2.44 and 2.48 GHz at every corner (least 14.5 dB, ss_hot at 2.40 GHz). The
       model's transfer against a transistor run with L shorted is open, because the model is not built.
   * - DR2
     - With only about 60 fF at each load node, the load settles to the full forced drop every half
       LO period, and at ss_hot the on switch leaves saturation every cycle.
     - medium
     - A 1 pF MIM capacitor at each load node.
     - ``gain`` prints the on switch's least drain margin (302 mV or more over corners and band);
       ``ifbw`` reads 230 MHz or more with the capacitors in place.
   * - DR3
     - A model without the IF follower's gain and with gms from one frozen state reads 2 to 3 dB high.
     - medium
     - The model must take the follower gain into 2 pF and a period-averaged gms.
     - open (the ``model`` row is pending).
   * - DR4
     - A reference core that keeps the padding and pushes the whole Mn1 current through the same loads
       runs its switches in triode and inflates the boost.
     - low
     - The ``conv`` reference keeps Mn1, its input network, the switches and loads, and drops Mp1, the
       inductor and the padding. It prints its drain margin and a second boost with loads scaled to
       the product's headroom.
     - ``conv`` at tt: boost 7.4 dB; the reference's drain margin and the equal-headroom boost are
       printed beside it.
   * - DR5
     - At ss_cold a PMOS pass device stops conducting near 1.0 V, so a node at 0.2 to 0.8 V leaves the
       comparator inputs floating and step 3 reads at random.
     - high
     - Transmission-gate selectors. The comparator was also found slow near the low window at ss_cold
       (10 ns), so its input pair now uses low-Vt devices.
     - ``comp`` at every corner, rows ``comp_decisions`` and ``comp_resolve``: every decision right,
       slowest 4.1 ns at ss_cold.
   * - DR6
     - An all-ones pass word reads pass with ``test_sdo`` stuck high, a dead clock or a late strobe.
     - high
     - 12-bit word: 1, 0, eight raw bits with a mixed expected pattern, pass, not pass; ``test_sdo``
       idles low.
     - ``selftest`` decodes the word on transistors. The logic bench cases (stuck-at-0, stuck-at-1,
       dead clock, late strobe) are open, with the RTL bench.
   * - DR7
     - The locked configuration runs no DRC, LVS or extraction, so a bad core drawing passes.
     - high
     - The drawn core gets its own configuration of kind analog.
     - open (the core is not drawn yet).
   * - DR8
     - Clamping Mp1's gate while its resistor still reaches ``vbp`` loads the bias, and a ``Cc`` tapped
       at Mn1's gate kicks it on release, so a restarted sequence reads low current.
     - medium
     - ``bleed_off`` moves the far end of Mp1's bias resistor from ``vbp`` to VDD, and ``Cc`` is driven
       from the ``rf`` pin.
     - ``selftest`` cuts a run in step 3 and restarts it. The restart first read fail at ss_hot,
       because Cc discharges slowly into ``vbp``, so the sequencer now waits ten cycles in IDLE. The
       restarted word reads pass at every corner and on 20 samples.
   * - DR9
     - A low window too close to the forced level, and no off-node checks, let an open ``force_n``
       path or an LO not frozen in step 3 read pass.
     - medium
     - Off-node checks in steps 1 and 2, none in step 3, and a low window well below the step 1 level.
     - The planted ``force_n`` fault must fail ``selftest`` (``[[fault]]`` in ``signoff/samrix.toml``).
   * - DR10
     - At 12 dB of gain two tones above about -28 dBm drive the switch current to zero at the envelope
       peak, so an IIP3 read there is clipping.
     - high
     - I_sw / (gm_n + gm_p) of at least 60 mV at every corner and about 15 dB of gain at tt. The IIP3
       benches use two levels 5 dB apart and give no figure unless the IM3 slope is 3 within 0.5.
     - Row ``linearity_ratio`` (``oppoint``): 90.7 mV or more, least at ss_cold. ``iip3_sch`` and
       ``iip3`` print the slope, the tone level and its distance from clipping (at least 12.9 dB).
   * - DR11
     - Mn1's drain at the ``cs`` level against a reference diode at its own Vgs swings the switch
       current from -37 % to +54 % over the corners.
     - medium-high
     - The Mn1 and Mp1 reference diodes use the same 0.4 um length as the devices they bias.
     - ``gain`` prints ``isw_ma``: 1.94 mA (ss_cold, -20 %) to 2.42 mA (tt).
   * - DR12
     - About 135 transient runs take 45 to 80 minutes on 2 cores, mostly the self-test.
     - low
     - The self-test starts from an operating point, the sequence is short, and the planted fault aims at
       the self-test row alone.
     - Wall times in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R2.1
     - No fixed low window suits both the smallest step 3 drop and the largest step 1 drop over the
       corners. In this design the pinch is at ss_hot, where the step 1 drop (947 mV) sat 3 mV inside
       a window at VDD - 0.95 V, while the least step 3 drop was 1015 mV (ff_cold). The plan's fear
       for ss_cold did not hold here, because the step 3 drop there is 1025 mV.
     - high
     - The low window moved to VDD - 0.99 V, between the two. The forced drop now spans 709 to 959 mV
       over the corners (1.35:1), within the 1.5:1 that the review asked for, and the step 3 drop
       is 1017 mV or more.
     - Row ``window_margin`` (``oppoint``): 30.6 mV or more at every corner; ``selftest`` passes at
       every corner and over 20 samples (least margin 38.5 mV).
   * - R2.2
     - Forcing both LO buffer outputs to the crossing level, as state (1,1) does, also blocks the noise of
       the LO source resistors and of the first buffer stage, so the noise row can pass while the full
       estimate fails.
     - high
     - The noise bench takes the crossing state with force (0,0) and both LO inputs at the same DC level.
     - ``noise``: 12.6 dB at ss_hot, the worst corner.
   * - R2.3
     - A switch current budget of 1.2 mA for 20 mS gives only 39 mV of I_sw / (gm_n + gm_p) at ss_cold,
       and lowering gm to restore it loses the gain.
     - high
     - The budget was set from ss_cold: about 2.4 mA of switch current at tt for about 20 mS.
     - Row ``linearity_ratio``: 90.7 mV at ss_cold with 17.3 dB of gain there.
