level shifter design bench: lvlshift and dnshift delays, static current, absent supplies

.param vdd=3.3 vddl=1.2

* supplies
vdd vdd 0 {vdd}
vl vl 0 pwl(0 0 2u 0 2.1u {vddl} 14u {vddl} 14.1u 0)

* input from vddl logic
va ain 0 pwl(0 0 3u 0 3.005u {vddl} 3.5u {vddl} 3.505u 0 4u 0 4.005u {vddl} 4.5u {vddl} 4.505u 0
+ 5u 0 5.005u {vddl} 5.5u {vddl} 5.505u 0 6u 0 6.005u {vddl} 6.5u {vddl} 6.505u 0
+ 11u 0 11.005u {vddl} 14u {vddl} 14.1u 0)
ra ain a 50

* level shifter under test, loaded as a filter control net, on a detector that serves ten
* shifters as the macro will with both modes
xdet vdd vl 0 present absent vddl_detect
xdut vdd vl 0 present absent a y yb lvlshift
cy y 0 200f
cyb yb 0 200f
xfan1 vdd vl 0 present absent ain yf1 ybf1 lvlshift
xfan2 vdd vl 0 present absent ain yf2 ybf2 lvlshift
xfan3 vdd vl 0 present absent ain yf3 ybf3 lvlshift
xfan4 vdd vl 0 present absent ain yf4 ybf4 lvlshift
xfan5 vdd vl 0 present absent ain yf5 ybf5 lvlshift
xfan6 vdd vl 0 present absent ain yf6 ybf6 lvlshift
xfan7 vdd vl 0 present absent ain yf7 ybf7 lvlshift
xfan8 vdd vl 0 present absent ain yf8 ybf8 lvlshift
xfan9 vdd vl 0 present absent ain yf9 ybf9 lvlshift

* static current from the operating point on, input held low and high, detector apart
vddlow vddlow 0 {vdd}
vddhigh vddhigh 0 {vdd}
vdddet vdddet 0 {vdd}
vlc vlc 0 {vddl}
xdetc vdddet vlc 0 presentc absentc vddl_detect
xlow vddlow vlc 0 presentc absentc 0 ylow yblow lvlshift
xhigh vddhigh vlc 0 presentc absentc vlc yhigh ybhigh lvlshift

* vddl pin left floating on its rail capacitance
xdetf vdd vlf 0 presentf absentf vddl_detect
xfloat vdd vlf 0 presentf absentf vlf yf ybf lvlshift
cvlf vlf 0 1p
cyf yf 0 200f
cybf ybf 0 200f

* bias_ok driver at vdd level into the down shifter
vb bin 0 pwl(0 0 3u 0 3.005u {vdd} 6u {vdd} 6.005u 0)
rb bin b 1k
xdown vl 0 b yd dnshift
cyd yd 0 10f

* down shifter input left undriven, charged as after a supply collapse
xdownf vl 0 bf ydf dnshift
cbf bf 0 100f
.ic v(bf)=0.6

.control
tran 0.5n 17u
let half_low = maximum(v(vl)) / 2
let half_high = maximum(v(vdd)) / 2

* lvlshift delays and static current
meas tran tplh trig v(a) val=$&half_low td=4.9u rise=1 targ v(y) val=$&half_high td=4.9u rise=1
meas tran tphl trig v(a) val=$&half_low td=4.9u fall=1 targ v(y) val=$&half_high td=4.9u fall=1
meas tran i_low avg i(vddlow) from=1u to=16u
meas tran i_high avg i(vddhigh) from=1u to=16u
meas tran i_detect avg i(vdddet) from=1u to=16u
meas tran y_high find v(y) at=13u
let tplh_ns = tplh * 1e9
let tphl_ns = tphl * 1e9
let idd_low_na = -i_low * 1e9
let idd_high_na = -i_high * 1e9
let idd_detect_na = -i_detect * 1e9
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "idd_low_na = $&idd_low_na"
echo "idd_high_na = $&idd_high_na"
echo "idd_detect_na = $&idd_detect_na"

* lvlshift with vddl absent
meas tran y_powerup find v(y) at=1.9u
meas tran yb_powerup find v(yb) at=1.9u
meas tran y_absent find v(y) at=16.5u
meas tran yb_absent find v(yb) at=16.5u
meas tran y_float find v(yf) at=16.5u
meas tran yb_float find v(ybf) at=16.5u
meas tran vddl_float find v(vlf) at=16.5u
meas tran t_vddl_off when v(vl)=$&half_low fall=1
meas tran t_forced when v(y)=$&half_high fall=last
let force_ns = (t_forced - t_vddl_off) * 1e9
echo "force_ns = $&force_ns"

* dnshift
meas tran tdown_lh trig v(b) val=$&half_low rise=1 targ v(yd) val=$&half_low rise=1
meas tran tdown_hl trig v(b) val=$&half_low fall=1 targ v(yd) val=$&half_low fall=1
meas tran yd_high find v(yd) at=5u
meas tran yd_low find v(yd) at=8u
meas tran ib_high avg i(vb) from=5u to=5.9u
let tdown_lh_ns = tdown_lh * 1e9
let tdown_hl_ns = tdown_hl * 1e9
let ib_high_na = -ib_high * 1e9
echo "tdown_lh_ns = $&tdown_lh_ns"
echo "tdown_hl_ns = $&tdown_hl_ns"
echo "ib_high_na = $&ib_high_na"

* dnshift with its input undriven
* The charged input reads high until vddl is up and the pull-down has emptied it.
meas tran t_vddl when v(vl)=$&half_low rise=1
meas tran t_float_low when v(ydf)=$&half_low fall=last
meas tran yd_float find v(ydf) at=8u
meas tran b_float find v(bf) at=8u
let float_glitch_ns = (t_float_low - t_vddl) * 1e9
echo "float_glitch_ns = $&float_glitch_ns"
.endc
.end
