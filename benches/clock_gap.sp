* clock_gap: the clock stops low for 10 us once the output has settled, then restarts
.include $ROOT/spice/wavefilter.inc
Vdd vdd 0 {vdd}
Vmid vmid_src 0 {vdd/2}
Rmid vmid_src vmid 10
Vddl vddl 0 {vddl}

* gapped clock
* Two pulse trains in series never overlap. The first stops after its 18th pulse, which falls
* at 18 us, and the second rises at 28 us, so the clock rests low for exactly 10 us.
Vclk clk_src clk_restart pulse(0 {vddl} 0.5u 5n 5n 495n 1u 18)
Vrestart clk_restart 0 pulse(0 {vddl} 28u 5n 5n 495n 1u)
Rclk clk_src clk 50

* pad and wire loads
Cclk clk 0 100f
Cen en 0 100f
Cout out 0 5p

.include $ROOT/benches/seq.inc
Ven en_src 0 pwl(0 0 1u 0 1.005u {vddl})
Ren en_src en 50
Vsig sig 0 {vdd/2+0.05}
Rsig sig in 1k
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter

.control
set num_threads=1
* The sequencer's XSPICE devices drop trtol to 1 unless xtrtol is set. We keep ngspice's
* default of 7, as in the benches without them, which runs the transient 1.4 times faster.
set xtrtol=7
save v(out) v(vmid) v(ready)
tran 10n 50u
let vo = v(out) - v(vmid)
wrdata clock_gap.txt vo v(ready)
.endc
.end
