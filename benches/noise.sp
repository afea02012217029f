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
alter Vhold dc = $&vh_settled
let logic_high = v(vddl)[0]
alter Ven dc = $&logic_high
alter Rhold = 1e-3
alter Rint = 1e-3
noise v(out) Vsig dec 20 1k 1meg
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
