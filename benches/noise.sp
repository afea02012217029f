* noise: output noise of the whole filter, 1 kHz to 1 MHz, a .noise estimate on transistors
.include $ROOT/spice/wavefilter.inc
.include $ROOT/benches/common_ss.inc

Vsig sig 0 dc {vdd/2} ac 1
Rsig sig in 1k
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter
.include $ROOT/benches/servo_hold.inc

.control
set num_threads=1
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
noise v(out) Vsig dec 20 1k 1meg
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
