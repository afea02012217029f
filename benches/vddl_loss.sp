* vddl_loss: the logic supply, and with it every logic input, falls to 0 V while the filter runs
.include $ROOT/spice/wavefilter.inc
Vdd vdd 0 {vdd}
Vmid vmid_src 0 {vdd/2}
Rmid vmid_src vmid 10
Vddl vddl 0 pwl(0 {vddl} 20u {vddl} 21u 0)
* logic outputs held high from the logic supply, so they fall with it
Ren vddl bias_en 2k
Rrel vddl release 2k
Vclk clk_src 0 0
Rclk clk_src clk 50
Vsig sig 0 {vdd/2}
Rsig sig in 1k
Cout out 0 5p
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter

.control
set num_threads=1
save i(Vdd)
tran 10n 80u
meas tran ion avg i(Vdd) from=10u to=19u
meas tran ioff avg i(Vdd) from=60u to=80u
let idd_with_vddl_ua = -ion*1e6
let ipd_no_vddl_na = -ioff*1e9
echo "idd_with_vddl_ua = $&idd_with_vddl_ua"
echo "ipd_no_vddl_na = $&ipd_no_vddl_na"
.endc
.end
