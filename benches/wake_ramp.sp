* wake_ramp: vdd ramps to its value over 100 us after en rises; ready must wait for a valid output
.include $ROOT/spice/wavefilter.inc
Vddl vddl 0 {vddl}
Vclk clk_src 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 50
Cclk clk 0 100f
Cen en 0 100f
Cout out 0 5p
Vdd vdd 0 pwl(0 0 1u 0 101u {vdd})
* the bench's mid-rail and input follow the ramp
Emid vmid_src 0 vdd 0 0.5
Rmid vmid_src vmid 10
Vstep sig_src vmid_src 0.05
Rsig sig_src in 1k
Ven en_src 0 pwl(0 0 0.5u 0 0.505u {vddl})
Ren en_src en 50
.include $ROOT/benches/seq.inc
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter

.control
set num_threads=1
* The sequencer's XSPICE devices drop trtol to 1 unless xtrtol is set. We keep ngspice's
* default of 7, as in the benches without them, which runs the transient 1.4 times faster.
set xtrtol=7
save v(out) v(vmid) v(ready) v(vddl)
* Ready rose by 125 us at every corner on the circuits of 98d09f4, and the record ends 10 us
* after that.
tran 20n 135u
* The input is referred to vmid, which rides on the ramp, so the output is judged against it.
let vo = v(out) - v(vmid)
wrdata wake_ramp.txt vo v(ready)
let vl = vecmax(v(vddl))
echo "logic_supply = $&vl"
.endc
.end
