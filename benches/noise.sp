* noise: output noise of the whole filter, 1 kHz to 1 MHz, a .noise estimate on transistors
.include $ROOT/spice/wavefilter.inc
.include $ROOT/benches/common_ss.inc

Vsig sig 0 dc {vdd/2} ac 1
Rsig sig in 1k
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter

.control
set num_threads=1
noise v(out) Vsig dec 20 1k 1meg
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
