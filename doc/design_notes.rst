Design notes
============

These notes keep each design failure met while building the macro, with its cause and the
fix, and each attempt at a limit that is still missed. Figures name the bench and corner
that made them. Runs marked "design bench" were made with ``signoff sim`` outside CI.

Filter structure
----------------

The wave equivalents were first checked with ideal transconductors in a scratch deck (not
kept): the response matched the 500 kHz Butterworth within 0.02 dB, so the signs of the
cross-cascade are right. Node capacitance of 40 fF on every stage output then pulled the
cutoff to 495 kHz, and the dominant-pole MIMs pull it further. Both are absorbed in Cd.

With the transistor VDTA and an ideal bench bias at the current that makes g = 1, the
first core gave a 485 kHz cutoff and a shape error of 1.2 dB at 1 MHz (design bench
core_ac, tt). Cd was scaled by 0.985 on a side to centre the cutoff, which left 0.22 dB.

The loop margins with 0.34 pF dominant-pole MIMs were 8.8, 7.5 and 8.6 dB at tt (design
bench core_loops, ideal bias), so the MIMs were raised to 0.6 pF (20 um square). Cd was
centred again for the added backward-wave delay, giving a 499.9 kHz cutoff and a 0.15 dB
shape error at tt with the ideal bias.

VDTA
----

Non-inverting stages let the supply ripple and built-in offset of the two stages add at x
(-34.6 dB of vdd ripple at x, 2.6 mV). Both stages now invert, so x = +g^2 (p - n) and the
ripple and offset of the two stages cancel at x (-97 dB at tt, design bench vdta_stage).

A 40 um input pair put about 97 fF on z and its pole at 83 MHz. A 32 um pair restores
108 MHz at a cost of about 4% in third harmonic.

L = 2 um pairs raised the output resistance by 1.5 times but dropped the z pole to 30 MHz,
so L stays at 1 um. The output resistance at z and x is 2 MOhm at tt and 1.7 MOhm at
fast_hot, short of the 10 MOhm aimed at. The servo's replica has the same resistance, so it
enters g, and R/ro moves by under 0.1% across the corners (vdta_stage at three corners).

The tail current for g = 1 reacts steeply to the degeneration resistor (10.0 kOhm needs
13.8 uA, 10.5 kOhm needs 15.6 uA), because the body effect scales the resistor's weight.

The full-wave stages compress in phase, so their third harmonics add at the output. With
10.3 kOhm of degeneration one stage gave 0.078% at 50 mV peak at slow_cold (vdta_stage
design bench), and the whole filter -39.35 dB (thd bench, full run of 7def869).

Two changes brought the filter to -41.32 dB at slow_cold (thd bench, design run of 2362051).
The r0 VDTA of wave_l1 drives nothing until the high-pass output exists, so its nb pin is tied
to vss and its pd pin to vdd. Its parks then hold z and refl at vmid, and it frees about
32 uA. That current goes into longer degeneration resistors (10.6 kOhm), which need a 16.2 uA
tail for g = 1 at tt and give 0.061% a stage at slow_cold. The tail units are 8% wider than
the servo's 1 um diode, so nb at lock and the integrator's reset level did not move. The
replica and the bias benches' tail load (104 units, 13 running VDTAs) follow the cell.

.. list-table:: Distortion after the change (thd bench, design runs of 2362051 and 60d4fe0; one stage from vdta_stage)
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - THD (dB)
     - -44.15
     - -41.32
     - -48.80
   * - one stage, third harmonic at z (%)
     - 0.044
     - 0.061
     - 0.025

The supply current at tt went to 484.8 uA (wake bench) and the output noise to 244.9 uVrms
(noise bench), against 242.6 before. With the resistors later made 1 um wide at the same
values (see the passband gain under mismatch), the thd bench gives -41.33 dB at slow_cold
(design run of 7fb687b).

A larger share of degeneration at the same current did not pay. A 40 um pair with 10.9 kOhm
gave 0.061% at slow_cold, as the 32 um pair does, and moved the z pole from 98 to 82 MHz. A
smaller pair is the weaker lever for the same current: 16 um at 10.3 kOhm gave 0.034% at
20.8 uA, while 11.4 kOhm with the 32 um pair gave 0.030% at 20.7 uA (design copies of the
vdta_stage bench). Either current would put the supply over 500 uA.

Bias and gain servo
-------------------

A static servo cannot hold g to 0.5% here. A replica pair of filter-stage size carries 2 to
3 mV of offset by the kit's mismatch, and against a 50 mV step that is 5% of g in every stage
at once, which moves the cutoff by about 27%. The servo therefore takes the replica's step
gain with a chopped step (vmid plus and minus 30 mV, swapped by the clock), so that every
offset that stays constant over a clock period drops out, and an integrator behind an output
chopper sets nb through a sample-and-hold.

The first chopped servo read g 1.8% high, because the replica's few-ns delay against an
instantly switched reference leaves a transient area in each phase. The error amplifier's
inputs are now shorted for about 100 ns after each clock edge. A single-stage integrator
then left +0.7%: its input sat 30 mV off the mirror diode, and the output conductance made a
constant current of it. A differential second stage holds that node at the diode level.
Charge from a blanking switch on the output side had the same sign in both phases, so the
blanking moved to the amplifier inputs. Unequal switch resistance in the two input paths
left about 0.25%, which an always-on matching switch removes. A two-switch hold let 2 mV of
clock feedthrough onto vh, and a single switch sampling once a period replaced it. The
integrator wound up while nb was still at zero after release, so it is held in reset for
about 1.5 us after bias_ok.

With the replica, the first cut's servo set g within 0.2% of one at tt and 0.3% at
fast_hot (design bench cgm_bias_dev). Under eight mismatch samples at tt the replica gain spread by 0.36%
one sigma against the 0.2% aimed at. The likely cause, not yet tested, is that the blank
after the rising clock edge lasts a different time from the one after the falling edge.

The sample-and-hold leaves nb on a node that no static analysis can solve, so the .op of
the first small-signal bench failed. The small-signal benches now run 20 us of transient
with the clock running, then hold the sampled node at its settled mean through a 1 MH
inductor, which leaves the AC response untouched. The first of these transients stopped
with "timestep too small" at vmid in one mismatch sample. Second-order gear with a tighter
charge tolerance (maxord=2, chgtol=1e-15) carried all eight samples. At slow_cold the
power-down operating point itself then failed at vmid. A 1 TOhm shunt on every node
(rshunt=1e12) solved it in a full run, but two of the eight tt mismatch samples then lost
the awake state in the analysis after the settling transient (shape 55.7 dB, gain -148 dB).

Printing the operating point of a lost sample (tt, sample 1, ac bench copied out of the
signoff run) showed the cause. Starting from the transient's last state, Newton iteration,
both gmin stepping methods and source stepping all failed. ngspice then fell back to its
transient operating point, which ramps each source from its value at time zero. The enable
source is low at time zero, so the fallback settled in power-down. The same deck solved the
awake point at once from a fresh start, and only the start differed, so the rshunt option
was not the cause.

Two more attempts each left one case unsolved, in copies of the bench run outside
signoff. A solve with every source at zero ahead of the awake point held all eight tt samples
but lost fast_hot sample 6. Holding the nodes by inductors alone, with no switched resistor,
stopped the settling transient of tt sample 7 at the wake edge. What carries every case tried
is a better-conditioned start. The holds now close through 1 kOhm instead of 1 mOhm, which
is still a short for the gate and integrator nodes they tie, and the transient ends in the
clock's low half (20.25 us), which is the level that the clock keeps in the analysis. The
enable source also gets the high level at every time, so a failed solve stops the run rather
than measuring a power-down filter. The three hard cases (tt samples 1 and 7, fast_hot sample 6)
then solved by dynamic gmin stepping and gave 503.0, 488.4 and 605.8 kHz.

Packet servo
------------

The chopped servo of the first cut followed the clock. With the gmr bench driving the
filter's 113 tail units and a 45/55 clock, the tail current fell from 3.749 to 3.425 uA
(-8.6%) and a loaded stage's gain from 0.9984 to 0.9759 (design bench, tt). The integrator
cancels the replica's offset only when its two active windows are equal, and a duty error
makes them unequal. A stopped clock left one window open, so the integrator wound up.

The servo was rebuilt around charge packets. The chopper phase s now comes from a
divide-by-two of the clock, so each phase lasts one whole period at any duty. Both
integration windows open a fixed delay (about 57 ns at tt) after a rising clock edge and
close about 170 ns later, when a 0.5 pF capacitor discharged through 312 kOhm crosses
mid-supply, and only then is the error amplifier's output steered into the integrator. Outside the windows both amplifier outputs sit on the mirror diode and the
integrator holds. A missing clock therefore moves nothing: the gmr bench with the clock
held low for 12.5 us saw the tail current move by 0.02%. vh samples the integrator once
every two periods, in the clock's low half of phase sb, after a whole pair of windows, so
the offset's triangle on o2 never reaches it. The blocks are drawn as five leaf cells:

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - bias_core
     - beta multiplier, its start-up, the power-down inverter
   * - servo_replica
     - step reference chain, replica stage with its input chopper, reference chopper
   * - servo_clock
     - clock gate, divide-by-two, the two delays on their own gate line, window and
       sample gates
   * - servo_integrator
     - error amplifier, output steering, Miller integrator with its reset and enable
       latch, sampler, tail line driver
   * - servo_lock
     - bias_ok comparator, supply ramp detector, servo enable timer
   * - servo_sink
     - the gate line of the integrator's and the replica's current sinks, apart from the
       core's vgn

Failures met on the way, in order:

- Typing the new logic into the one flat cell description reused two node names (e2, the
  integrator's second-stage tail, and sp, the start-up's pull-up). The delay stuck at
  1.5 V and a 44 uA crowbar appeared in one chopper phase. The names were changed, and
  the split into cells now keeps each block's nodes local.
- The first packet version had 1.1% peak-to-peak ripple on the tail current. vh dipped
  2.7 mV at each sample, because the sampler's PMOS released its channel charge onto
  0.5 pF and the delay inverters kicked vgn, which moved the integrator's common mode. A
  half-size dummy and a 2 pF hold brought it to 0.45%. Sampling in the clock's low half,
  away from every delay edge, with the delays on their own gate line vgd, brought it to
  0.17% (gmr bench, tt).
- The servo locked g 0.37% low at every corner (0.9963 tt, 0.9964 slow_cold, 0.9963
  fast_hot). The error shrank to 0.21% with twice the amplifier current and to 0.23% with
  a longer window, and did not move with dummy switches on the integrator input, so it
  behaves as a fixed charge per window whose cause we have not found. The amplifier now
  runs at 8 uA, and the two outer resistors of the step chain are 0.74% longer, which
  raises the reference step by 0.37%. The replica gain is then 0.9997, 1.0008 and 0.9991
  (gmr bench at tt, slow_cold and fast_hot).
- With 4 um inverters after the delay capacitors the window closed 357 ns after the edge
  at tt, only 43 ns before a 40/60 clock falls (found while drawing the clock sheet). Short
  inverters and smaller capacitors end it about 240 ns after the edge.
- The bias benches stopped with "timestep too small" at slow_cold on clock edges, naming
  the power-down input or vmid. The pd and ck lines of those benches now carry 20 fF of
  wire load and the clock lines inside the cell 5 fF each.
- Start-up at slow_cold took 6.2 us, then 7.6 us, against 5 us. The reset level of the
  tails was 82% of the locked value at slow_cold, vh slewed down from vdd onto the 2 pF
  hold through the integrator's follower, and the enable could come between the two
  windows of a pair, so the first packet was half a pair and went the wrong way. The
  reset now ties vh to the mirror diode ng, which charges the hold in about 0.1 us, a
  latch passes the enable only during a sample, so the integrator always starts on a whole
  pair, the trim device is 62 um wide (reset level 91% at slow_cold, 101% tt, 105%
  fast_hot), and the enable timer is 0.8 us. Start-up is then 4.14 us at slow_cold and
  3.08 us at fast_hot (startup bench).

- Whole-filter runs of that version (design runs, 0.9 pF integrator) lost the supply
  rejection: 27.6 dB at tt and 28.0 dB at fast_hot, against 33.6 and 31.6 before. With
  100 mVpp of 100 kHz ripple the tail current moved 3.7% peak to peak (gmr bench, tt), while
  a static step of vdd moves the locked tails by only -9% per volt (3.809 uA at 3.2 V,
  3.741 uA at 3.4 V), so the sampled loop follows the supply and overshoots at 100 kHz. A
  cascode on the replica's mirror (3.5%) and a capacitor from the integrator input to vdd
  (3.5%) did not help. A 1.35 pF integrator halved the tracking (1.8%) and gave 32.0 and
  32.8 dB, and taking the output follower's current from the core's gate line vgn instead
  of nb, so that the tail ripple no longer moves its level shift, gave 29.5 and 28.3 dB on
  its own. The integrator is now 1.35 pF, and the follower stays on vgn because that also
  took the clock spur at fast_hot from 57.7 dB to 76.6 dB.
- A 1 pF capacitor on nb, tried against the spur, stretched the start-up from a 10 us
  supply ramp at slow_cold from 4.14 us to 6.19 us, so it was taken out again.
- The first full CI run of the packet servo (commit 4b571be, 1.35 pF integrator, follower
  on vgn) missed the supply rejection at every corner, 28.33 dB at fast_hot and at most
  29.98 dB. A copy of the psrr bench that also saved the inner nodes (fast_hot, design run)
  put 1.9 mV of the 100 kHz ripple on out - g, the follower's own level shift, against
  0.015 mV on f4 and on the follower's gate: the servo's tail ripple does not reach the
  filter's output, so the integrator sizes tried above had worked on the wrong path. The
  follower alone on an ideal gate line rejected the supply by only 35.1 dB (sfbuf_dev design
  bench, fast_hot), because vdd ripple on the mirror's diode node pg moved the drain of its
  current source XMr. An NMOS cascode on XMr, its gate on vmid, raised that to 59.2 dB
  (58.4 tt, 56.1 slow_cold). What is left is the core's gate line vgn, whose 0.38 mV of
  ripple at fast_hot reaches the output 2.4 times larger. The psrr bench then gave 33.76 dB
  at fast_hot (design run, still with the 1.35 pF integrator).
- The same CI run missed the clock_gap row at fast_hot by 1.735 us: ready rose at 16.5 us
  while out - vmid was still 0.8 mV from its final value and falling with a time constant
  of about 3.5 us. A copy of the clock_gap bench that saved nb and vh showed the servo still
  settling: its reset level leaves the tails at 106% of their locked current at fast_hot
  (93% slow_cold, 103% tt, gmr bench), and with 1.35 pF each update took out only about 40%
  of the error, so the tails reached 0.5% of final 13.2 us after release (gmr bench; 9.5 us
  slow_cold, 7.4 us tt). With the supply path found in the follower, the integrator went
  back to 0.9 pF: 7.5, 5.5 and 5.4 us (0.75 pF gave 7.1, 5.2, 5.2 us and 0.6 pF 5.3, 7.2,
  3.5 us). clock_gap at fast_hot then met both rows (0 us, 0 us, design run), start-up is
  3.37, 4.13 and 3.19 us (startup bench, tt, slow_cold, fast_hot) and the servo's phase
  margin 62.3 degrees at tt (loops bench).
- The clock_gap row missed by 0.055 us at tt: ready rose one cycle after the release, just
  before the released output reached its 0.5 mV band. Ready now follows the release by four
  cycles, and the sequencer testbench checks that edge.
- The second review found that a clock stopped for hundreds of microseconds at fast_hot lets
  the held nodes drift by the leakage of the power-down clamps on o1 and vh (about 80 pA).
  Those clamps are now 5 um long. The 10 us stop of the project's row was inside the band
  before and after.

The supply ramp detector in servo_lock takes bias_ok down while vdd rises faster than about
10 mV/us: a 5 pF capacitor from vdd drives an NMOS mirror against a 120 nA reference, and a
0.5 pF capacitor averages the result, so 100 mVpp of 100 kHz ripple (50 nA on average) does
not trip it while the 100 us ramp of the wake_ramp bench (150 nA at 3.0 V) does. In power-down
the detector's output is held at "steady", so a wake on a settled supply waits for nothing.
With it, ready on the wake_ramp bench rose 0.05 us before a valid output at tt when ready still
followed the release by one cycle, against 52.9 us before (design run).

Ready after a valid output with vdd ramping stays open at fast_hot. Three attempts so far:

1. The supply ramp detector above, with ready one cycle after the release: -0.05 us at tt
   against -52.9 us before (design run of the wake_ramp bench).
2. Ready four cycles after the release (taken for the clock_gap row): +2.95 us at tt and
   -5.05 us at fast_hot, slow_cold met (full CI run of 4b571be).
3. The integrator back to 0.9 pF, so that each update takes out more of the error: +2.95 us at
   tt and -6.22 us at fast_hot (full CI run of 7def869, where the slow_cold run passed the 30
   minute time-out), and +2.93 us at slow_cold (full CI run of b7025d2, with twice the
   time-out).

In that last run at fast_hot the sequencer released the output at 113 us, 12 us after the ramp
ended, with out - vmid 21 mV above its final value at 115 us; the error fell by about 0.4 each
two periods and entered its 0.5 mV band at 122.7 us, while ready rose at 116.5 us. At tt the
release came at 119 us with the output already inside its band.

A copy of the gmr bench with vdd ramping over 100 us and the same 113 tail units (design run,
fast_hot) showed why. The tails stood 182% above their final value at 86 us and 35% above it
when the ramp ended at 101 us, and came within 0.5% only at 118 us. At a fixed supply the
locked tails move only from 5.79 uA at 3.06 V to 5.46 uA at 3.6 V (gmr bench, fast_hot), so
the excess is wind-up: the servo is enabled at 43 us, with vdd near 1.5 V, where the replica
cannot reach g = 1, and it drives the tails up. As vdd rises the loop unwinds by about 17% of
the final tail a pair, because the degenerated replica's gain grows little with the excess
current, and only the last 35% decays at the loop's normal rate. At slow_cold the tails were
20% high at 86 us and 0.65% at the ramp's end. The next attempt is an anti-windup that bounds
the tail current, or holds the integrator in reset until vdd is in range, without delaying the
bias start-up on the startup bench's 10 us ramp (holding it in reset while the ramp detector
is tripped would leave the tails at their 93% reset level for about 10 us at slow_cold).

Supply ripple at exactly the clock frequency reaches the servo through its windows and
delays, which ride on vdd, and the 100 kHz PSRR row cannot see it. The gmr bench takes the
ripple's amplitude, frequency and delay as parameters. With 50 mVpp at 1 MHz starting at four
phases to the clock (20, 20.25, 20.5 and 20.75 us), the tails moved by -0.87, -0.84, +0.84
and +0.84% at tt and by -0.64, -0.51, +0.62 and +0.52% at fast_hot, and the loaded stage's
gain by -0.25 to +0.25% at tt (design runs of 9a27932). That is inside the 0.5% budget for g.
At slow_cold the bench stopped with "timestep too small" at vmid at 19 us, before the ripple
starts, on that netlist (the 1 um resistors), so slow_cold was not measured with it. The same
deck with a 4 ns instead of a 5 ns maximum step, or with any one of the resistor groups back
at 0.5 um, runs through (g = 1.0008), so the stop is numerical.

The full CI run of e48295e, after this round's changes, gave no figure for the vdd-ramp row
at two corners. At fast_hot the output rang after the release at 115 us, with up to 0.87 Vpp
between 120 and 124 us, decaying to 1.25 mVpp in the last microsecond of the 135 us record,
while ready rose at 116.5 us. The earlier run (7def869) left the output 21 mV high at 115 us,
so the wound-up tails now take the filter's loops close to their limit: the loop margins of
7.4 to 7.6 dB allow about 2.4 times the loop gain, and tails 35% or more above their locked
current raise every stage's g. At slow_cold ngspice stopped with "timestep too small" at
68.7 us, during the ramp, with the shorter record and xtrtol=7 that passed on the earlier
circuits (design run of 98d09f4). Both are failures of this round, recorded here.

A copy of the gmr bench with the 100 us ramp at fast_hot (cgm_bias alone, circuits of
cf0463c, levels printed every 5 us) shows where the wind-up comes from. bias_ok stays low
through the whole ramp, because the supply ramp detector holds it, and rises only at about
101 us. The servo's enable (ens) rose at about 28 us, with vdd near 1.0 V, and stayed high,
while the tails climbed to 16 uA at 85 us against 5.46 uA locked. The enable timer in
servo_lock charges from the current comparator's own output (okb) and not from bias_ok, so the
ramp detector, which only enters the NOR that drives bias_ok, never holds the integrator in
reset.

The supply ramp detector in servo_lock compares the displacement current of a 5 pF capacitor
from vdd with a reference, now 60 nA instead of 120 nA (XY4 4 um long), so that the 100 us
ramp, which draws 150 to 180 nA, trips it clearly at every corner. With 120 nA the fast_hot
ramp tripped it only weakly and the supply was called valid at about 92 us, before the ramp
ended. Its capacitor XY5 is 0.15 pF instead of 0.5 pF, so that it releases sooner, and even so
it calls the supply steady 7 to 12 us after a 100 us ramp ends, because its diode node must
drain first. Once the core is ok and the detector is quiet, the NOR of the two drives a node
valid, from which an inverter drives bias_ok, and a PMOS (XV3) then holds the detector at
steady until power-down or a core fault. A step of 0.3 V in 10 us has the same slope as the
100 us ramp, so without the latch a running macro would lose ready on a line step.

We first held the integrator in reset for the whole ramp, from the valid node. On a copy of
the startup bench with the bias cell alone at slow_cold, the detector released only about
13 us after the 10 us ramp ended and the tails sat at their reset level, 91.6% of the locked
current, which would have broken the start-up row. The enable timer now runs while the core is
ok and the ramp is younger than about 20 us (XA1 to XA8, XR1 to XR6). A 10 us ramp ends before
that mark, so the servo runs through it and the start-up keeps its 4.22 us at slow_cold. On a
100 us ramp the integrator is held in reset from about 36 us (fast_hot) or 76 us (slow_cold)
until the ramp ends, which clears the wind-up from a low supply. In a copy of the wake_ramp
bench at fast_hot the tails stood 5.6% high at 100 us and were within 0.5% by 115 us, where
they had stood 182% high at 86 us before. ready now follows a valid output by 2.948, 2.933
and 2.963 us at tt, slow_cold and fast_hot (wake_ramp, design runs of a25445a and, at
fast_hot, 9a424c1; 1269, 1514 and 1949 s). The row ready_after_valid is met at every corner,
and slow_cold ran to its end without a "timestep too small".

In the full CI run of b40d0a8, after the shared vddl detector and the servo's own sink line
were merged, wake_ramp at slow_cold stopped with "timestep too small" at 58.70 us, during the
ramp with vdd at 1.73 V, naming node out. Copies of that deck cut at 60 us (design runs
outside signoff) narrowed it down. With the servo's sinks back on vgn it stopped at the same
time, naming node clk. With the three shifters of 59191f2, each with its own vddl detector,
and the sink line kept, it ran past 58.8 us. In the failing run every saved node moved
smoothly up to the stop (out 1.691 V, vmid 0.865 V, vgn 0.708 V, nb 0.211 V, the logic lines
at their rails) and the step fell from about 3 ns to 2.5e-20 s at
once, so no device has been found that switches there. Two smaller changes to the shared
detector each let the cut deck run past 58.8 us as well: the estimated loads on present and
absent back at 3 fF and none, or the vddl discharge's gate on the weak sense node as before.
Neither change touches a node that moves at 58.70 us, so the stop looks like a numerical
event that any small change to the netlist moves, not a device that fails there. None of the
three copies was run to the end of the record. With the servo's window closed by an RC (see
the servo update gain below), the full CI run of 664beee ran slow_cold to its end: ready rose
2.938 us after a valid output there, 2.948 us at tt and 2.953 us at fast_hot. The stop's cause
was never found, and the change that removed it touches no node that moves at 58.70 us either.

The supply_step bench wakes the filter with the input at vmid and steps vdd by 0.3 V in
10 us (3.0 to 3.3 V at tt and slow_cold, 3.3 to 3.6 V at fast_hot). ready never fell, and
out - vmid was back within 0.5 mV of its final value 0.275, 0.245 and 0.365 us after the
step's end (design runs of a25445a, 883, 791 and 636 s).

Under eight mismatch samples at tt the packet servo's replica gain spreads from 0.99648 to
1.0009, 0.16% one sigma, against 0.36% for the first cut and the 0.2% aimed at (gmr bench,
design run, seed 1). The tails spread from 3.645 to 3.906 uA, because each sample's replica
asks for its own current, and a separate loaded stage from 0.9868 to 1.0095 (0.82% one
sigma), which is that stage's own mismatch and not the servo's.

A lock detector on the replica error, which the second review proposed, is not built yet.
The wake bench now saves one tail unit in the replica and in C1, L2 and C2 (L1 is simulated
from its extraction, whose devices have no stable names), and the row tails_before_ready
holds ready until the last of them is within 1% of its final value for good, on a
clock-period mean. ready rose 8.07 us after that at tt and 5.81 us after it at fast_hot
(wake, design runs of a25445a). The same record shows why a detector of alternating decisions
would not serve: the replica tail's 1 us mean approached its final value from one side
(+2.67, +1.56, +1.10, +0.58, +0.32, +0.19 and +0.07% at successive microseconds from 7 us) and
then alternated by 0.03%, which is the sampler's ripple and not the error. Alternation
therefore shows only well inside the 1% band. A window on the error needs about 0.5 mV of
resolution on vh at each update, which calls for an auto-zeroed comparator and a counter.
Neither was designed or simulated. Until then ready waits out the sequencer's counts after
bias_ok, and the pending list carries the detector.

The 1 TOhm node shunt (rshunt) is no longer needed by the operating points that it was added
for: the ac bench solved its power-down and awake points at slow_cold without it (design run).
The packet servo clamps every held node in power-down and resets its flip-flops, so no node is
left to float there. The option stays in the configuration because every CI run so far, with all
eight mismatch samples, was made with it, and 1 TOhm changes no figure.

Output follower, shifters and sequencer
---------------------------------------

The bias_ok down-shifter read an undriven input as high at slow_cold once vdd collapsed,
because the hv PMOS is off at Vsg = 0.48 V while the NMOS still conducts. A long NMOS
pull-down on the input, gated by vddl, fixes it. A diode in the NMOS source was tried first
and left the internal node at 0.52 V, so the output never switched cleanly.

The vddl detector's pull-up would have needed about 1.6 mm of 0.3 um channel as a plain
PMOS stack. Two diode drops made the current swing from 0.14 nA to 127 nA across corners.
One diode and a 6 x 40 um chain gated by vddl, with a keeper, hold it under 20 nA.

In this Icarus build, ``$isunknown`` of a concatenation returned true inside a condition,
and dynamic arrays passed to automatic tasks crashed the simulator. The testbench tests a
vector by reduction and checks each output at a numbered clock edge.

Transient benches
-----------------

The first thd run with a 50 ns step stopped with "timestep too small" at the clock input
and then inside the clock's level shifter. The clock and enable pins now carry 100 fF of pad
and wire load, and the transient benches keep a 10 to 20 ns step.

Whole filter at typical
-----------------------

With every block as transistors and the servo settled, the ac bench gives a 498.1 kHz
cutoff, 48.6 dB at 2 MHz, a 0.066 dB shape error and -0.11 dB of gain at tt. Over eight
mismatch samples the cutoff spreads from 486 to 518 kHz and the shape error from 0.10 to
0.70 dB (design run of the ac bench, tt, eight samples). The loop bench gives 8.8, 7.5 and
8.6 dB of gain margin for the L1 to C1, C1 to L2 and L2 to C2 loops, and 55.6 degrees of
phase margin for the servo, at tt.

The first wake run (tt) found three faults, all still open:

- The output carries a 0.7 mVpp ripple at the clock rate. The servo's sampler disturbs nb
  once a period, and every stage passes the disturbance on. Settling is therefore judged on
  the output's mean over each clock period, which reached 0.5 mV of final 12.6 us after
  release. The ripple itself is printed by the wake bench as ripple_mvpp.
- The power-down current is 483 nA at tt. The clock keeps running in power-down, and the
  clock's level shifter in the macro still toggles its latch and output stage. Gating the
  clock ahead of the shifter is the fix.
- The first vddl_loss bench tied bias_en to vddl from the operating point, so the servo
  never started and the "running" current read 17.7 uA. The bench now wakes the filter from
  power-down with the clock running from vddl; it draws 690.7 uA before vddl falls and
  13.6 nA after (fast_hot).
- bias_ok reaches 1.063 times vddl for a few ns on its edges, by feedthrough in the
  down-shifter. The high level itself sits at vddl.

Power-down current and bias_ok
------------------------------

The clock keeps running in power-down, and the clock's level shifter used to toggle its
latch and output inverters from vdd on every edge. That was 670 nA of the 716 nA drawn at
fast_hot (pd_current design bench, with the supply split by device in a copy of the run). A
NAND on vddl (clock_gate) now gates clk with bias_en ahead of the shifter, so in power-down
the shifter's input rests at vddl and ck rests low. The sequencer raises bias_en just after a
rising clk edge, so the gated ck rises together with the servo's release. With the gate, both
shifters and servo_clock simulated alone at the three corners, the chopper phase still toggles
first one period after the release, within 2 ns of the ungated netlist. The wake bench gives
68.0 nA at fast_hot, 27.3 nA at tt and 11.2 nA at slow_cold, with settling unchanged (design
runs of 005d3f7). Of the 61.9 nA left at fast_hot, the pull-up chains of the three vddl
detectors carry 41.8 nA, the bias cell 9.7 nA, the wave equivalents 3.8 nA and the follower
1.9 nA. A detector chain of nine devices instead of six cut one detector only from 15.1 to
11.3 nA, and one of twelve stopped with "timestep too small" with vddl floating at fast_hot,
so the chains stay as they are.

One vddl detector (vddl_detect) now serves every level shifter, because the two modes will
add seven shifters and each detector draws about 14 nA at fast_hot. It holds the pull-up
chain, the sensing NMOS, the keeper and the vddl discharge that each lvlshift used to carry,
and drives present and absent from two inverters. Wiring the old detector node straight to
ten shifters slowed the forced power-down to 2.06 us at tt and 2.69 us at slow_cold, so absent
is now driven by its own inverter and the discharge hangs on that output. With ten shifters
on one detector (lvlshift_dev, design runs of 9c76604), y falls 1.13, 1.45 and 0.70 us after
vddl is lost at tt, slow_cold and fast_hot, against 1.58, 2.09 and 0.91 us with a detector in
each shifter, and the delays are unchanged. The detector draws 5.78, 1.04 and 14.6 nA at the
three corners, and a shifter alone at most 1.2 nA. In the macro at fast_hot the power-down
current fell from 68.1 to 40.0 nA (wake bench, design run of 9c76604), and with vddl lost it
is 20.2 nA, with pd rising 1.02 us after vddl falls (vddl_loss, design run of 7e1330a). The
present and absent nets carry an estimated 10 fF of wire each.

bias_ok's overshoot came on its falling edge, at the entry to power-down, and not on the clock
edges. The bias cell pulls the down-shifter's input low in about 0.3 ns, the 1 um input PMOS
then drove the internal node to vddl in about 0.6 ns, and through the output inverter's
gate-drain overlap that edge lifted bias_ok to 1.063 times vddl before its NMOS turned on. The
input PMOS is now 0.3 by 2 um, so the internal node rises over several ns while the output
PMOS holds bias_ok at vddl. The wake bench gives 1.0077, 1.0225 and 1.0032 times vddl at tt,
slow_cold and fast_hot (design runs of 005d3f7). bias_ok now falls 7.5 ns after its input at
tt instead of 1.4 ns, which the sequencer's asynchronous clear does not notice. With vddl
rising at slow_cold, an undriven down-shifter input now reads high for 1.0 us instead of
0.67 us; bias_en is still low then, so the sequencer ignores it.

Passband gain under mismatch
----------------------------

The project's row for the passband gain under mismatch (the ac bench's gain at 10 kHz in
each of the eight tt samples, -1 to 1 dB) was first read from the full run of 561a91b: the
gain spread from -1.28 to +0.84 dB and moved with the cutoff (470.7 to 521.1 kHz), about
0.04 dB for each kHz. A common error of g in every stage moves both together, so we looked
for what sets a stage's gain mismatch. The vdta_stage bench under 30 mismatch samples at tt
(design run) gives the second stage's gain at the first stage's bias, 0.77% one sigma, and
the tail current that a stage needs for g = 1, 2.4% one sigma.

1. Source degeneration of 20 kOhm in each PMOS mirror (0.15 V at 7.5 uA), on the reasoning
   that a 2 um by 2 um mirror carries about 2 mV of threshold mismatch: 0.72% one sigma
   (vdta_stage, 30 samples), so the mirror is not the main term. A 40 kOhm version left the
   mirror without headroom above an 8 uA tail unit, where g fell to 0.42 and the bisection
   of the bench stopped at its range limit, a state that a servo could also be driven into.
   Not kept.
2. The degeneration and port resistors 1 um wide instead of 0.5 um, at the same values. The
   kit's rppd mismatch has a 0.01 um edge term besides its 1.5% sheet term, and across a
   0.5 um bar the edge term is as large as the sheet term. The stage mismatch fell to 0.54%
   and the tail spread to 1.7% (vdta_stage, 30 samples), and over the eight ac samples the
   gain spread from -0.84 to +0.48 dB and the cutoff from 478.7 to 509.8 kHz (design run of
   the ac bench on the 10.3 kOhm stage, branch match). The wider bars add about 5% to the
   z and x node capacitance: the z pole went from 107.8 to 102.8 MHz and the loop margins
   moved by under 0.1 dB (loops bench, tt and slow_cold: 7.52 and 7.41 dB for the C1 to L2
   loop). The same widths went onto the 10.6 kOhm stage of the distortion work, where the
   stage mismatch reads 0.52% (vdta_stage, 30 samples, integration branch).

CI time
-------

The whole of ``bash .ci/run`` on a clean clone of fb3b0bd took 57 minutes on 8 cores, with
every small-signal sample solved in the awake state (shape 0.10 to 0.70 dB over the eight tt
samples). The run folders' log times give each bench's wall time at one corner. The longest
are wake_ramp (27 to 28 minutes at each corner), thd and psrr (22 to 25 minutes), and wake (13
to 16 minutes). The ac, loops and noise benches take 3 to 4 minutes each and startup under 3.
The specification aims at 30 minutes, so the transient records still have to be shortened.

The whole of ``bash .ci/run`` on a clean clone of 7def869 (packet servo) took 63 minutes on 8
cores; design runs shared the cores for its first 16 minutes. The slowest benches were
wake_ramp (29 minutes at tt and fast_hot; slow_cold passed signoff's 30 minute time-out), thd
and psrr (22 to 27 minutes), wake (14 to 17), clock_gap (10 to 11), and ac, startup, loops and
noise (3 to 5 minutes each). The configuration now sets patience = 2, which doubles every
time-out, so that each figure is measured until the records are shortened.

The whole of ``bash .ci/run`` on a clean clone of b7025d2 (the same circuits and benches, with
patience = 2) took 83 minutes; design runs shared the cores for its first 35 minutes and a
second CI run for its last 29. Every bench gave its figure; the vdd-ramp runs took 43 to 46 minutes under that load,
and thd and psrr 25 to 29 minutes.


The transient benches that carry the sequencer ran with trtol forced to 1, because ngspice
lowers trtol for XSPICE devices unless the control variable xtrtol is set. thd, psrr,
wake_ramp and clock_gap now set xtrtol=7, the default that the benches without XSPICE devices
already use, and run 1.4 to 1.8 times faster. At 7 the wake bench read its few-ns bias_ok peak
0.0003 of vddl low at fast_hot, a fifth of that row's margin at the time, so wake keeps trtol
1. reltol stays at 1e-4, because with xtrtol=7 both reltol=1e-3 and chgtol=1e-14 stopped with
"timestep too small" on the clock node (thd at slow_cold, wake_ramp at tt), and reltol=1e-3 in
the ac bench's settling transient moved the tt shape error from 0.055 to 0.115 dB.

Each record now ends once its figure is measured. thd measures the period from 20 to 40 us.
psrr starts its ripple at 14 us and measures 26 to 36 us. wake judged settling up to 24 us and
moved its current windows earlier with the same delays (it now holds the input to 52 us, see
the servo update gain below). wake_ramp ends at 135 us, and ac and
noise average the servo level from 11.75 to 14.75 us. The cuts were first checked on the saved
waveforms of the 561a91b run, then each bench was run again. Against the committed settings,
every figure compared moved by less than a tenth of its margin at tt and at the corner of the
smallest margin, except the shape error of ac sample 5, which moved 0.0083 dB against a tenth
of 0.0079 dB; the row's figure, the worst sample (sample 4), moved 0.005 dB.

.. list-table:: Wall time of single benches, before (full run of 561a91b) and after (design runs on branch time, other work on the cores)
   :header-rows: 1

   * - Bench
     - Corner
     - Before (s)
     - After (s)
   * - thd
     - tt, slow_cold
     - 2167, 2214
     - 554, 628
   * - psrr
     - tt, fast_hot
     - 2099, 2071
     - 489, 408
   * - wake
     - tt, fast_hot
     - 1466, 971
     - 887, 931
   * - wake_ramp
     - tt, slow_cold
     - 2060, 2041
     - 1433, 1350
   * - clock_gap
     - tt
     - 808
     - 449
   * - ac
     - tt, slow_cold, fast_hot
     - 420, 426, 405
     - 196, 201, 163
   * - ac, one mismatch sample
     - tt
     - 237 to 268
     - 172 to 210
   * - noise
     - tt
     - 279
     - 156

wake_ramp stays the slowest bench, because the 100 us supply ramp must be simulated whole, and
it has a 45 minute time-out of its own (minutes = 45). Adding the corners not run above at
their old ratios, the whole CI comes to about 270 core-minutes, more than the 240 that 30
minutes on 8 cores allows. In the committed thd runs about 600 timepoints fall on each clock
edge, and every "timestep too small" named the clock node, so the clock path is the next place
to look.

The whole of ``bash .ci/run`` on a clean clone of e48295e (this round's circuits and benches)
took 2373 s on 8 cores with nothing else running, and its benches added up to 241
core-minutes. signoff starts the benches in the order of the rows that use them, so
wake_ramp, whose row is the project's own and comes after the locked ones, started 16.5 to
17.6 minutes in and ran 1313 s at tt and 1315 s at fast_hot. That run is the critical path.
The next slowest were wake (737 to 823 s), clock_gap (507 to 554 s), thd (431 to 463 s) and
psrr (365 to 409 s); every ac run took 160 to 197 s.

The whole of ``bash .ci/run`` on a clean clone of 6c04ec1, the first with the model bench,
the sequencer's flow and the three planted faults, took 3616 s on 8 cores. Design runs of the
model's records shared two cores for its last 17 minutes. The model bench took about 7
minutes a corner, seq_flow 57 s, and the faults' reruns 373 s after every row had run.
wake_ramp again set the end: it started 25 minutes into the filter's run and took 1539 to
1556 s a corner. wake took 1098 to 1239 s, thd 617 to 628 s and clock_gap 523 to 609 s.
The filter's runs added up to 21,067 core-seconds (from each run folder's file times), so
even with wake_ramp started first and the cores never idle the run would take 44 minutes on
8 cores. Reaching 30 minutes needs about a third less simulation, not a better order.

The full runs of b40d0a8 and ae57811 took 3017 and 3056 s on 8 cores with nothing else on the
machine for most of them. Both are shorter than they will be once the vdd-ramp bench runs
whole at slow_cold, because that run stopped after 341 s. In the run of b40d0a8 the filter's
runs added up to 18,332 core-seconds. wake_ramp took 1285 s at tt and fast_hot, wake 769 to
839 s, the new supply_step bench 631 to 700 s, thd 450 to 508 s and clock_gap 450 to 505 s.

Crossings
---------

The shortest bench of each block was run once outside CI at the crossings of the
specification's ranges, from benches/crossings.toml with ``signoff sim`` (one run each,
no mismatch). Slow transistors go with fast passives at 3.0 V, fast transistors with slow
passives at 3.6 V, each at -40 and 125 C, and the fast, hot case with fast passives runs at
3.0 V. The logic supply is 1.08 V with 3.0 V and 1.32 V with 3.6 V. The runs below were made
on the circuits of commit 2b50a35, before the distortion, resistor-width and clock-gate
changes of this round.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdta_stage: tail for g = 1, HD3 at z
     - gmr: replica gain, tail unit
     - startup: from release, from ramp
     - ac: cutoff, 2 MHz, gain
   * - ss, bcs, -40 C, 3.0 V
     - 15.38 uA, 0.059%
     - 1.0003, 3.88 uA
     - 3.37 us, 4.30 us
     - 617.4 kHz, 41.1 dB, -0.09 dB
   * - ss, bcs, 125 C, 3.0 V
     - 26.06 uA, 0.022%
     - 0.9991, 6.94 uA
     - 11.13 us (missed), 5.40 us (missed)
     - 591.9 kHz, 41.9 dB, -0.36 dB
   * - ff, wcs, -40 C, 3.6 V
     - 9.86 uA, 0.113%
     - 0.9996, 2.48 uA
     - 3.32 us, 5.19 us (missed)
     - 422.8 kHz, 54.7 dB, 0.19 dB
   * - ff, wcs, 125 C, 3.6 V
     - 16.35 uA, 0.039%
     - 0.9996, 4.10 uA
     - 3.39 us, 4.03 us
     - 407.4 kHz, 55.7 dB, 0.01 dB
   * - ff, bcs, 125 C, 3.0 V
     - 23.23 uA, 0.028%
     - 0.9988, 5.85 uA
     - 3.23 us, under 0 us
     - 596.9 kHz, 42.1 dB, -0.19 dB

The follower (sfbuf_dev) kept a gain of 0.997 to 0.998, at least 0.55 V of headroom (ss,
bcs, -40 C) and 54 to 61 dB of supply rejection at 100 kHz. The shifters (lvlshift_dev)
switched within 7.7 ns, drew at most 15.5 nA static and forced power-down within 2.1 us of
losing vddl. The servo locked at every crossing, within 0.12% of g = 1.

Two rows were missed at the crossings. The bias start-up (row bias_startup, at most 5 us)
took 11.13 us from the release at ss, bcs, 125 C. There the reset level of vh puts the tails
at 79% of their locked 6.89 uA, and each update of the servo (one every two clock periods)
takes out only about a quarter of the error, because the tail line driver's 20 kOhm sets a
fixed current step per volt on vh while the locked current is 1.8 times that at tt (transient
copy of the startup bench with vh and the tail current printed every 0.5 us). The supply-ramp
case took 5.40 us there and 5.19 us at ff, wcs, -40 C. On the final circuits of this round
(design runs of 08a2352, after the distortion and resistor-width changes) the same cases took
13.06 us, 7.18 us and 5.14 us, with the locked tail at 7.66 uA at ss, bcs, 125 C. They stand
on the pending list with those figures.

The third harmonic of one stage is largest at ff, wcs, -40 C (0.113% at z, against 0.078% at
slow_cold), because fast, cold transistors and high resistors reach g = 1 on the least
current (9.86 uA a stage). The thd bench is not the block's shortest bench, so the whole
filter's distortion at that crossing is given with the thd run below.

The start-up at ss, bcs, 125 C was taken up again on the circuits of 59191f2 (startup bench,
crossings configuration, 13.06 us from release and 7.18 us from the ramp). Copies of the
bench that probed the core current at all eight corners gave the cause in numbers. The
integrator's reset level always puts the tails at 2.2 to 2.3 times the core current a unit,
while the locked tail is 1.8 to 3.0 times it, so the reset cannot follow the lock: it lands at
0.77 of the locked 7.63 uA at that crossing and between 0.89 and 1.21 elsewhere. Each update
takes out about (2.1 to 3.2 uA) divided by the locked tail, 0.27 of the error there against
0.65 at tt. The enable passes only at a sample, so from a release at 1 us the updates land at
4.2 and 6.2 us, and only the first counts for the 5 us limit. The reset would have to be
within 7% of the locked level. Three attempts, each run once at that crossing on scratch
copies of 59191f2:

1. The error amplifier's tail from nb, so that the update gain scales with the locked current
   (XE3A and XE3B on nb at 1 by 4 um, XE3C kept, XE3D removed): 13.29 us from release and
   9.43 us from the ramp. The reset level fell to 0.64 of the locked current and the
   response rang.
2. A quarter of each degeneration resistor made rhigh (see the distortion below), which
   raises the locked current at cold and slow-passive corners and lowers it when hot: 3.25 us,
   met, but slow_cold went to 7.37 us and fast_hot to 5.27 us, because the reset level, which
   follows the core current, then sits at 0.71 and 1.33 of the locked current.
3. The integrator's Miller capacitor XE17 halved (17.32 um square), for twice the step per
   update: 7.29 us from release and 1.31 us from the ramp. It would also leave ff, wcs,
   -40 C, where each update already takes out about the whole error, overshooting, and cut
   the phase margin at tt and slow_cold; the loops bench was not run on it.

None is built. The reset needs a reference that follows the replica's own demand for current,
and the core current does not. The row stays on the pending list with 13.06 us.

The distortion at ff, wcs, -40 C, 3.6 V was traced on a copy of the thd bench that saved
every stage output (design run of 59191f2, -37.70 dB). The third harmonic grows at each VDTA
of the forward path, roughly in phase: 0.068% at L1's first z node, 0.37% at f1, 0.72% at
f2, 1.08% at f3 and 1.23% at f4, and the follower adds nothing. The stages reach g = 1 on
10.6 uA there, in weak inversion, where a pair's linear range at a fixed gm R is set by n Vt,
so only more degeneration, and with it more current, helps.

Three attempts gave the stages more degeneration there, each on scratch netlists of 59191f2
changed in the VDTA's R1 to R4 and the replica's XQ3 and XQ4 alike, and run once:

1. A quarter of each resistor made rhigh, whose resistance falls with temperature, with the
   length trimmed so that the resistor is unchanged at 27 C (rppd 1 by 30.44 um in series
   with rhigh 4 by 7.4 um). The stages then take more current when cold or with slow
   passives and less when hot. THD came to -43.56 dB at the crossing, -43.49 dB at
   fast_hot, -43.41 dB at ss, bcs, -40 C and -44.14 dB at tt, with 244.8 uVrms of noise at tt.
   The start-up from release, however, took 7.37 us at slow_cold and 5.27 us at fast_hot,
   because the servo's reset level follows the core current and not the stages' new demand.
2. Every resistor 20% longer (rppd 1 by 48.71 um): -54.47 dB at the crossing, but g = 1 then
   needs 35.0 uA a stage at tt instead of 16.2 uA. The wake bench at tt drew 965.8 uA, its
   output stayed 0.85 V above vmid, and the start-up took 17.27 us at slow_cold and 19.06 us
   at fast_hot.
3. An eighth of each resistor made rhigh (rppd 1 by 35.48 um with rhigh 4 by 3.67 um):
   -40.47 dB at the crossing, but the start-up took 5.31, 5.22 and 5.36 us at slow_cold,
   fast_hot and ss, bcs, 125 C. A tenth (rppd 1 by 36.51 um with rhigh 4 by 2.91 um) gave
   -39.89 dB and 5.22 and 5.19 us.

Start-up times then fell in steps of about 2 us, one servo update every two clock periods, and
any share of rhigh cost one update, so a resistor change alone met the THD row at the crossing
only by missing the start-up row. Since the servo's window became an RC (see Servo update gain
across the corners) each update takes out more of the error, and a smaller share of rhigh is
built (see Distortion at -40 C and 3.6 V). At this crossing THD now reads -39.34 dB, against
-37.69 dB before that change (design runs of 469b979 and 211fb04), and the row stays on the
pending list with -39.34 dB.

Servo update gain across the corners
------------------------------------

The wake bench at slow transistors with slow passives, 125 C and 3.0 V (crossings
configuration, design run of 4041123) put out - vmid inside its 0.5 mV band 24.02 us after en,
against 20 us, and ready rose 8.51 us before that. The output moved 1.8 mV for each 1% of tail
error there, so the tails had to come within 0.28% of their locked value, and each servo update
took out only about a third of the error that remained (0.16, 0.11, 0.07, 0.045 and 0.028 of
the locked current at successive updates).

The bench had taken the final value as the mean over 22 to 24 us, which at this corner sat
1.13 mV below where the output ends, and so read the same waveform as 18.6 us. The first fix
held the input for 50 us after en and took the final value over its last 12 us (the 24.02 us
above), but in the full CI run of 664beee that 87 us record did not finish within 30 minutes at
tt and slow_cold. en now stays high for 41 us. The final value comes from 28 to 40 us after
en, where post.py requires the means of the two halves to agree within a tenth of the band,
and the active current and the settled ripple are read over the last 6 us of it. On that span
the output of the old circuit at this corner still moved by 0.089 mV, so the row fails there
with no figure. post.py's
servo fit had also taken the largest step after the kick for the kick, which is wrong once an
update takes out more than the whole error (it read a = 1.12 as 0.07). It now takes the first
large step, and fails when the servo still moves before the kick.

A servo update moves the tails by the window length times the error amplifier's
transconductance, the reference step and the tail line driver's slope, divided by the locked
tail current. The servo_kick design bench reads the update gain a (the share of the error taken
out at the next update) from a 12 fC kick into the integrator, and probes of the same bench
gave the factors at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Window (ns)
     - Error amplifier tail (uA)
     - Step chain (uA)
     - Driver slope (uS)
     - Locked tail (uA)
     - a
   * - tt
     - 135
     - 7.6
     - 1.6
     - 23.1
     - 4.08
     - 0.59
   * - slow_cold
     - 180
     - 5.2
     - 1.2
     - 21.7
     - 3.12
     - 0.52
   * - fast_hot
     - 99
     - 11.3
     - 2.3
     - 24.6
     - 5.91
     - 0.52
   * - ss, wcs, 125 C, 3.0 V
     - 130
     - 8.0
     - 1.6
     - 20.2
     - 5.38
     - about 0.33
   * - ss, bcs, 125 C, 3.0 V
     - 88
     - 10.1
     - 2.1
     - 24.2
     - 7.61
     - about 0.2
   * - ff, wcs, -40 C, 3.6 V
     - 188
     - 6.3
     - 1.4
     - 21.4
     - 2.67
     - 1.06

At the two slow, hot crossings the servo was still settling when the kick came, so a there is
the share taken out at each update during the start-up. The window came from a delay that
discharged a 30 fF capacitor with a copy of the core current from vdd to mid-supply, so it grew
with vdd and shrank with the core current. Against the locked current it spread the update gain
by 3.2 between ss, wcs, 125 C and ff, wcs, -40 C, and the phase margin at the fast end bounds
the gain. Five attempts were run on scratch netlists of 4041123, each on the servo_kick bench
at six corners:

1. The error amplifier's tail from nb, so that its transconductance follows the locked
   current, with the integrator's reset taken from a separate diode. The amplifier's load
   diode level ng then follows its tail, and the integrator holds o1 on ng, so every update
   moved vh again at the next sample (b = 0.41). The margin fell to 40.2 degrees at tt and
   32.2 at ff, wcs, -40 C.
2. The step chain's current from nb, so that the reference step follows the locked current:
   a rose 1.6 to 2.2 times at every corner and the spread stayed (0.60 at ss, wcs, 125 C and
   1.83 at ff, wcs, -40 C with 23.5 degrees).
3. Half of the error amplifier's tail from nb, with PMOS sources taking that share out of the
   load diodes so that ng stays put: a = 0.31 at ss, wcs, 125 C against 1.17 at ff, wcs,
   -40 C, and the start-up at slow_cold overshot by 36%. The same with a pair four times
   wider raised a everywhere and left ff, wcs, -40 C oscillating.
4. The integrator's Miller capacitor from 0.9 to 0.72 pF, as far as the margin at ff, wcs,
   -40 C allows (48.6 degrees): the wake bench then settled in 19.02 us at ss, wcs, 125 C,
   inside the limit by 1 us, with ready still 3.51 us early.
5. The window closed by an RC: XD11 is now 312 kOhm of rppd in place of the core-current
   sink, and XD12 is 0.5 pF. The window no longer follows vdd or the core current, and the
   longer windows now fall at the slow, hot corners: 169 ns at tt, 212 ns at ss, wcs, 125 C
   and 204 ns at slow_cold, closing 278 ns after the edge at the latest. a is 0.74 at tt, 0.60
   slow_cold, 0.75 fast_hot, about 0.6 at ss, wcs, 125 C and 1.14 at ff, wcs, -40 C (53.4
   degrees). The wake bench at ss, wcs, 125 C then settled in 14.26 us, and ready rose 1.25 us after
   the output had entered its band.

The fifth is built. XD12's charge once a period costs supply current: the wake bench at tt drew
490.7 uA against 487.3 uA before. Start-up is 3.24 us at slow_cold and 3.11 us at fast_hot
(startup bench), and the servo's margin 52.7 degrees at slow_cold (loops bench), in design
runs of that netlist.

The full CI run of 1a0acd6 met every row at tt, slow_cold and fast_hot and took 5332 s on 8
cores. wake_ramp now runs to its end at slow_cold, which adds about 25 minutes of one core.

Distortion at -40 C and 3.6 V
-----------------------------

The thd bench in the crossings configuration read -39.98 dB with ff transistors and bcs
passives, and -40.01 dB with ss transistors and wcs passives, each at 3.6 V and -40 C (design
runs of 211fb04 with those two corners added). The third harmonic of out was -40.4 and
-40.3 dBc and the second -50.6 and -52.1 dBc. One stage gives the same third harmonic at
both corners, 0.0703% at a 14.28 uA tail and 0.0707% at 11.66 uA (vdta_stage bench, design
runs), although the currents differ by a fifth.

In weak inversion a degenerated pair with its bulk on vss has Gm = 1/(n (Vt/I + R)), where R
is the degeneration resistor. The servo sets Gm to the port resistor Rp, so I/Vt =
1/(Rp/n - R), and the pair's feedback T = I R/Vt = R/(Rp/n - R) depends only on n and the
ratio of the two resistors. The third harmonic at a given input is then set by T and n Vt,
whatever the process. At 3.6 V the pairs' sources sit 0.3 V further above the substrate
than at 3.0 V, so n and with it T are smaller. More T needs a larger R/Rp, and at every
corner that costs current, of which the supply row at tt has 9 uA left, unless the ratio
rises only when cold.

The degeneration is therefore 9.6 kOhm of rppd (1 by 37.09 um) in series with 0.9 kOhm of
rhigh (1 by 0.5 um, the least length the kit allows), in the VDTA and in the replica alike.
At 27 C the pair reads 10,499 Ohm against 10,498 Ohm for the old 1 by 40.59 um bar, so g,
the current and the noise at tt stay put. rhigh falls by 2300 ppm/K, so at -40 C the
degeneration is 1.5% higher against the port resistors and the servo gives the stages more
current; at 125 C it is 1.9% lower. rhigh also spreads more with the process than rppd (a
sheet of 1020 to 1700 Ohm against 234 to 286 Ohm), which takes 1.0% off the ratio with bcs
passives and adds 0.8% with wcs passives at 27 C. At -40 C the ratio is then 0.3% higher
with bcs passives and 2.5% higher with wcs passives (kit models, the resistors alone). At
-40 C and 3.6 V the stage's tail rose by 0.9%
with ff and bcs and by 7.4% with ss and wcs, and its third harmonic fell from 0.0703% to
0.0685% and from 0.0707% to 0.0574% (vdta_stage, design runs on the schematic netlists).

.. list-table:: Distortion and start-up at the crossings (thd and startup benches, crossings configuration; before: design runs of 211fb04, after: design runs of 469b979)
   :header-rows: 1

   * - Crossing
     - THD before (dB)
     - THD after (dB)
     - Start-up before (us)
     - Start-up after (us)
   * - ff, bcs, -40 C, 3.6 V
     - -39.98
     - -40.19
     - not run
     - 3.27
   * - ss, wcs, -40 C, 3.6 V
     - -40.01
     - -41.74
     - not run
     - 4.21
   * - ff, wcs, -40 C, 3.6 V
     - -37.69
     - -39.34 (missed)
     - not run
     - 3.29
   * - ss, bcs, 125 C, 3.0 V
     - not run
     - not run
     - 9.22 (missed)
     - 5.49 (missed)
   * - ss, wcs, 125 C, 3.0 V
     - not run
     - not run
     - 5.31 (missed)
     - 5.11 (missed)

The start-up after the change also read 4.22 us at ss, bcs, -40 C, 3.0 V, 4.11 us at ff,
wcs, 125 C and 4.46 us at ff, bcs, 125 C, 3.0 V, and at the three CI corners 3.28 us at tt,
4.11 us at slow_cold and 3.35 us at fast_hot, against 3.28, 3.24 and 3.11 us before. The
locked current now rises when cold, and the integrator's reset level, which follows the core
current, does not, so slow_cold takes 0.87 us longer. The hot, slow crossings gain, because
their locked current falls towards the reset level. The drawn L1 alone still reads 1663.9 kHz
at ss, bcs, -40 C, 3.0 V (l1_ac, crossings configuration).
Settling at ss, wcs, 125 C, 3.0 V took 12.67 us, with ready 2.83 us after the output was
valid (wake bench, crossings configuration), against 14.26 and 1.25 us before (design run of
664beee).

The 0.5 by 1 um rhigh piece has a 5% sheet mismatch against rppd's 1.5%, so it adds about
7% of its own 0.9 kOhm, 0.6% of the resistor, in a 1 um wide series leg whose rppd already
carries about 1% from its edge term. Under the eight tt mismatch samples of the ac bench
(design run with the L1 from its schematic) the gain at 10 kHz spread from -0.65 to +0.43 dB
and the shape from 0.03 to 0.47 dB, inside their rows. The noise bench at tt read 246.54
uVrms against 246.35 before, on the same schematic netlists. The vdta_stage, noise and
mismatch runs, and the start-up at tt, slow_cold, fast_hot and ss, bcs, 125 C, were made on
netlists of 211fb04 edited by hand to the same devices and values, before the sheets were
drawn; the other runs of the table are of 469b979.

The first full CI run after the change (3156fe1, 4263 s) met every row at tt, slow_cold and
fast_hot except the four of the loops bench at slow_cold, which gave no figure: post.py found
the servo still moving before the kick at 10.2 us (vh stepped by 1.37 mV in the update before
it, against the kick's 8.64 mV, where a tenth is allowed). The cold locked current is now
further from the integrator's reset level, so the servo takes more updates to come to rest
there. The kick now comes at 12.2 us and the record ends at 22.75 us.
Design runs of the loops bench then read the servo's margin as 65.17, 52.90 and 62.71 degrees
at tt, slow_cold and fast_hot, against 65.2, 52.7 and 65.7 in the full CI run of 1a0acd6.
The full CI run of f626f1f, with that change, met all 36 rows at tt, slow_cold and fast_hot and
took 3991 s on 8 cores. THD there reads -44.21, -43.14 and -47.01 dB (-44.1, -41.3 and
-48.8 dB before), the bias start-up 3.28, 4.11 and 3.35 us, and the active supply current at
tt is still 490.7 uA.

The THD row is met at both corners of the high supply, but with ff transistors and bcs
passives by 0.19 dB only, because there rhigh's process spread takes back most of what its
temperature coefficient gives. A larger share of rhigh would add there only about an eighth
of what it adds with wcs passives, while the locked current with wcs passives at -40 C, and
with it the start-up at slow_cold, moves eight times as much. A longer degeneration at every
corner would spend the supply margin at tt (about 2.8% of the stage current for each 1% of R,
against the 2% that is left).

Drawn L1 equivalent
-------------------

layout/wave_l1.tcl draws the L1 equivalent in Magic from the kit's device generators and
paints every wire by its own coordinates. One VDTA cell is drawn and placed four times side
by side, so their substrate rings and vdd rails abut. In the cell the two input pairs sit in
the middle row, each as eight 8 um fingers in the order ABBAABBA, all turned the same way.
The PMOS loads sit above them in an n-well ring. The four degeneration resistors lie below as
horizontal bars in the order R1 R3 R2 R4, between two dummies, each an rppd bar with its rhigh
piece at the end of the same row, joined on M2, and the eight tail units
under them in the order t1 t2 t2 t1 t1 t2 t2 t1. Wires run on M3 across the cell and on M4
along it, and every port leaves on M4 at the bottom edge into a channel of M3 tracks. The
eight port resistors are split into 10 kOhm halves and lie in one row, A to H and back from
H to A, between dummies, so every resistor's centroid is the row's centre. The two MIMs are
painted, because the kit's generator stops at 30 um a side. The block covers 24,163 um2.

.. figure:: wave_l1_layout.png

   The L1 equivalent: four VDTAs at the top, the port-resistor row, Cd and the
   dominant-pole MIM below (make doc/wave_l1_layout.png, from the GDS of 469b979).

Splitting a port resistor adds two of the rppd model's 35 Ohm heads, which would run the
four L1 stages at g = 1.0035. Each half is therefore 38.19 um instead of 38.33 um. From the
model's sheet and head coefficients the pair is within 0.01% of the whole resistor at 27 C
and within 0.04% at -40 and 125 C.

The drawing failed in these ways before it was clean:

- signoff's LVS found no resistor, because Magic writes the rppd body on PolyRes without the
  EXTBlock marker. layout/extblock.py adds EXTBlock around each body's poly and PolyRes,
  0.18 um beyond, after Magic writes the GDS.
- The park switches' unused bottom gate contacts left M2 islands under the 0.144 um2 area
  rule (M2.d). Each carries an M2 stub now.
- The thick-oxide marker around the n-well ring's 0.3 um taps came out narrower than
  0.86 um (TGO.f), and the n-well enclosed the taps by only 0.53 um (NW.e1). The ring's
  taps are now 0.4 um wide, and the n-well reaches 0.95 um past the taps' centre line.
- With the rhigh pieces added, LVS found 24 rhigh and 32 rppd in the layout against 16 and
  24 in the schematic. The dummy rows' rppd and rhigh were joined in the middle but not to
  vss, so they were no shorted dummies. Each dummy's rhigh now has both heads on the vss
  strip.
- Magic writes rhigh without nSD (7/0), and the kit's decks then read it as rppd.
  layout/extblock.py adds nSD over the pSD in every cell that Magic drew for rhigh, as Rhi.b
  requires the two to be identical.
- The first run of the top level drew the whole macro into the VDTA cell. The device
  procedure went back to the cell named by ``cellname list self``, which is the selected
  instance's cell once getcell has placed one. The script now keeps its edit cell itself.

The kit's KLayout deck, which signoff's drc runs, misses wide-line spacing errors where both
facing lines are wide: two 0.62 um via stacks 0.20 um apart over 3.16 um passed it (design
run of the kit's run_drc.py). tools/layout_rules.py measures LU.b and the wide-line spacing
on facing edges, and runs on the drawn L1 in the test command. The planted fault
landing_space moves Cd's TopVia1 landing to 0.22 um from the Metal5 bottom plate, and the
script reports the 0.220 um space against 0.24 um.

The VDTA sheet is drawn by hand now and carries no wire loads, because it is the netlist that
LVS compares the layout with and the kit's wire load counts there as an ideal element. The
cell's z, x and nb loads moved up into wave_sub (7, 9 and 2 fF) for the equivalents that
stay schematic, and its 1 fF loads on eight inner nodes were dropped. On the schematic at tt
that moved the cutoff from 499.10 to 499.36 kHz and the C1 to L2 loop margin from 7.50 to
7.40 dB (ac and loops benches, design runs of f9a3101 and 1d588d4).

The block alone (l1_ac bench, the transmitted wave f1 over the incident wave with r1 at vmid
and f1 loaded by a wave_c1) moved from its schematic to its extracted layout as follows. The
schematic carried estimated wire loads of a few fF a node, and the drawn x1 net adds its
channel track and Cd's tab, so the extracted pole sits 1.4% lower.

.. list-table:: l1_transmission, 1045 to 1633 kHz (schematic: design runs of the l1_ac bench of 96ba4d8 on the netlists of 1d588d4; extracted: full run of 03663e2)
   :header-rows: 1

   * - Netlist
     - tt
     - slow_cold
     - fast_hot
   * - schematic (kHz)
     - 1361.7
     - 1138.9
     - 1643.3 (missed)
   * - extracted (kHz)
     - 1342.75
     - 1124.79
     - 1617.43

At the crossings the extracted block reads 1663.9 kHz at ss, bcs, -40 C, 3.0 V, against
1633 kHz, and 1616.8, 1125.2, 1093.1 and 1616.8 kHz at ss, bcs, 125 C; ff, wcs, -40 C; ff,
wcs, 125 C; and ff, bcs, 125 C, 3.0 V (l1_ac in the crossings configuration, design runs of
f90d8e5). Fast passives at -40 C put it 24% above tt, and it starts 2.7% above its nominal
1307 kHz because its Cd, like C2's, is 0.979 of the plan's on a side to centre the whole
filter. The miss stands on the pending list until the cutoff trim exists.

The whole filter moved from the schematic with estimated wire loads to the extracted L1 as
below. The cutoff fell by about 1.5 kHz and the L1 to C1 loop margin by 0.2 to 0.3 dB, from
the drawn wiring on x1, bi and fwd and from the pairs' separate fingers, each with its own
drain junction. The shape under mismatch reads 0.14 to 0.65 dB against 0.12 to 0.40 dB, but
the samples are not the same draws, because the extracted netlist has other devices to draw
for. The bias start-up bench simulates the bias cell alone and did not change.

.. list-table:: Filter rows (schematic: full run of e48295e; extracted L1: full run of 03663e2)
   :header-rows: 1

   * - Row
     - schematic, tt / slow_cold / fast_hot
     - extracted L1, tt / slow_cold / fast_hot
   * - cutoff (kHz)
     - 499.1 / 419.2 / 599.9
     - 497.6 / 418.1 / 598.0
   * - stopband at 2 MHz (dB)
     - 48.5 / 54.7 / 42.1
     - 48.6 / 54.8 / 42.2
   * - passband gain at 50 kHz (dB)
     - -0.24 / -0.15 / -0.29
     - -0.24 / -0.16 / -0.30
   * - THD (dB)
     - -44.16 / -41.33 / -48.78
     - -44.16 / -41.34 / -48.76
   * - PSRR at 100 kHz (dB)
     - 35.6 / 36.2 / 33.6
     - 35.6 / 36.2 / 33.6
   * - settling (us)
     - 12.6 / 12.6 / 12.5
     - 12.56 / 12.58 / 12.53
   * - supply current at tt (uA), power-down at fast_hot (nA)
     - 484.8, 68.1
     - 484.8, 68.3
   * - loop margins L1-C1, C1-L2, L2-C2 at tt (dB)
     - 8.8, 7.5, 8.5
     - 8.55, 7.40, 8.55
   * - loop margin L1-C1 at slow_cold and fast_hot (dB)
     - 9.2 / 8.4
     - 8.90 / 8.18
   * - servo phase margin (deg)
     - 69.2 / 53.3 / 68.6
     - 69.1 / 53.1 / 68.2
   * - shape, 8 samples at tt (dB)
     - 0.12 to 0.40
     - 0.14 to 0.65
   * - gain at 10 kHz, 8 samples at tt (dB)
     - -0.67 to 0.42
     - -0.70 to 0.59
   * - clock spur (dB)
     - 77.0 / 80.1 / 75.3
     - 77.1 / 80.2 / 75.4
   * - ready after a valid output, vdd ramping (us)
     - 2.9 / no figure / no figure
     - 2.95 / 2.93 / no figure
   * - noise at tt (uVrms, stretch)
     - 244.8
     - 244.75

The vdd-ramp bench ran to its end at slow_cold with the extracted L1, where the schematic run
of e48295e stopped with "timestep too small" at 68.7 us. Nothing in the circuit that the row
judges changed, so the earlier stop is not shown to be mended. At fast_hot the output still
rings after the release, as before.

The full run of 03663e2 took 2805 s on 8 cores, against 2373 s for e48295e. The wave_l1
configuration adds about 3 minutes (its three l1_ac runs at 104 to 117 s, DRC, LVS,
extraction and the fault), and the extracted L1 lengthens the filter's transients: wake_ramp
took 1307 to 1310 s a corner and started 21 minutes into the filter's run, and wake 854 to
999 s.

Sequencer place and route
-------------------------

flow/wake_seq.sh runs the stock OpenROAD flow on wake_seq with the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) libraries, a 5% derate at both, and the 1 MHz clock. The design is a
dozen registers, so the core is far larger than the logic needs: with a core sized from the
utilisation the stock power grid stopped with PDN-0185, because its TopMetal1 stripes found
no room, and a 70 um core on a 110 um die fixed it. The flow's own repair steps never time the
clear from en or bias_ok to the outputs, because OpenSTA skips reset-to-Q arcs by default.
Its first setup figure was therefore a register path with 998.9 ns of slack. The report hook
turns those arcs on, and the clear is held to a 10 ns maximum delay, a figure of our own
choice that is far inside the sequencer's clock period.

In the design run of d515df6 (signoff sim, seq_flow) the worst setup slack at the slow corner
was 8.846 ns, on the clear from en to release_gate, the worst hold slack at the fast corner
0.116 ns, on the bias_ok synchroniser, and the detailed router left no violation. The run took
53 s on one thread. The flow places fill cells after detailed routing, and the violation count
is the router's, taken before the fill. The flow's LVS step is not run, because it fails as
installed.

Planted faults
--------------

Three faults are planted by patches under tests/faults, each aimed at a short bench. Their
first runs were design runs on patched copies of f23f8a9, one corner each, and in the full CI
run of 6c04ec1 signoff's faults check found each one failing its row (373 s).

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Fault
     - Slip
     - What the row saw
   * - replica_load
     - One of the four 20 kOhm units of the replica stage's load is drawn 67.66 um long
       instead of 76.66 um, so the load reads 3% low and the servo sets every stage's g
       about 3% high. The real-number model takes g from the same loaded stage, so its
       cutoff moves with the circuit's.
     - ac at fast_hot: cutoff 680.8 kHz against 625, passband gain +3.42 dB (598.0 kHz and
       -0.30 dB without the fault).
   * - no_startup
     - The bias core's start-up injector is left out of its sheet.
     - startup at tt: after the power-down release the core stays at 1e-14 A and the row
       reads 23.5 us against 5 us. With the supply ramping it still started (0.79 us), which
       was not looked into further.
   * - early_release
     - The settling count compares with the ready count instead of the wait count, so
       release_gate rises four clock cycles early.
     - seq_bench: 25 failures, each a release_gate that rose early; 33 with the testbench
       that runs around the model (tests/seq/run.sh on a patched copy of 8b4263e).

Real-number model
-----------------

model/wavefilter.sv integrates the wave equations of the four equivalents at a 0.2 ns step.
Each VDTA stage is its gain g, a third-order term and two poles: the output node's (R Cd at
an integrator, R times the MIM at a loop's inverter, R times the node's own capacitance
elsewhere) and one more for the rest of the stage, the z node and the mirrors. The model
bench (model/agreement.py) takes every parameter from simulations at the corner: a deck of
the port resistor and the three MIM sizes, whose geometries it reads from the wave blocks'
netlists, and a stage deck with one loaded stage of each type and the output follower on the
servo's own bias. The stage deck gives g, the two poles from each stage's response at 1 MHz,
the input capacitance of a VDTA and of the follower, and k3 from a +-100 mV DC sweep. The
bench then runs the model in Icarus and the transistor filter's ac response, and compares
the two cutoffs.

A first cut gave each stage a single pole, fitted at 1 MHz. It took 0.6% too much from each
lossy integrator at 500 kHz, and the model's cutoff was 487.2 kHz against 497.8 kHz for the
transistors at tt. With the second pole it read 498.5 kHz. The first stage deck also loaded
nb with 232 tail units, and at fast_hot its servo had not settled when the stages were
measured at 14.75 us (g = 1.0022), which put the model 1.0% off. The deck now carries 128
units, against 104 in the filter.

In the design runs of 72407a5 the model's cutoff was 498.66, 418.86 and 600.40 kHz against
497.77, 418.20 and 598.23 kHz from the transistors (fc_err_pct 0.18, 0.16 and 0.36 at tt,
slow_cold and fast_hot), and each run took about 5 minutes (1.6 for the stage deck, 2.4 for
the transistor ac). A step of 0.1 or 0.4 ns moved the tt cutoff by 0.003 kHz. Most of the
error left at fast_hot comes from the stages' gain, which reads lower in the filter than in
the stage deck at the hot corners (0.99871 against 0.99965 at fast_hot, 0.99923 against
0.99949 at tt, both taken in place by the bench). The cause was not found. The model uses the
schematic stage's figures for L1, whose layout the filter simulates, and one k3 for every
stage.

The model's wake-up follows the transistors' stage deck at tt: the tails reach half their
current 0.59 us after the power-down release and 90% at 0.87 us, and bias_ok rises 39 ns
after the release. bias_ok therefore reports the bias core's start, not the tails at half
their final current, which the wake-up plan assumed. The sequencer's testbench now takes
bias_ok from the model, and a supply_ok input of the model takes the bias down as a supply
loss would.

The records too long for CI run the model from the parameters of one model bench run (make
model-thd, model-spectrum and model-crossings); their results are in the datasheet. At the
crossings (make model-crossings on 1d34b5c) the agreement was 0.14 to 1.05%, the largest at
fast transistors, fast passives, 125 C and 3.0 V, where the stages' gain gap in the filter is
largest. At slow transistors, fast passives and 125 C the stage deck read g = 0.979 and the
transistor filter a gain of -1.16 dB at 10 kHz with a cutoff of 570.7 kHz (591.9 kHz and
-0.36 dB on the circuits of 2b50a35). The servo there has not settled by the 14.75 us at which
both benches measure, which is the slow start-up at that crossing on the pending list.

Clock-edge glitches at the output
---------------------------------

Settled with the input at vmid, the output carried pulses of about 0.9 mV and 150 ns at every
rising clock edge, alternating in sign from one edge to the next (1.78 mVpp at tt and 2.39 at
fast_hot in the wake bench, full run of 1d588d4). Under signal they left a line at 500 kHz
only 46.3 to 51.0 dB below the fundamental. The clock_spur row read only 950 kHz, 1 MHz and
1.05 MHz and missed it.

A 24 us transient of the whole filter at tt, with the input at vmid and the internal lines
saved (design run of 59191f2), showed where the pulses come from. The filter's own output f4
moved by only 26 uVpp, while the core's gate line vgn jumped by +1.1 mV at one edge and
-1.1 mV at the next and recovered within about 100 ns. vgn also biases the output follower's
current source, so each jump moved the follower's level shift. The jumps come from the
servo. At every chopper edge the error amplifier's reference swaps between the two ends of
the step ladder, both of its inputs step by about 60 mV together, and its tail node carries
that step through the gate-drain capacitance of its 40 um tail sinks onto vgn. The replica's
ladder sink sits on vgn as well.

Two cuts were tried on copies of that run's netlist (each a 26 us transient at tt):

- A 1 MOhm, 1 pF low-pass between vgn and the follower's current source took the output's
  ripple from 1.84 to 0.21 mVpp but the 500 kHz component only from 99 to 60 uV, because
  each jump has a net area of the same sign, and a 1 us filter passes 0.3 of that at 500 kHz.
  A slower filter would delay the follower at wake-up.
- The integrator's sinks and the replica's sink on a gate line of their own, from four more
  units of the core's PMOS mirror into a second 10u/1u diode, left vgn still to within
  0.06 mV at the edges. The output's ripple fell to 0.14 mVpp and its 500 kHz component to
  12 uV, the same as f4's own. The low-pass added nothing on top of it.

The second is built as the leaf cell servo_sink. It adds about 2 uA at tt. A first version
with one mirror unit into a quarter-size diode charged the sinks' gates too slowly and the
start-up from release at slow_cold took 5.16 us against 5 us (startup bench, design run of
b1d7769). With four units it is 3.26 us, the supply-ramp case 4.22 us as before, and 3.20 us
at fast_hot (design runs of 4d583ef).

The spur row now reads every line of out - vmid from 350 kHz to 2 MHz, which holds the clock,
the 500 kHz chopper phase, their harmonics and their products with the signal's first three
harmonics. The largest line is 66.4, 71.5 and 63.1 dB below the fundamental at tt,
slow_cold and fast_hot (at 450, 550 and 450 kHz), and the 500 kHz line 71.7, 77.4 and 66.7 dB
down (thd bench, design runs of 4d583ef), against 49.0, 51.0 and 46.3 dB before. The settled output's raw
peak-to-peak from 32 to 38 us of the wake bench is the row output_ripple: 0.146 mVpp at tt
and 0.200 mVpp at fast_hot, against 0.5 mVpp (design runs of 4d583ef). The same runs gave
487.3 uA of supply current at tt and settling in 12.55 and 12.53 us.

Ready before the output with slow transistors and fast passives, 125 C
----------------------------------------------------------------------

The wake bench with slow transistors and fast passives at 125 C and 3.0 V (crossings
configuration, design run of 2bfac88) put out - vmid inside its 0.5 mV band for good 17.77 us
after en, so the settling row is met there, but ready rose at 15.50 us, 2.26 us earlier, with
the output's clock-period mean still 0.95 mV from its final value (taken over 28 to 40 us after
en, where it moved by 0.010 mV). The row ready_after_settling therefore fails at this crossing.
The saved tail currents had entered their 1% band 1.88 us before ready, so the row
tails_before_ready holds there: the output keeps moving after the tails are inside 1%.

Cause: ready follows the sequencer's fixed counts after bias_ok, and the servo converges
slowest at this crossing of the corners and crossings whose settling was run (12.55 to 12.58 us
at tt, slow_cold and fast_hot in the full CI run of f626f1f, 12.67 us with slow passives at 125
C in a design run of 469b979). The servo's window is an RC of rppd and MIM, so with fast
passives it is at its shortest. Before the window became an RC the servo_kick bench read here
the smallest update gain (about 0.2) and the largest locked tail (7.61 uA) of its six corners
(see Servo update gain across the corners); it has not been run at this crossing since.

Fix: none in the circuit. The specification lets a case at the crossings be listed, and it is
on the pending list (crossing_ready). The mend it needs is a lock detector that holds ready
until the servo has settled (pending row servo_lock, not designed); longer fixed counts would
delay ready at every corner.
