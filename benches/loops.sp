* loops: gain margin of each delay-free cross-cascade loop, opened at the gate that closes it,
* and phase margin of the bias servo
.include $ROOT/spice/wavefilter.inc
.include $ROOT/benches/common_ss.inc
Vsig in 0 {vdd/2}
Vtest test 0 dc 0 ac 1
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok r1 r1s r2 r2s r3 r3s wavefilter_body

* Loop openings, closed (a small inductor, no test capacitor) until each one's analysis. An
* opened loop gets its operating point through a huge inductor and the test signal through a
* huge capacitor.
La r1 r1s 1n
Ca test r1s 1e-18
Lb r2 r2s 1n
Cb test r2s 1e-18
Lc r3 r3s 1n
Cc test r3s 1e-18

* The servo holds nb on a sampled node, which a static clock leaves open. A transient with the
* clock running settles it, and a bench source then holds that level through a huge inductor
* (see the ac bench). For the servo's own margin the test signal enters at that node, and a
* huge inductor across the integrator capacitor, switched in with the hold, keeps the
* integrator linear at DC only, because the static chopper phase reads the replica offset
* as gain error.
Vhold hold_src 0 dc 0
Lhold hold_src hold_l 1e6
Rhold hold_l xdut.xbias.vh 1e12
Cs test servo_t 1e-18
Rs servo_t xdut.xbias.vh 1e-3
Li xdut.xbias.o1 int_l 1e6
Ri int_l xdut.xbias.o2 1e12

.control
set num_threads=1
save v(xdut.xbias.vh) v(vddl) v(r1) v(r1s) v(r2) v(r2s) v(r3) v(r3s) v(xdut.xbias.o2)
* The record ends in the clock's low half, the level that the clock keeps in the analyses
* below, so the solver starts from a state close to the held one.
tran 10n 20.25u
meas tran vh_settled avg v(xdut.xbias.vh) from=17.25u to=20.25u
let logic_high = v(vddl)[0]

* awake operating point
* The enable gets one level at every time, because the solver's fallback ramps each source
* from its level at time zero, which would leave the filter in power-down. The holds close
* through 1 kOhm, a short for the gate and integrator nodes they tie, because closing them
* through milliohms left the matrix too ill-conditioned to solve in some mismatch samples.
alter Vhold dc = $&vh_settled
alter Ven dc = $&logic_high
alter @Ven[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter Rhold = 1k
alter Ri = 1k

* each cross-cascade loop in turn; the loop gain is positive at low frequency because each
* loop is negative feedback
alter Lb = 1g
alter Cb = 1
ac dec 50 100k 10g
let loop = -v(r2)/v(r2s)
let ph = cph(loop)*180/pi
let mag = db(loop)
meas ac f180 when ph=-180 cross=1
meas ac g180 find mag at=f180
let gm_c1l2_db = -g180
echo "gm_c1l2_db = $&gm_c1l2_db"
alter Lb = 1n
alter Cb = 1e-18

alter Lc = 1g
alter Cc = 1
ac dec 50 100k 10g
let loop = -v(r3)/v(r3s)
let ph = cph(loop)*180/pi
let mag = db(loop)
meas ac f180 when ph=-180 cross=1
meas ac g180 find mag at=f180
let gm_l2c2_db = -g180
echo "gm_l2c2_db = $&gm_l2c2_db"
alter Lc = 1n
alter Cc = 1e-18

alter La = 1g
alter Ca = 1
ac dec 50 100k 10g
let loop = -v(r1)/v(r1s)
let ph = cph(loop)*180/pi
let mag = db(loop)
meas ac f180 when ph=-180 cross=1
meas ac g180 find mag at=f180
let gm_l1c1_db = -g180
echo "gm_l1c1_db = $&gm_l1c1_db"
alter La = 1n
alter Ca = 1e-18

* servo loop, from the held node round to the integrator output
alter Cs = 1
ac dec 40 1k 100meg
let loop = -v(xdut.xbias.o2)/v(xdut.xbias.vh)
let mag = db(loop)
let ph = cph(loop)*180/pi
meas ac f_unity when mag=0 cross=1
meas ac ph_unity find ph at=f_unity
* The sampler holds for a whole clock period, half a period of delay that the small-signal
* analysis cannot see, so that phase is taken off.
let pm_bias_deg = 180 + ph_unity - 360*f_unity*0.5e-6
echo "pm_bias_deg = $&pm_bias_deg"
.endc
.end
