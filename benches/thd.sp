* thd: distortion, gain and clock spurs of the whole filter for 100 mVpp at 50 kHz, after wake-up
.include $ROOT/spice/wavefilter.inc
.include $ROOT/benches/common_tran.inc
Vdd vdd 0 {vdd}
Ven en_src 0 pwl(0 0 1u 0 1.005u {vddl})
Ren en_src en 50
Vsig sig 0 dc {vdd/2} sin({vdd/2} 0.05 50k)
Rsig sig in 1k
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter

.control
set num_threads=1
* The sequencer's XSPICE devices drop trtol to 1 unless xtrtol is set. We keep ngspice's
* default of 7, as in the benches without them, which runs the transient 1.4 times faster.
set xtrtol=7
save v(out) v(vmid)
* The output has settled 13 us after wake-up, and the last 50 kHz period is measured.
tran 20n 40u 19u
wrdata thd.txt v(out)
.endc
.include $ROOT/benches/spur.inc
.end
