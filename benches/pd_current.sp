* pd_current: the whole filter held in power-down with the clock running, supply currents
.include $ROOT/spice/wavefilter.inc
Vdd vdd 0 {vdd}
Vmid vmid_src 0 {vdd/2}
Rmid vmid_src vmid 10
Vddl vddl 0 {vddl}
Vclk clk_src 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 50
Cclk clk 0 100f

* sequencer outputs held low through a cell's output resistance
Ren bias_en 0 2k
Rrel release 0 2k
Cok bias_ok 0 10f
Vsig sig 0 {vdd/2}
Rsig sig in 1k
Cout out 0 5p
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter

.control
set num_threads=1
save i(Vdd) i(Vddl) v(bias_ok)
tran 10n 12u
meas tran ivdd avg i(Vdd) from=4u to=12u
meas tran ivddl avg i(Vddl) from=4u to=12u
meas tran okmax max v(bias_ok) from=4u to=12u
let ipd_na = -ivdd*1e9
let ipd_vddl_na = -ivddl*1e9
echo "ipd_na = $&ipd_na"
echo "ipd_vddl_na = $&ipd_vddl_na"
echo "bias_ok_max_v = $&okmax"
.endc
.end
