* loops: gain margin of each delay-free cross-cascade loop, opened at the gate that closes it,
* and phase margin of the bias servo
.include $ROOT/spice/wavefilter.inc
.include $ROOT/benches/common_ss.inc
Vsig in 0 {vdd/2}
Vtest test 0 dc 0 ac 1

* One copy of the macro for each loop. The backward wave reaches the opened gate through a
* huge inductor for its operating point, and the test signal through a huge capacitor.
xl1c1 vdd 0 vddl vmid in o1 clk bias_en release ok1 r1a r1sa r2a r2a r3a r3a wavefilter_body
La r1a r1sa 1g
Ca test r1sa 1
Coa o1 0 5p
xc1l2 vdd 0 vddl vmid in o2 clk bias_en release ok2 r1b r1b r2b r2sb r3b r3b wavefilter_body
Lb r2b r2sb 1g
Cb test r2sb 1
Cob o2 0 5p
xl2c2 vdd 0 vddl vmid in o3 clk bias_en release ok3 r1c r1c r2c r2c r3c r3sc wavefilter_body
Lc r3c r3sc 1g
Cc test r3sc 1
Coc o3 0 5p
xservo vdd 0 vddl vmid in o4 clk bias_en release ok4 r1d r1d r2d r2d r3d r3d wavefilter_body
Cod o4 0 5p

* The servo holds nb on a sampled node, which a static clock leaves open. A transient with the
* clock running settles each copy, and a bench source then holds that level through a huge
* inductor (see the ac bench).
Vh1 h1 0 dc 0
Lh1 h1 h1l 1e6
Rh1 h1l xl1c1.xbias.vh 1e12
Vh2 h2 0 dc 0
Lh2 h2 h2l 1e6
Rh2 h2l xc1l2.xbias.vh 1e12
Vh3 h3 0 dc 0
Lh3 h3 h3l 1e6
Rh3 h3l xl2c2.xbias.vh 1e12

* The servo copy is opened at its held node: the test signal enters there through a huge
* capacitor. Its static chopper phase reads the replica offset as gain error, so a huge
* inductor across the integrator capacitor keeps the integrator linear at DC only.
Vh4 h4 0 dc 0
Lh4 h4 h4l 1e6
Rh4 h4l xservo.xbias.vh 1e12
Ct4 test t4 1
Rt4 t4 xservo.xbias.vh 1e12
Li4 xservo.xbias.o1 i4 1e6
Ri4 i4 xservo.xbias.o2 1e12

.control
set num_threads=1
save v(xl1c1.xbias.vh) v(xc1l2.xbias.vh) v(xl2c2.xbias.vh) v(xservo.xbias.vh) v(vddl) v(r1a) v(r1sa) v(r2b) v(r2sb) v(r3c) v(r3sc) v(xservo.xbias.o2)
tran 10n 20u
meas tran vh1 avg v(xl1c1.xbias.vh) from=17u to=20u
meas tran vh2 avg v(xc1l2.xbias.vh) from=17u to=20u
meas tran vh3 avg v(xl2c2.xbias.vh) from=17u to=20u
meas tran vh4 avg v(xservo.xbias.vh) from=17u to=20u
alter Vh1 dc = $&vh1
alter Vh2 dc = $&vh2
alter Vh3 dc = $&vh3
alter Vh4 dc = $&vh4
let logic_high = v(vddl)[0]
alter Ven dc = $&logic_high
alter Rh1 = 1e-3
alter Rh2 = 1e-3
alter Rh3 = 1e-3
alter Rh4 = 1e-3
alter Rt4 = 1e-3
alter Ri4 = 1e-3

ac dec 50 1meg 10g
* loop gain, positive at low frequency because each loop is negative feedback
let l1c1 = -v(r1a)/v(r1sa)
let c1l2 = -v(r2b)/v(r2sb)
let l2c2 = -v(r3c)/v(r3sc)
let p1 = cph(l1c1)*180/pi
let p2 = cph(c1l2)*180/pi
let p3 = cph(l2c2)*180/pi
let m1 = db(l1c1)
let m2 = db(c1l2)
let m3 = db(l2c2)
meas ac f180a when p1=-180 cross=1
meas ac g180a find m1 at=f180a
meas ac f180b when p2=-180 cross=1
meas ac g180b find m2 at=f180b
meas ac f180c when p3=-180 cross=1
meas ac g180c find m3 at=f180c
let gm_l1c1_db = -g180a
let gm_c1l2_db = -g180b
let gm_l2c2_db = -g180c
echo "gm_l1c1_db = $&gm_l1c1_db"
echo "gm_c1l2_db = $&gm_c1l2_db"
echo "gm_l2c2_db = $&gm_l2c2_db"

* servo loop, from the held node round to the integrator output
ac dec 40 1k 100meg
let servo = -v(xservo.xbias.o2)/v(xservo.xbias.vh)
let smag = db(servo)
let sph = cph(servo)*180/pi
meas ac f_unity when smag=0 cross=1
meas ac ph_unity find sph at=f_unity
* The sampler holds for a whole clock period, half a period of delay that the small-signal
* analysis cannot see, so that phase is taken off.
let pm_bias_deg = 180 + ph_unity - 360*f_unity*0.5e-6
echo "pm_bias_deg = $&pm_bias_deg"
.endc
.end
