* wake: settling from power-down release with the input at vmid + 50 mV, the active current
* and ripple from 34 to 40 us after en, then the power-down current
.include $ROOT/spice/wavefilter.inc
.include $ROOT/benches/common_tran.inc
Vdd vdd 0 {vdd}
Ven en_src 0 pwl(0 0 2u 0 2.005u {vddl} 43u {vddl} 43.005u 0)
Ren en_src en 50
Vsig sig 0 {vdd/2+0.05}
Rsig sig in 1k
xdut vdd 0 vddl vmid in out clk bias_en release bias_ok wavefilter

.control
set num_threads=1
* This bench keeps the trtol of 1 that the sequencer's XSPICE devices force, because at 7 the
* few-ns bias_ok peak read 0.0003 of vddl low at fast_hot, a fifth of the margin it had before
* the down-shifter was mended.
save v(out) i(Vdd) v(bias_ok) v(vddl) v(en) v(ready) v(vmid) v(bias_en) v(release)
* one tail unit in the replica and in each wave equivalent but the drawn L1, whose extracted
* devices Magic numbers in the order it finds them
save @n.xdut.xbody.xc1.xlis.xsub.xv.xt1.nsg13_hv_nmos[ids]
save @n.xdut.xbody.xl2.xlis.xsub.xv.xt1.nsg13_hv_nmos[ids]
save @n.xdut.xbody.xc2.xlis.xsub.xv.xt1.nsg13_hv_nmos[ids]
save @n.xdut.xbody.xbias.xreplica.xq7.nsg13_hv_nmos[ids]
tran 10n 63u
wrdata wake.txt v(out) v(ready)
wrdata wake_tails.txt v(ready) @n.xdut.xbody.xc1.xlis.xsub.xv.xt1.nsg13_hv_nmos[ids] @n.xdut.xbody.xl2.xlis.xsub.xv.xt1.nsg13_hv_nmos[ids] @n.xdut.xbody.xc2.xlis.xsub.xv.xt1.nsg13_hv_nmos[ids] @n.xdut.xbody.xbias.xreplica.xq7.nsg13_hv_nmos[ids]
meas tran idd avg i(Vdd) from=36u to=42u
meas tran ipd avg i(Vdd) from=56u to=63u
meas tran okmax max v(bias_ok) from=0 to=63u

* raw ripple of out - vmid, settled
let vo = v(out) - v(vmid)
meas tran ripple_top max vo from=36u to=42u
meas tran ripple_bottom min vo from=36u to=42u
let ripple_rest_mvpp = (ripple_top - ripple_bottom)*1e3

let half = vecmax(v(vddl))/2
meas tran t_ready when v(ready)=$&half rise=1
let idd_ua = -idd*1e6
let ipd_na = -ipd*1e9
let bias_ok_peak_ratio = okmax/vecmax(v(vddl))
let ready_us = t_ready*1e6 - 2
echo "idd_ua = $&idd_ua"
echo "ipd_na = $&ipd_na"
echo "bias_ok_peak_ratio = $&bias_ok_peak_ratio"
echo "ready_us = $&ready_us"
echo "ripple_rest_mvpp = $&ripple_rest_mvpp"

* wake-up events for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wake_events.txt v(out) v(vmid) v(en) v(bias_en) v(bias_ok) v(release) v(ready)
.endc
.end
