* loops: gain margin of each delay-free cross-cascade loop, opened at the gate that closes it,
* and the bias servo's kick response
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

* The servo holds nb on a sampled node. A transient with the clock running settles it, and a
* bench source then holds that level through a huge inductor (see the ac bench), with the clock
* resting high so that the windows are shut and the sampler is open.
Ikick 0 xdut.xbias.xint.o1 pwl(0 0 12.2u 0 12.201u 0.12u 12.3u 0.12u 12.301u 0)
Vhold hold_src 0 dc 0
Lhold hold_src hold_l 1e6
Rhold hold_l xdut.xbias.xint.vh 1e12
Li xdut.xbias.xint.o1 int_l 1e6
Ri int_l xdut.xbias.xint.o2 1e12

.control
set num_threads=1
save v(xdut.xbias.xint.vh) v(vddl) v(r1) v(r1s) v(r2) v(r2s) v(r3) v(r3s) v(xdut.xbias.xint.o2)
* The record ends in the clock's high half, the level that the clock keeps in the analyses
* below, so the solver starts from a state close to the held one.
tran 10n 22.75u
meas tran vh_settled avg v(xdut.xbias.xint.vh) from=19.75u to=22.75u
let logic_high = v(vddl)[0]

* servo margin
* The servo is a sampled loop that moves vh once every two clock periods. A 12 fC test charge
* into the integrator at 12.2 us kicks vh by about 8 mV, and post.py fits the recovery. At
* slow_cold the servo still moves by a sixth of that at 10 us, so the kick waits until 12.2 us.
wrdata servo.txt v(xdut.xbias.xint.vh)

* awake operating point
* The enable gets one level at every time, because the solver's fallback ramps each source
* from its level at time zero, which would leave the filter in power-down. The holds close
* through 1 kOhm, a short for the gate and integrator nodes they tie, because closing them
* through milliohms left the matrix too ill-conditioned to solve in some mismatch samples.
alter Vhold dc = $&vh_settled
alter Ven dc = $&logic_high
alter @Ven[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter Vclk dc = $&logic_high
alter @Vclk[pulse] = [ $&logic_high $&logic_high 0 5n 5n 495n 1u ]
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

.endc
.end
