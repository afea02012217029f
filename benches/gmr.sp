gmr: gain of the servo replica and of a loaded stage, tail current, settling and supply current

* a tiny shunt on every node keeps the held nodes solvable at the sampler edges
.option rshunt=1e12

* supplies and mid-rail
vdd vdd 0 {vdd}
vmids vmids 0 {vdd/2}
rmid vmids vmid 10

* power-down released at 2 us, sequencer clock at vdd level
vpd pds 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rpd pds pd 50
vck cks 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rck cks ck 50

xdut vdd 0 vmid pd ck nb ok cgm_bias
cok ok 0 10f

* the 56 tail units of the filter, drains near the pairs' common source
vtd tds 0 {vdd/2-0.75}
vtm tds td 0
xt1 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt2 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt3 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt4 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt5 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt6 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt7 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt8 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt9 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt10 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt11 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt12 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt13 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt14 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt15 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt16 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt17 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt18 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt19 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt20 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt21 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt22 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt23 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt24 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt25 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt26 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt27 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt28 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt29 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt30 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt31 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt32 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt33 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt34 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt35 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt36 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt37 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt38 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt39 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt40 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt41 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt42 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt43 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt44 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt45 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt46 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt47 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt48 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt49 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt50 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt51 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt52 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt53 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt54 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt55 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xt56 td nb 0 0 sg13_hv_nmos w=1u l=4u ng=1
cnb nb 0 200f

* probe VDTA on nb with its port resistors, stepped by +-4 mV once the servo has settled
vdif dif 0 pwl(0 0 21u 0 21.005u 4m 22u 4m 22.005u -4m)
ep p vmid dif 0 0.5
en n vmid dif 0 -0.5
vddp vddp 0 {vdd}
xprobe vddp 0 vmid nb pd p n z x vdta
xr1 z vmid 0 rppd w=0.5u l=38.65u
xr2 x vmid 0 rppd w=0.5u l=38.65u
cz z 0 30f
cx x 0 30f

.control
save v(xdut.rz) v(xdut.pr) v(xdut.nr) v(z) v(p) v(n) v(ok) v(nb) i(vtm) i(vdd)
tran 2n 23u 0 5n

* currents: tail unit, bias cell while running, bias cell in power-down
let itail = i(vtm)/56
let idd = -i(vdd)
meas tran i_tail find itail at=20.99u
meas tran idd_avg avg idd from=18u to=20u
meas tran ipd_avg avg idd from=0.6u to=1.6u
let i_tail_ua = i_tail*1e6
let idd_ua = idd_avg*1e6
let ipd_na = ipd_avg*1e9
echo "i_tail_ua = $&i_tail_ua"
echo "idd_ua = $&idd_ua"
echo "ipd_na = $&ipd_na"

* bias_ok after power-down release
meas tran t_ok when v(ok)=1.65 rise=1
let t_ok_us = t_ok*1e6 - 2
echo "t_ok_us = $&t_ok_us"

* replica gain from the settled ends of both chopper phases, once a period
let rz = v(xdut.rz)
let vd = v(xdut.pr) - v(xdut.nr)
let gper = vector(19)
let k = 0
repeat 19
  let th = (k + 2)*1e-6 - 5e-9
  let tl = (k + 2)*1e-6 + 0.5e-6 - 5e-9
  meas tran zh find rz at=th
  meas tran zl find rz at=tl
  meas tran dh find vd at=th
  meas tran dl find vd at=tl
  let gper[k] = -(zh - zl)/(dh - dl)
  let k = k + 1
end
let g_rep = gper[18]
echo "g_rep = $&g_rep"

* settling of the replica gain to 0.1% of its final value, from power-down release
let t_g_us = 0
let k = 0
repeat 19
  if abs(gper[k] - g_rep) > 1e-3*g_rep
    let t_g_us = k + 1.5
  end
  let k = k + 1
end
echo "t_g_us = $&t_g_us"

* small-signal gain of the probe stage, offset removed by the two-sided step
meas tran zp find v(z) at=21.99u
meas tran zn find v(z) at=22.99u
let g_stage = -(zp - zn)/8m
echo "g_stage = $&g_stage"
.endc
.end
