* loops: gain margin of each delay-free cross-cascade loop, opened at the gate that closes it
.include $ROOT/spice/wavefilter.inc
.include $ROOT/benches/common_ss.inc
Vsig in 0 {vdd/2}
Vtest test 0 dc 0 ac 1

* One copy of the macro for each loop. The backward wave reaches the opened gate through
* a huge inductor for its operating point, and the test signal through a huge capacitor.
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

.control
set num_threads=1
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
.endc
.end
