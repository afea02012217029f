model stages: one loaded stage of each type and the output follower, on the servo's bias
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/wave_sub.spice
.include $ROOT/spice/wave_lis.spice
.include $ROOT/spice/cgm_bias.spice

* supplies and mid-rail
vdd vdd 0 {vdd}
vmids vmids 0 {vdd/2}
rmid vmids vmid 10

* power-down released at 1 us; the clock starts after it, as the macro gates it on bias_en
vpd pds 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
rpd pds pd 50
vck cks 0 dc 0 pulse(0 {vdd} 1.5u 5n 5n 495n 1u)
rck cks ck 50
vhigh high 0 {vdd}

* Bias and servo as in the gmr bench. The 16 VDTAs below put 128 tail units on nb, which
* stand in for the filter's 104, so the bias wakes up against about the load it has in the
* filter. One more unit senses the tail current.
xbias vdd 0 vmid pd ck nb ok vgn cgm_bias
cpd pd 0 20f
cck ck 0 20f
cok ok 0 10f
vtd tds 0 {vdd/2-0.75}
vtm tds td 0
xunit td nb 0 0 sg13_hv_nmos w=1.08u l=4u ng=1
cnb nb 0 200f

* differential drive around vmid
vsig sig 0 dc 0 ac 1
ep p vmid sig 0 0.5
en n vmid sig 0 -0.5
vnin nin 0 dc 0 ac -1
enn ni vmid nin 0 1

* stages under test, each loaded by one p and one n input as in the filter
xlis_s vdd 0 vmid nb pd p n x_lis_s wave_lis side={side_l1}
xlis_l vdd 0 vmid nb pd p n x_lis_l wave_lis side={side_c1}
xsub vdd 0 vmid nb pd p n x_sub wave_sub
xinv vdd 0 vmid nb pd vmid ni x_inv wave_sub
xinvd vdd 0 vmid nb pd vmid ni x_invd wave_sub
xcdom x_invd vmid cap_cmim w={dom_w} l={dom_l}
xlp_lis_s vdd 0 vmid nb pd x_lis_s vmid lp1 wave_sub
xln_lis_s vdd 0 vmid nb pd vmid x_lis_s ln1 wave_sub
xlp_lis_l vdd 0 vmid nb pd x_lis_l vmid lp2 wave_sub
xln_lis_l vdd 0 vmid nb pd vmid x_lis_l ln2 wave_sub
xlp_sub vdd 0 vmid nb pd x_sub vmid lp3 wave_sub
xln_sub vdd 0 vmid nb pd vmid x_sub ln3 wave_sub
xlp_inv vdd 0 vmid nb pd x_inv vmid lp4 wave_sub
xln_inv vdd 0 vmid nb pd vmid x_inv ln4 wave_sub
xlp_invd vdd 0 vmid nb pd x_invd vmid lp5 wave_sub
xln_invd vdd 0 vmid nb pd vmid x_invd ln5 wave_sub

* input capacitance of one p input, driven through a zero-volt probe
vcin cin_s 0 dc 0 ac 1
ecin cin_d vmid cin_s 0 1
vcin_i cin_d cin 0
xcin vdd 0 vmid nb pd cin vmid lcin wave_sub

* released follower on the core's gate line, driven from vmid plus the signal
ef fin_d vmid sig 0 1
vbin fin_d fin 0
xbuf vdd 0 vmid vgn pd high 0 fin out sfbuf
cout out 0 5p

.control
set num_threads=1
save v(xbias.xint.vh) v(ok) v(vdd) i(vtm) v(sig) v(vmid) v(out) i(vcin_i) i(vbin)
save v(x_lis_s) v(x_lis_l) v(x_sub) v(x_inv) v(x_invd)
tran 10n 14.75u
meas tran vh_settled avg v(xbias.xint.vh) from=11.75u to=14.75u

* wake-up of the bias: bias_ok and the tail current after the release at 1 us
let itail = i(vtm)
meas tran i_final avg itail from=11.75u to=14.75u
let vdd_level = v(vdd)[0]
let half_vdd = vdd_level/2
meas tran t_ok when v(ok)=$&half_vdd rise=last
let i_half = i_final/2
let i_ninety = i_final*0.9
meas tran t_half when itail=$&i_half rise=1
meas tran t_ninety when itail=$&i_ninety rise=1
let ok_delay_us = t_ok*1e6 - 1
let tail_half_us = t_half*1e6 - 1
let tail_ninety_us = t_ninety*1e6 - 1
echo "ok_delay_us = $&ok_delay_us"
echo "tail_half_us = $&tail_half_us"
echo "tail_ninety_us = $&tail_ninety_us"

* Hold the settled servo as the ac bench does: the clock rests high, both windows shut,
* and huge inductors give the sampled node and the integrator input their levels.
alter vhold dc = $&vh_settled
alter vpd dc = 0
alter @vpd[pwl] = [ 0 0 1 0 ]
alter vck dc = $&vdd_level
alter @vck[pulse] = [ $&vdd_level $&vdd_level 0 5n 5n 495n 1u ]
alter rhold = 1k
alter rint = 1k
ac dec 1 10k 1meg

* gain at 10 kHz and phase at 1 MHz, inverters against their own drive
let g_lis_s = v(x_lis_s)/v(sig)
let g_lis_l = v(x_lis_l)/v(sig)
let g_sub = v(x_sub)/v(sig)
let g_inv = v(x_inv)/v(sig)
let g_invd = v(x_invd)/v(sig)
let g_buf = (v(out) - v(vmid))/v(sig)
let c_in = imag(i(vcin_i))/(2*pi*frequency)
let cin_ff = c_in[2]*1e15
echo "cin_ff = $&cin_ff"
let c_follower = imag(i(vbin))/(2*pi*frequency)
let cfollower_ff = c_follower[2]*1e15
echo "cfollower_ff = $&cfollower_ff"
foreach stage lis_s lis_l sub inv invd buf
  let gain = mag(g_$stage)
  let phase = ph(g_$stage)
  let g10k = gain[0]
  let m1m = gain[2]
  let ph1m = phase[2]
  echo "g_$stage = $&g10k"
  echo "m1m_$stage = $&m1m"
  echo "ph1m_$stage = $&ph1m"
end

* large-signal transfer of the full-wave stage, for its third-order term
dc vsig -0.1 0.1 0.05
let x_dc = v(x_sub) - v(vmid)
let out_dc = v(out) - v(vmid)
let x_m100 = x_dc[0]
let x_m50 = x_dc[1]
let x_0 = x_dc[2]
let x_p50 = x_dc[3]
let x_p100 = x_dc[4]
let shift = out_dc[2]
echo "x_sub_m100 = $&x_m100"
echo "x_sub_m50 = $&x_m50"
echo "x_sub_0 = $&x_0"
echo "x_sub_p50 = $&x_p50"
echo "x_sub_p100 = $&x_p100"
echo "follower_shift = $&shift"
.endc

vhold hold_src 0 dc 0
lhold hold_src hold_l 1e6
rhold hold_l xbias.xint.vh 1e12
lint xbias.xint.o1 int_l 1e6
rint int_l xbias.xint.o2 1e12
.end
