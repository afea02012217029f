* psrr: 100 mVpp at 100 kHz on vdd with the sequencer clock running, input at vmid
.include $ROOT/spice/wavefilter.inc
.include $ROOT/benches/common_tran.inc
Vdd vdd 0 dc {vdd} sin({vdd} 0.05 100k 14u)
Ven en_src 0 pwl(0 0 1u 0 1.005u {vddl})
Ren en_src en 50
Vsig sig 0 {vdd/2}
Rsig sig in 1k
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter

.control
set num_threads=1
* The sequencer's XSPICE devices drop trtol to 1 unless xtrtol is set. We keep ngspice's
* default of 7, as in the benches without them, which runs the transient 1.4 times faster.
set xtrtol=7
save v(out)
* ripple from 14 us, once the output has settled, and its last 10 us period measured
tran 20n 36u 24u
wrdata psrr.txt v(out)
.endc
.end
