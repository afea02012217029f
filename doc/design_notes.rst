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

The third harmonic of one stage at 50 mV peak is 0.055% at tt and 0.078% at slow_cold,
against 0.07% aimed at. It meets 0.07% only at 15.5 uA a stage, which the 0.5 mA budget
cannot carry with the bias and follower.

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

With the replica, the servo sets g within 0.2% of one at tt and 0.3% at fast_hot (design
bench cgm_bias_dev). Under eight mismatch samples at tt the replica gain spreads by 0.36%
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

CI time
-------

The whole of ``bash .ci/run`` on a clean clone of fb3b0bd took 57 minutes on 8 cores, with
every small-signal sample solved in the awake state (shape 0.10 to 0.70 dB over the eight tt
samples). The run folders' log times give each bench's wall time at one corner. The longest
are wake_ramp (27 to 28 minutes at each corner), thd and psrr (22 to 25 minutes), and wake (13
to 16 minutes). The ac, loops and noise benches take 3 to 4 minutes each and startup under 3.
The specification aims at 30 minutes, so the transient records still have to be shortened.

