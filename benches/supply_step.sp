* supply_step: vdd steps by 0.3 V in 10 us on a settled filter, input at vmid
.include $ROOT/spice/wavefilter.inc

* The step stays inside the 3.0 to 3.6 V supply range, so it ends on the corner's vdd except
* at 3.0 V, where it starts there.
.param vlow={max(vdd-0.3, 3.0)}
Vdd vdd 0 pwl(0 {vlow} 25u {vlow} 35u {vlow+0.3})
Emid vmid_src 0 vdd 0 0.5
Rmid vmid_src vmid 10
Vddl vddl 0 {vddl}
Vclk clk_src 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 50

* pad and wire loads
Cclk clk 0 100f
Cen en 0 100f
Cout out 0 5p

.include $ROOT/benches/seq.inc
Ven en_src 0 pwl(0 0 1u 0 1.005u {vddl})
Ren en_src en 50
Rsig vmid_src in 1k
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter

.control
set num_threads=1
* The sequencer's XSPICE devices drop trtol to 1 unless xtrtol is set. We keep ngspice's
* default of 7, as in the benches without them, which runs the transient 1.4 times faster.
set xtrtol=7
save v(out) v(vmid) v(ready)
tran 20n 58u
let vo = v(out) - v(vmid)
wrdata supply_step.txt vo v(ready)
.endc
.end
