* ac: response of the whole filter from a 1 kOhm source, passband normalised at 10 kHz
.include $ROOT/spice/wavefilter.inc
.include $ROOT/benches/common_ss.inc

Vsig sig 0 dc {vdd/2} ac 1
Rsig sig in 1k
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter
.include $ROOT/benches/servo_hold.inc

.control
set num_threads=1
save v(xdut.xbody.xbias.vh) v(vdd) v(vddl) v(out)
tran 10n 20u
meas tran vh_settled avg v(xdut.xbody.xbias.vh) from=17u to=20u
let supply = v(vdd)[0]
let logic_high = v(vddl)[0]
let mid = supply/2
set vh_settled = "$&vh_settled"
set supply = "$&supply"
set logic_high = "$&logic_high"
set mid = "$&mid"

* awake operating point
* From the transient's last state the solver fails in some mismatch samples, and its fallback
* ramps each source from its level at time zero, which leaves the enable in power-down. We
* first solve with every source at zero, so the awake point starts as a fresh analysis does,
* and give the enable one level at every time, so a failed solve stops the run.
alter Vdd dc = 0
alter Vddl dc = 0
alter Vmid dc = 0
alter Vsig dc = 0
alter Vrel dc = 0
op
alter Vdd dc = $supply
alter Vddl dc = $logic_high
alter Vmid dc = $mid
alter Vsig dc = $mid
alter Vrel dc = $logic_high
alter Vhold dc = $vh_settled
alter Ven dc = $logic_high
alter @Ven[pwl] = [ 0 $logic_high 1 $logic_high ]
alter Rhold = 1e-3
alter Rint = 1e-3
ac dec 50 1k 10meg
let gdb = db(v(out))
let g10k = gdb[50]
let gn = gdb - g10k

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
