* ac: response of the whole filter from a 1 kOhm source, passband normalised at 10 kHz
.include $ROOT/spice/wavefilter.inc
.include $ROOT/benches/common_ss.inc

Vsig sig 0 dc {vdd/2} ac 1
Rsig sig in 1k
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter
.include $ROOT/benches/servo_hold.inc

.control
set num_threads=1
save v(xdut.xbody.xbias.xint.vh) v(vddl) v(out)
* The record ends in the clock's high half, the level that the clock keeps in the analyses
* below, so the solver starts from a state close to the held one.
* The servo has settled by 12 us at every corner.
tran 10n 14.75u
meas tran vh_settled avg v(xdut.xbody.xbias.xint.vh) from=11.75u to=14.75u
let logic_high = v(vddl)[0]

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
alter Rint = 1k
ac dec 50 1k 10meg
let gdb = db(v(out))
let g10k = gdb[50]
let gn = gdb - g10k
wrdata ac_response.txt gn

* shape against the ideal 500 kHz Butterworth, 10 kHz to 1 MHz
let ideal = -10*log10(1 + (frequency/500e3)^8)
let inband = (frequency ge 9.99e3) and (frequency le 1.001e6)
let dev = abs(gn - ideal) * inband
let shape = vecmax(dev)
meas ac f3 when gn=-3.0103 fall=1
meas ac a2m find gn at=2e6
let f3db_khz = f3/1e3
let atten_2mhz_db = -a2m
echo "f3db_khz = $&f3db_khz"
echo "atten_2mhz_db = $&atten_2mhz_db"
echo "shape_db = $&shape"
echo "gain_db = $&g10k"
.endc
.end
