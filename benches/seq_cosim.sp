wake_seq in Icarus through d_cosim, with its level shifters

.param vdd=3.3 vddl=1.2

* supplies
vdd vdd 0 {vdd}
vl vl 0 {vddl}

* clock and enable from the bench, 5 ns edges through 50 Ohm
vclk clks 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
rclk clks clk 50
cclk clk 0 20f
ven ens 0 pwl(0 0 1.2u 0 1.205u {vddl} 36.2u {vddl} 36.205u 0)
ren ens en 50
cen en 0 20f

* bias_ok from a vdd-level driver, falling once after ready
vok oks 0 pwl(0 0 5.2u 0 5.205u {vdd} 20.2u {vdd} 20.205u 0 22.2u 0 22.205u {vdd})
rok oks ok_hv 1k
xdown vl 0 ok_hv ok dnshift

* sequencer
aadc [clk en ok] [clk_d en_d ok_d] toseq
.model toseq adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)
aseq [clk_d en_d ok_d] [bias_en_d release_d ready_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/wake_seq.vvp"] delay=200p
adac [bias_en_d release_d ready_d] [bias_en release ready] fromseq
.model fromseq dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=100p t_fall=100p)

* level shifters on one vddl detector, loaded as the filter's control nets
xdet vdd vl 0 present absent vddl_detect
xbias vdd vl 0 present absent bias_en bias_en_hv pd lvlshift
xrel vdd vl 0 present absent release rel relb lvlshift
xready vdd vl 0 present absent ready ready_hv ready_b lvlshift
cbias bias_en_hv 0 50f
cpd pd 0 300f
crel rel 0 100f
crelb relb 0 100f
cready ready_hv 0 50f
creadyb ready_b 0 50f

.control
tran 5n 38u

let half_low = maximum(v(vl)) / 2
let half_high = maximum(v(vdd)) / 2
meas tran t_en when v(en)=$&half_low rise=1
meas tran t_bias_en when v(bias_en_hv)=$&half_high rise=1
meas tran t_pd when v(pd)=$&half_high fall=1
meas tran t_bias_ok when v(ok)=$&half_low rise=1
meas tran t_release when v(rel)=$&half_high rise=1
meas tran t_ready when v(ready_hv)=$&half_high rise=1
meas tran t_ok_fall when v(ok_hv)=$&half_high fall=1
meas tran t_release_drop when v(rel)=$&half_high fall=1
meas tran t_ready_drop when v(ready_hv)=$&half_high fall=1
meas tran t_release_again when v(rel)=$&half_high rise=2
meas tran t_en_fall when v(en)=$&half_low fall=1
meas tran t_off when v(pd)=$&half_high rise=1
meas tran bias_en_at_drop find v(bias_en_hv) at=21u

let t_bias_en_us = t_bias_en * 1e6
let t_pd_us = t_pd * 1e6
let t_bias_ok_us = t_bias_ok * 1e6
let t_release_us = t_release * 1e6
let t_ready_us = t_ready * 1e6
let release_drop_ns = (t_release_drop - t_ok_fall) * 1e9
let ready_drop_ns = (t_ready_drop - t_ok_fall) * 1e9
let t_release_again_us = t_release_again * 1e6
let off_ns = (t_off - t_en_fall) * 1e9
echo "t_bias_en_us = $&t_bias_en_us"
echo "t_pd_us = $&t_pd_us"
echo "t_bias_ok_us = $&t_bias_ok_us"
echo "t_release_us = $&t_release_us"
echo "t_ready_us = $&t_ready_us"
echo "release_drop_ns = $&release_drop_ns"
echo "ready_drop_ns = $&ready_drop_ns"
echo "t_release_again_us = $&t_release_again_us"
echo "off_ns = $&off_ns"
.endc
.end
