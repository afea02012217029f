* vddl_loss: the logic supply, and with it every logic input, falls to 0 V while the filter runs
.include $ROOT/spice/wavefilter.inc
Vdd vdd 0 {vdd}
Vmid vmid_src 0 {vdd/2}
Rmid vmid_src vmid 10
Vddl vddl 0 pwl(0 {vddl} 30u {vddl} 31u 0)

* logic outputs and the clock swing to the logic supply, so they fall with it
Vwake wake 0 pwl(0 0 1u 0 1.005u 1)
Vtick tick 0 pulse(0 1 0.5u 5n 5n 495n 1u)
Ben en_src 0 V = v(vddl) * v(wake)
Ren en_src bias_en 2k
Rrel en_src release 2k
Bclk clk_src 0 V = v(vddl) * v(tick)
Rclk clk_src clk 50
Cclk clk 0 100f
Vsig sig 0 {vdd/2}
Rsig sig in 1k
Cout out 0 5p
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter

.control
set num_threads=1
save i(Vdd) v(vdd) v(vddl) v(xdut.xbody.pd)
tran 10n 80u
meas tran ion avg i(Vdd) from=20u to=29u
meas tran ioff avg i(Vdd) from=60u to=80u
let idd_with_vddl_ua = -ion*1e6
let ipd_no_vddl_na = -ioff*1e9

* time from the loss of vddl to the shifters' forced power-down
let half_vdd = maximum(v(vdd)) / 2
let half_vddl = maximum(v(vddl)) / 2
meas tran t_lost when v(vddl)=$&half_vddl fall=1
meas tran t_forced when v(xdut.xbody.pd)=$&half_vdd rise=1 td=30u
let force_us = (t_forced - t_lost) * 1e6
echo "idd_with_vddl_ua = $&idd_with_vddl_ua"
echo "ipd_no_vddl_na = $&ipd_no_vddl_na"
echo "force_us = $&force_us"
.endc
.end
