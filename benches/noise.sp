* noise: output noise of the whole filter, 1 kHz to 1 MHz, a .noise estimate on transistors
.include $ROOT/spice/wavefilter.inc
.include $ROOT/benches/common_ss.inc

Vsig sig 0 dc {vdd/2} ac 1
Rsig sig in 1k
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter
.include $ROOT/benches/servo_hold.inc

.control
set num_threads=1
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
noise v(out) Vsig dec 20 1k 1meg
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
