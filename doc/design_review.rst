Design review
=============

The plan was reviewed before any circuit existed, by reading and arithmetic against the
specification, and again later by a second reading of the plan. Each fault that could be
shown with a failing case is listed here with what was done about it and the run or test
that covers it. Where the covering run has not been made yet, the entry says so.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Stage gain g = gm(R||ro) off by 1% moves the cutoff by about 5.3% and the passband
       gain by 1.2 dB, so a plain beta multiplier (about 1% drift) breaks the cutoff rows
       at fast_hot and slow_cold.
     - serious
     - The constant-gm bias is closed by a servo on a replica stage loaded by its own port
       resistor unit, and g is budgeted within 0.5%.
     - gmr bench, run once: replica gain 0.99807 (tt), 1.0003 (slow_cold), 0.99724
       (fast_hot), and a separate loaded stage 0.99838, 1.0005, 0.99762; rows
       passband_gain and shape_typical.
   * - Output resistance of 2 MOhm at each z and x node gives -1.2 dB of passband gain, and
       the follower's 0.97 takes it to -1.5 dB.
     - serious
     - The replica carries the same ro, so the servo includes it in g; ro above 10 MOhm at
       fast_hot; the follower's loss is in the gain budget.
     - rows passband_gain and psrr; gmr bench.
   * - Third harmonics of the 14 full-wave stages add in phase: 0.1% a stage gives -37 dB
       at typical and about -30 dB at slow_cold.
     - serious
     - rppd source degeneration in every stage, and the inverter of each summation takes
       the small backward wave. THD at slow_cold stays the principal risk.
     - row thd at every corner: -42.3 dB tt, -39.3 dB slow_cold (open), -47.0 dB fast_hot
       (full run of fb3b0bd).
   * - The three-VDTA loops (L1 to C1, L2 to C2) pass six stage poles and keep only about
       4.5 dB of gain margin.
     - serious
     - g held within 0.5%, and a small MIM on the inverter output in each three-VDTA loop
       (it carries only the backward wave) makes the dominant pole.
     - rows loop_l1c1, loop_c1l2, loop_l2c2: 7.3 dB or more at every corner (full run of
       f133b35).
   * - The wait counter ran whatever the bias did, so ready rose at 14 us with vdd still
       ramping, or with a bias stuck at zero.
     - serious
     - A bias_ok current comparator, shifted to the logic supply, gates the counter, and a
       falling bias_ok drops ready and holds the follower gate again.
     - project row ready_after_valid (wake_ramp bench, vdd ramping after en): still open,
       ready leads a valid output by 39 to 66 us (full run of fb3b0bd) because bias_ok
       has no vdd monitor yet.
   * - Without vddl the latch-type shifters keep their last state, so the filter stays on
       (about 437 uA against 200 nA) or wakes at random.
     - serious
     - A vddl-present detector in each shifter forces power-down; its pull-up is under
       30 nA.
     - project row powerdown_no_vddl (vddl_loss bench at fast_hot): 17.3 nA after vddl
       falls (full run of fb3b0bd).
   * - Clamping out at vmid hid the filter's own settling: the 1% band was 21% of the filter
       step, and ready rose while out still slewed 1 V into 5 pF.
     - serious
     - out is parked only in power-down; while waking the follower gate is held at vmid,
       the release connects f4, and settling is taken to 0.5 mV.
     - row settling: 12.6 us at every corner (full run of fb3b0bd).
   * - Supply rejection shrinks at fast_hot, where the tails run near 26 uA and the mirrors'
       output resistance halves.
     - minor
     - Output resistance is sized at fast_hot, and the follower's current source has its
       own budget line.
     - row psrr: 31.6 dB at fast_hot, 33.6 tt, 35.1 slow_cold (full run of fb3b0bd).
   * - The crossings of the passives' corners with temperature leave almost no room in the
       cutoff window (404.8 and 623.4 kHz).
     - minor
     - The crossings are run outside CI; a miss is listed until the capacitor trim exists.
     - not run yet; listed on the pending list.
   * - The wake bench counted signal current in the supply figure (about 35 uA at
       vmid + 50 mV).
     - minor
     - idd_ua is taken after the input has returned to vmid.
     - row supply_current: 477.9 uA at tt (full run of fb3b0bd).
   * - The servo reads the replica's own input offset as gain error: a filter-size replica
       pair has a few mV of offset, and 2.5 mV puts g 5% off in every stage.
     - serious
     - The replica's step is chopped by the clock (vmid plus and minus 30 mV), so the servo
       integrates the step gain and every constant offset drops out. The replica gain
       spreads by 0.36% one sigma over eight samples at tt, against 0.2% aimed at.
     - row shape_typical with eight mismatch samples: 0.10 to 0.70 dB at tt (full run of
       fb3b0bd); gmr bench under mismatch.
   * - bias_ok from the vdd domain would drive the 1.2 V sequencer inputs to 3.6 V.
     - serious
     - A down-shifter (dnshift) made of hv devices on vddl carries bias_ok, and it reads
       low while the bias is off or vdd is absent.
     - wake bench: project row bias_ok_swing, still open for a 1.063 times vddl peak on the
       edges by feedthrough; the high level sits at vddl.
