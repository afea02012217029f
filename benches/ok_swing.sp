* ok_swing: bias_ok into the sequencer across a wake-up with the clock running
.include $ROOT/spice/wavefilter.inc
Vdd vdd 0 {vdd}
Vmid vmid_src 0 {vdd/2}
Rmid vmid_src vmid 10
Vddl vddl 0 {vddl}
Vclk clk_src 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 50
Cclk clk 0 100f

* bias_en rises 2 ns after a rising clock edge, as the sequencer's flip-flop drives it, and
* falls mid-cycle, as a falling en clears it without the clock
Ven en_src 0 pwl(0 0 2.507u 0 2.508u {vddl} 10.3u {vddl} 10.301u 0)
Ren en_src bias_en 2k
Rrel release 0 2k
Vsig sig 0 {vdd/2}
Rsig sig in 1k
Cout out 0 5p
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter

.control
set num_threads=1
save v(bias_ok) v(vddl)
tran 10n 12u
meas tran okmax max v(bias_ok) from=0 to=12u
let half = vecmax(v(vddl))/2
meas tran t_ok when v(bias_ok)=$&half rise=1
meas tran t_off when v(bias_ok)=$&half fall=1
let bias_ok_peak_ratio = okmax/vecmax(v(vddl))
let t_ok_us = t_ok*1e6 - 2.5
let t_off_ns = t_off*1e9 - 10300
echo "bias_ok_peak_ratio = $&bias_ok_peak_ratio"
echo "t_ok_us = $&t_ok_us"
echo "t_off_ns = $&t_off_ns"
.endc
.end
