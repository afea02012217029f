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
     - row thd at every corner: -44.16 dB tt, -41.33 dB slow_cold, -48.78 dB fast_hot
       (full run of e48295e), after the r0 VDTA was powered down and the degeneration
       lengthened; -39.35 dB at slow_cold before (full run of 7def869).
   * - The three-VDTA loops (L1 to C1, L2 to C2) pass six stage poles and keep only about
       4.5 dB of gain margin.
     - serious
     - g held within 0.5%, and a small MIM on the inverter output in each three-VDTA loop
       (it carries only the backward wave) makes the dominant pole.
     - rows loop_l1c1, loop_c1l2, loop_l2c2: 7.35 dB or more at every corner (full run of
       7def869).
   * - The wait counter ran whatever the bias did, so ready rose at 14 us with vdd still
       ramping, or with a bias stuck at zero.
     - serious
     - A bias_ok current comparator, shifted to the logic supply, gates the counter, and a
       falling bias_ok drops ready and holds the follower gate again.
     - project row ready_after_valid (wake_ramp bench, vdd ramping after en): still open.
       Ready led a valid output by 39 to 66 us (full run of fb3b0bd); with the supply ramp
       detector it is met at tt (+2.9 us, full run of 7def869) and slow_cold (+2.9 us, full
       run of b7025d2) and leads by 6.2 us at fast_hot (both runs), where the servo winds up
       while vdd is low. In the full run of e48295e it is met at tt (+2.95 us); at fast_hot
       the output still rings when the record ends, and at slow_cold ngspice stopped with
       "timestep too small", so neither gave a figure. Open, on the pending list. A bias
       stuck at zero is the planted fault no_startup, which the row bias_startup catches.
   * - Without vddl the latch-type shifters keep their last state, so the filter stays on
       (about 437 uA against 200 nA) or wakes at random.
     - serious
     - A vddl-present detector in each shifter forces power-down; its pull-up is under
       30 nA.
     - project row powerdown_no_vddl (vddl_loss bench at fast_hot): 21.0 nA after vddl
       falls (full run of 7def869).
   * - Clamping out at vmid hid the filter's own settling: the 1% band was 21% of the filter
       step, and ready rose while out still slewed 1 V into 5 pF.
     - serious
     - out is parked only in power-down; while waking the follower gate is held at vmid,
       the release connects f4, and settling is taken to 0.5 mV.
     - row settling: 12.5 to 12.6 us at every corner (full run of 7def869).
   * - Supply rejection shrinks at fast_hot, where the tails run near 26 uA and the mirrors'
       output resistance halves.
     - minor
     - Output resistance is sized at fast_hot, and the follower's current source has its
       own budget line.
     - row psrr: 33.6 dB at fast_hot, 35.6 tt, 36.2 slow_cold (full run of 7def869, after
       the follower's cascode; 31.6, 33.6 and 35.1 in the first cut).
   * - The crossings of the passives' corners with temperature leave almost no room in the
       cutoff window (404.8 and 623.4 kHz).
     - minor
     - The crossings are run outside CI; a miss is listed until the capacitor trim exists.
     - not run yet; listed on the pending list.
   * - The wake bench counted signal current in the supply figure (about 35 uA at
       vmid + 50 mV).
     - minor
     - idd_ua is taken after the input has returned to vmid.
     - row supply_current: 482.5 uA at tt (full run of 7def869).
   * - The servo reads the replica's own input offset as gain error: a filter-size replica
       pair has a few mV of offset, and 2.5 mV puts g 5% off in every stage.
     - serious
     - The replica's step is chopped by the clock (vmid plus and minus 30 mV), so the servo
       integrates the step gain and every constant offset drops out. The replica gain
       spread by 0.36% one sigma over eight samples at tt in the first cut, and by 0.16%
       with the packet servo, against 0.2% aimed at (gmr bench, design run).
     - row shape_typical with eight mismatch samples: 0.17 to 0.92 dB at tt (full run of
       7def869); gmr bench under mismatch (design run).
   * - bias_ok from the vdd domain would drive the 1.2 V sequencer inputs to 3.6 V.
     - serious
     - A down-shifter (dnshift) made of hv devices on vddl carries bias_ok, and it reads
       low while the bias is off or vdd is absent.
     - wake bench: project row bias_ok_swing. The 1.063 times vddl peak came on bias_ok's
       falling edge through the output inverter's overlap; with a weak input PMOS in the
       down-shifter it reads 1.0077 (tt), 1.0225 (slow_cold) and 1.0032 (fast_hot), design
       runs of 005d3f7.
   * - The stage gain follows the clock's duty: at 45/55 the tail current falls 8.6% and the
       stage gain 2.3%, about -12% on the cutoff, because the servo integrates the replica's
       offset over two windows that the duty makes unequal.
     - serious
     - The chopper phase comes from a divide-by-two of the clock, and both integration
       windows are timed from the rising edge, so their length no longer depends on the
       duty. Reproduced first with the gmr bench (3.749 to 3.425 uA at tt).
     - project rows duty_cutoff and duty_gain (ac bench with a 40/60 clock) at every corner;
       gmr bench at slow_cold with 40/60, 50/50 and 60/40: 2.8712, 2.8711 and 2.8709 uA.
   * - A stopped clock winds the integrator up to vdd, the first sample after the restart
       takes every tail to about 1% and then to three times its current, and ready stays
       high throughout.
     - serious
     - The integrator moves only by charge packets inside the windows, so without clock
       edges it holds. bias_ok now also needs a settled supply. A lock detector on the
       replica error is not built, and the pending list says so.
     - project rows gap_ready and gap_recovery (clock_gap bench, clock low for 10 us) at
       every corner; gmr bench with the clock low for 12.5 us: the tail current moved 0.02%.
   * - A 0.7 mVpp clock-rate ripple at the output comes from the 100 mVpp triangle on o2
       that the sampler copies onto vh.
     - moderate
     - vh samples o2 once every two periods, after a whole pair of windows, in the clock's
       low half, through one PMOS with a half-size dummy onto 2 pF. The replica's own offset
       is not nulled, because the replica must copy the filter stage's mirror, whose drain
       voltages differ in the same way.
     - project row clock_spur (thd bench, 1 MHz and 1 MHz plus and minus 50 kHz) at every
       corner; tail ripple 0.17% peak to peak (gmr bench, tt).
   * - The vdd-ramp case judged the absolute output, which rides on vmid until the ramp
       ends, and bias_ok rose at vdd = 1.38 V with every tail at zero.
     - moderate
     - The case is judged on out - vmid. bias_ok also needs the supply ramp detector to call
       vdd steady, so ready waits for the ramp to end and for the sequencer's count after it.
     - project row ready_after_valid (wake_ramp bench) at every corner.
   * - The bias benches loaded nb with 56 tail units where the filter has 113.
     - minor
     - The bias benches include one load of the filter's tail units, typed out by
       tools/tail_load.py: 104 units since the r0 VDTA of wave_l1 was powered down (the
       earlier count of 113 was one more than the 112 on nb).
     - row bias_startup (startup bench) at every corner.
   * - 50 mVpp of supply ripple at exactly the clock frequency moved g by -0.15% through
       the chopper, which the 100 kHz PSRR row cannot see.
     - minor
     - None. The packet servo's windows and delays also ride on vdd, so the case still
       applies, but within the 0.5% budget for g: 50 mVpp at 1 MHz moved the tails by -0.87
       to +0.84% at tt and -0.64 to +0.62% at fast_hot over four phases to the clock, and
       the loaded stage's gain by -0.25 to +0.25% (gmr bench with the ripple's frequency and
       delay as parameters, design runs of 9a27932).
     - gmr bench at tt and fast_hot, four phases each. At slow_cold the bench stopped with
       "timestep too small" at 19 us, before the ripple starts, on that netlist, so slow_cold
       was not measured.
   * - The passband gain row is never run under mismatch, and a 486 to 518 kHz cutoff spread
       suggests about 0.7 dB of gain spread at tt.
     - moderate
     - The project row passband_gain_mismatch runs the ac bench's gain in the eight tt
       samples. It read -1.28 to +0.84 dB on the earlier stage (full run of 561a91b). The
       degeneration and port resistors are now 1 um wide, which cut a stage's gain mismatch
       from 0.77% to 0.54% (vdta_stage, 30 samples).
     - project row passband_gain_mismatch; ac bench with eight samples, -0.84 to +0.48 dB
       (design run, branch match).
   * - The first full CI run took about an hour on 8 cores against the 30 minutes aimed at.
     - minor
     - Records end once their figure is measured, and the four benches with the sequencer
       and no few-ns figure set xtrtol=7 (ngspice forces trtol to 1 when XSPICE devices are
       present). The slowest bench is wake_ramp, 1315 s at fast_hot and 1313 s at tt, and it
       starts about 17 minutes in, because signoff starts benches in the order of their rows.
       The whole CI took 2373 s, its benches 241 core-minutes (full run of e48295e).
     - CI wall time of the full run of e48295e, in the design notes; on the pending list.

Review of the packet servo
--------------------------

The servo's architecture changed after the second round, so it was reviewed again by one
reviewer who had only the specification and the design (cells, netlists, benches and the
servo's description). The reviewer ran its own decks built on the gmr bench and did not run
any whole-filter bench, a mismatch sample, a supply ramp or a clock stop at tt or slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The clock stops low in the low half of phase sb at fast_hot, so vh follows o2 and o2
       drifts with about 83 pA of leakage into o1 through the power-down clamp: the tails
       move +0.53% in 12.5 us, +2.0% in 50 us and +11.8% in 300 us.
     - moderate
     - The clamps on o1 and vh (XP5, XP4) are 5 um long instead of 0.45 um, which cuts their
       off-state leakage. The 10 us stop of the project's row is inside the band either way.
     - project rows gap_ready and gap_recovery at every corner; the 300 us stop was not run
       again after the fix.
   * - The clock stops high in phase sb at fast_hot: vh floats and drifts 11.8 mV in 300 us
       while o2 drifts -71.6 mV, and the first sample after the restart takes the tails to
       +12.5% for 7.8 us.
     - moderate
     - The same long clamps; with the o1 clamp removed, the reviewer saw the restart peak
       fall to +0.25%.
     - not run again after the fix.
   * - The separate test stage of the gmr bench reads a lower gain than the replica (0.9940
       against 0.9991 at fast_hot), while the step chain's trim was set on the replica.
     - minor
     - None. The test stage's 4 mV step is read at one instant against a 0.17% tail ripple,
       and its reading moves by 0.3% between runs at tt. The filter's own response is judged
       by the cutoff and shape rows.
     - rows cutoff and shape_typical.

The first full CI run of the packet servo (commit 4b571be) found two more failing cases,
listed here with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Supply rejection at 100 kHz fell below 30 dB at every corner (28.33 dB at
       fast_hot): 1.9 mV of the ripple sat on the follower's level shift, 0.015 mV on the
       filter's output f4 (psrr bench copy, fast_hot, design run).
     - serious
     - An NMOS cascode from vmid on the follower's current source, so that vdd ripple on
       its mirror's diode node no longer moves the current (follower alone 35.1 to 59.2 dB,
       sfbuf_dev design bench, fast_hot).
     - row psrr at every corner.
   * - At fast_hot ready rose 1.7 us before out - vmid was inside its 0.5 mV band after a
       wake, because the servo's tails start 6% high and the 1.35 pF integrator took out
       only about 40% of the error in each update.
     - moderate
     - The integrator is 0.9 pF again: the tails are within 0.5% 7.5 us after release at
       fast_hot instead of 13.2 us (gmr bench).
     - project rows gap_ready and gap_recovery, and the row settling, at every corner.

Corners and crossings
---------------------

Closing the rows at the three corners, and running each block's shortest bench at the
crossings of the specification's ranges, found these cases.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The clock runs in power-down and toggles the clock's level shifter from vdd: 721 nA
       at fast_hot against 200 nA, 670 nA of it in that shifter.
     - serious
     - A NAND on vddl (clock_gate) gates clk with bias_en ahead of the shifter.
     - row powerdown_current: 68.1 nA at fast_hot; row powerdown_no_vddl: 21.0 nA (full run
       of e48295e).
   * - THD at slow_cold was -39.35 dB, because the third harmonics of the full-wave stages
       add in phase.
     - serious
     - The r0 VDTA of wave_l1, which drives nothing yet, is powered down, and its current
       goes into 10.6 kOhm degeneration (16.2 uA a stage at tt).
     - row thd at every corner: -44.16, -41.33 and -48.78 dB at tt, slow_cold and fast_hot,
       with 484.8 uA of supply at tt (full run of e48295e).
   * - At the crossing of fast transistors, slow passives and -40 C (3.6 V) a stage reaches
       g = 1 on 9.9 uA, and THD is -37.70 dB.
     - serious
     - None yet. More current at that corner alone needs a bias whose reset and lock
       track the passives; the supply row at tt leaves about 15 uA.
     - thd bench in the crossings configuration (design run of 7fb687b); on the pending
       list.
   * - At slow transistors, fast passives and 125 C (3.0 V) the bias start-up takes 13.06 us
       from the release: the integrator's reset level puts the tails well below their locked
       current (79% on the circuits of 2b50a35), and each update takes out a quarter of the
       error.
     - moderate
     - None yet. The reset level and the update size would have to follow the locked
       current.
     - startup bench in the crossings configuration: 11.13 us on the circuits of 2b50a35,
       13.06 us on those of 08a2352, with supply-ramp cases of 5.14 to 7.18 us; on the
       pending list.

Drawn L1 equivalent
-------------------

Drawing the L1 equivalent, extracting it and simulating it in the filter found these cases.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Magic writes an rppd body on PolyRes without the EXTBlock marker, so the kit's decks
       and signoff's LVS see no resistor in its GDS.
     - serious
     - layout/extblock.py adds EXTBlock around each resistor's poly and PolyRes, 0.18 um
       beyond, as make layout's last step.
     - lvs of wave_l1: 98 devices and 10 ports match (full run of 03663e2).
   * - The kit's KLayout deck, which signoff's drc runs, finds no wide-line spacing
       violation where both facing lines are wide: two 0.62 um via stacks 0.20 um apart over
       3.16 um passed it (design run of the kit's run_drc.py).
     - moderate
     - The project's rule script compares facing edges, and runs on the drawn L1 in the
       test command. The blind spot stands on the pending list as a tool row.
     - tests/test_layout_rules.py (29 cases), make layout-rules in CI, and the planted
       fault landing_space, which the script catches.
   * - Each port resistor is two 10 kOhm halves for the common centroid. The split adds two
       of the rppd model's 35 Ohm heads, so the four L1 stages would run at g = 1.0035.
     - minor
     - Each half is 38.19 um instead of 38.33 um. The pair is within 0.01% of the whole
       resistor at 27 C and within 0.04% at -40 and 125 C, from the model's sheet and head
       coefficients.
     - lvs of wave_l1 (total length within 0.4%), row l1_transmission and the filter's
       rows on the extracted L1.
   * - The L1 block alone read 1643.3 kHz at fast_hot on its schematic, above the 1633 kHz
       of l1_transmission. Its Cd is 0.979 of the plan's on a side, so that the whole
       filter's cutoff is centred with the loops' excess delay, and that puts the block
       alone 4.2% above nominal at tt.
     - moderate
     - None on the schematic. The drawn x1 net adds its wire capacitance, and the extracted
       block meets the row with 1% to spare. At slow transistors, fast passives and -40 C it
       reads 1663.9 kHz, which stands on the pending list for the cutoff trim.
     - row l1_transmission on the extracted layout: 1342.75, 1124.79 and 1617.43 kHz at
       tt, slow_cold and fast_hot (full run of 03663e2); l1_ac at the five crossings
       (design runs of f90d8e5).

Model, sequencer flow and datasheet
-----------------------------------

Building the real-number model, the sequencer's place and route and the datasheet found
these cases.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - bias_ok rises 39 ns after the power-down release at tt, while the tails reach half
       their current only at 0.59 us, so it reports the bias core's start and not the tails
       at half their final current, as the wake-up plan has it. The sequencer's count of
       2 + 8 cycles still puts the release well after the tails settle.
     - moderate
     - None yet. The lock detector, folded into bias_ok, is the fix, and stands on the
       pending list (servo_lock).
     - the model bench's stage deck at tt (design run of 6d81d07); the wake bench's
       wake_events record at tt (design run for the datasheet's plot, 0.05 us after
       bias_en).
   * - OpenSTA skips reset-to-Q arcs by default, so the clear from en or bias_ok to the
       sequencer's outputs was untimed, and the first setup figure (998.86 ns) was a
       register path.
     - minor
     - The flow's report hook turns the arcs on, and the clear is held to a 10 ns maximum
       delay.
     - seq_flow: setup slack 8.846 ns on that clear (design run of d515df6).
   * - The stages run at a lower g inside the filter than in the model's stage deck at the
       hot corners (0.99871 against 0.99965 at fast_hot), which puts the model's cutoff
       0.36% above the transistors' at fast_hot and 1.05% at fast transistors, fast
       passives, 125 C and 3.0 V.
     - minor
     - None; the cause was not found, and the agreement is inside 3% everywhere it was run.
     - row model_agreement at every corner; make model-crossings (design runs of 6d81d07).
   * - The servo's divide-by-two leaves a line at 500 kHz on the output, 49.0 dB below the
       50 kHz fundamental at tt and 46.3 dB at fast_hot, which the clock_spur row, reading
       only 950 kHz to 1.05 MHz, does not see. Found in the thd bench's spectrum plotted for
       the datasheet.
     - serious
     - Not mended yet; the path from the chopper into the filter must be found and cut, and
       the spur row widened to every clock line. On the pending list (clock_spur_divided).
     - thd bench, fourier of out - vmid, harmonic 10 (full CI run of 03663e2).

Third round: the modes planned, and the circuit after the corners
-----------------------------------------------------------------

Before the cutoff trim and the high-pass output were built, one reviewer with no part in the
design read the specification, the plan with its section on the modes, and the netlists of
1d588d4, ran the ac bench on a copy with the high-pass switched in, and worked a linear model
of the wave network. It found no new serious fault in the low-pass as built, and these.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The high-pass r0 = in - x1 takes stage-gain error to first order: at tt with
       mismatch seed 5 the low-pass cutoff is 488.7 kHz, the high-pass 521.2 kHz, and
       the power sum of the two is 0.53 dB off one at 501 kHz. A 1% error on one
       lossy-integrator VDTA leaves the high-pass only 38.1 to 41.8 dB down at 125 kHz.
     - serious
     - The four lossy-integrator VDTAs get about four times the pair, mirror and
       degeneration area, and the high-pass rows are judged in every mismatch sample. Not
       built yet: the high-pass output is on the pending list (highpass_output).
     - none yet; the high-pass rows come with the output.
   * - rppd moves from 17.89 to 18.42 kOhm between -40 and 125 C, so a cutoff trimmed at
       27 C moves +0.9% cold and -2.0% hot, and the planned five bits of 1.2 to 1.9% a step
       cannot hold 2% at both ends. A search at each corner's own temperature hides this.
     - serious
     - Six bits of 0.0078 of Cd over 0.78 to 1.27, searched at 27 C and judged at the
       corner's temperature with that code. Not built yet: the trim is on the pending list
       (cutoff_trim).
     - none yet; the trim command bench comes with the bank.
   * - Settled with the input at vmid, the output carries pulses of about 0.83 mV and
       150 ns at every rising clock edge, alternating in sign with the servo's
       divide-by-two (1.78 mVpp at tt, 2.39 at fast_hot), with a line at 500 kHz 46.3 dB
       below the fundamental under signal. The spur row read only 950 kHz to 1.05 MHz.
     - serious
     - The path is the core's gate line vgn, which the error amplifier's tail sinks kicked
       at every chopper edge and which also biases the output follower's current source.
       The servo's sinks now sit on a gate line of their own (servo_sink). The spur row
       reads every line from 350 kHz to 2 MHz, and the settled ripple is a row.
     - rows clock_spur and output_ripple at every corner; the probe run of the design
       notes (section on clock-edge glitches).
   * - Lesser: with the high-pass on, the macro would draw about 540 uA at tt, and the
       stage current cannot be given back because it buys the THD at slow_cold.
     - moderate
     - Not built yet; the supply row with the high-pass on comes with it.
     - none yet.
   * - Lesser: seven more shifters, each with its own vddl detector of about 13.9 nA,
       would add about 97 nA of power-down current at fast_hot.
     - moderate
     - One detector (vddl_detect) now serves every shifter.
     - row powerdown_current at fast_hot; lvlshift_dev with ten shifters on one detector
       (design runs of 9c76604).
   * - Lesser: the supply-ramp detector drops bias_ok above about 10 mV/us, so a running
       filter whose vdd steps from 3.0 to 3.3 V in 10 us would lose ready (read from the
       description; a later run at tt kept ready high, and out - vmid moved 4.9 mV).
     - moderate
     - A supply-step bench with two project rows: ready stays high, and out - vmid is back
       within 0.5 mV within 20 us of the step's end.
     - rows supply_step_ready and supply_step_resettle at every corner (supply_step bench).
   * - Found while building the ramp fix: the startup bench took case B's final current from
       its own last microsecond, so a servo that never started in the ramp case would read as
       settled at its reset level. A trial that held the integrator through the whole ramp
       read -0.416 us that way.
     - moderate
     - Case B is now held to case A's final current, which the same cell reaches at the same
       supply within 0.12%.
     - row bias_startup at every corner (startup bench at tt after the change, design run).
   * - After the shared vddl detector was merged, the vdd-ramp bench at slow_cold stopped
       with "timestep too small" at 58.70 us, during the ramp, so the row ready_after_valid
       has no figure there (full CI run of b40d0a8).
     - moderate
     - No device switching at that time was found. Since the servo's window became an RC
       the bench runs to its end at slow_cold (2.938 us), but the stop's cause is not known.
     - row ready_after_valid at every corner (full CI run of 664beee).
   * - Lesser: a trim code changed while running steps x when an off unit's floating plate
       is switched in.
     - minor
     - Not built yet; the trim is taken in power-down or gets its own row when it is built.
     - none yet.
   * - Lesser: the MIM area grows to about 40,400 um2 with the bank and the servo's own MIMs.
     - minor
     - Not built yet; to be counted when the bank is drawn.
     - none yet.
   * - Settling at ss, wcs, 125 C took 24.0 us, ready 8.5 us early: the servo's
       window shrank with the core current.
     - serious
     - The window is an RC (XD11, XD12): 14.26 us.
     - crossings wake bench, row ready_after_settling.
   * - THD at 3.6 V, -40 C: -39.98 dB (ff, bcs), -40.01 dB (ss, wcs); the pairs' feedback
       shrinks at the high common mode.
     - serious
     - Each degeneration resistor takes 0.9 kOhm of rhigh: -40.19 and -41.74 dB.
     - crossings thd bench.
   * - ss, bcs, 125 C, 3.0 V: ready rose 2.26 us before the output settled (17.77 us); the
       servo converges slowest there and ready follows fixed counts.
     - serious
     - None built: listed (crossing_ready); the lock detector is not built.
     - crossings wake bench, design run of 2bfac88.
