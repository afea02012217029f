model filter_ac: the transistor filter's response from a 1 kOhm source, for the model's comparison
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/wavefilter.inc
.include $ROOT/benches/common_ss.inc

Vsig sig 0 dc {vdd/2} ac 1
Rsig sig in 1k
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter
.include $ROOT/benches/servo_hold.inc

.control
set num_threads=1
save v(xdut.xbody.xbias.xint.vh) v(vddl) v(out)
save v(xdut.xbody.xc1.y1) v(xdut.r2) v(xdut.xbody.f2) v(xdut.xbody.f3) v(xdut.xbody.f4)
tran 10n 14.75u
meas tran vh_settled avg v(xdut.xbody.xbias.xint.vh) from=11.75u to=14.75u
let logic_high = v(vddl)[0]

* Awake and held, with every source at one level, as in the ac bench
alter Vhold dc = $&vh_settled
alter Ven dc = $&logic_high
alter @Ven[pwl] = [ 0 $&logic_high 1 $&logic_high ]
alter Vclk dc = $&logic_high
alter @Vclk[pulse] = [ $&logic_high $&logic_high 0 5n 5n 495n 1u ]
alter Rhold = 1k
alter Rint = 1k

* 200 points a decade from the 10 kHz reference across the cutoff
ac dec 200 10k 1meg
let gdb = db(v(out))
let g10k = gdb[0]
echo "transistor_gain_db = $&g10k"
let gn = gdb - g10k
meas ac f3 when gn=-3.0103 fall=1
let f3db_khz = f3/1e3
echo "transistor_f3db_khz = $&f3db_khz"

* gains of two stages in place at 10 kHz, C1's transmitted wave and C2's integrator
let g_sub_in_filter = mag(v(xdut.xbody.f2)/(v(xdut.xbody.xc1.y1) - v(xdut.r2)))
let g_lis_in_filter = mag(v(xdut.xbody.f4)/v(xdut.xbody.f3))
let transistor_g_sub = g_sub_in_filter[0]
let transistor_g_lis = g_lis_in_filter[0]
echo "transistor_g_sub = $&transistor_g_sub"
echo "transistor_g_lis = $&transistor_g_lis"
.endc
.end
