gmr: gain of the servo replica and of a loaded stage, tail current, settling and supply current
.include $ROOT/benches/tail_load.inc
.include $ROOT/spice/cgm_bias.spice

* a tiny shunt on every node keeps the held nodes solvable at the sampler edges
.option rshunt=1e12

.param duty=0.5 gap_at=1 gap_len=12.5u tstop=40u rip=0 rip_freq=100k rip_delay=20u

* supplies and mid-rail
vdd vdd 0 dc {vdd} sin({vdd} {rip} {rip_freq} {rip_delay})
vmids vmids 0 {vdd/2}
rmid vmids vmid 10

* power-down released at 2 us
vpd pds 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rpd pds pd 50

* sequencer clock at vdd level, with a duty cycle and an optional gap held low
vcku cku 0 pulse(0 1 0.5u 5n 5n {duty*1u-5n} 1u)
vgate gate 0 pwl(0 1 {gap_at} 1 {gap_at+1n} 0 {gap_at+gap_len} 0 {gap_at+gap_len+1n} 1)
bck cks 0 v=v(cku)*v(gate)*{vdd}
rck cks ck 50

xdut vdd 0 vmid pd ck nb ok vgn cgm_bias
* wire loads of the power-down and clock lines across the macro
cpd pd 0 20f
cck ck 0 20f
cok ok 0 10f

* the filter's tail units, drains near the pairs' common source
vtd tds 0 {vdd/2-0.75}
vtm tds td 0
xload td nb 0 tail_load
cnb nb 0 200f

* probe VDTA on nb with its port resistors, stepped by +-4 mV at the end
vdif dif 0 pwl(0 0 {tstop-2u} 0 {tstop-2u+5n} 4m {tstop-1u} 4m {tstop-1u+5n} -4m)
ep p vmid dif 0 0.5
en n vmid dif 0 -0.5
vddp vddp 0 {vdd}
xprobe vddp 0 vmid nb pd p n z x vdta
xr1 z vmid 0 rppd w=1u l=76.66u
xr2 x vmid 0 rppd w=1u l=76.66u
cz z 0 30f
cx x 0 30f

.control
save v(xdut.xreplica.rz) v(xdut.xreplica.pr) v(xdut.xreplica.nr) v(z) v(ok) v(nb) v(xdut.xint.vh) v(xdut.xint.o2) i(vtm) i(vdd)
tran 2n 40u 0 5n
let tend = 40e-6

* currents: tail unit, bias cell while running, bias cell in power-down
let itail = i(vtm)/tail_units
let idd = -i(vdd)
meas tran i_tail avg itail from=36u to=38u
meas tran i_tail_max max itail from=36u to=38u
meas tran i_tail_min min itail from=36u to=38u
meas tran idd_avg avg idd from=36u to=38u
meas tran ipd_avg avg idd from=0.6u to=1.6u
let i_tail_ua = i_tail*1e6
let ripple_pct = (i_tail_max - i_tail_min)/i_tail*100
let idd_ua = idd_avg*1e6
let ipd_na = ipd_avg*1e9
echo "i_tail_ua = $&i_tail_ua"
echo "tail_ripple_pct = $&ripple_pct"
meas tran rip_max max itail from=26u to=36u
meas tran rip_min min itail from=26u to=36u
let supply_ripple_pct = (rip_max - rip_min)/i_tail*100
echo "supply_ripple_pct = $&supply_ripple_pct"
echo "idd_ua = $&idd_ua"
echo "ipd_na = $&ipd_na"

* bias_ok after power-down release
meas tran t_ok when v(ok)=1.65 rise=1
let t_ok_us = t_ok*1e6 - 2
echo "t_ok_us = $&t_ok_us"

* replica gain from the settled ends of two successive chopper phases, each one clock period
let rz = v(xdut.xreplica.rz)
let vd = v(xdut.xreplica.pr) - v(xdut.xreplica.nr)
let nph = floor((tend - 3e-6)/1e-6)
let gper = vector(nph)
let tail_us = vector(nph)
let k = 0
repeat $&nph
  let t1 = (k + 2.5)*1e-6 - 5e-9
  let t0 = t1 - 1e-6
  meas tran z1 find rz at=t1
  meas tran z0 find rz at=t0
  meas tran d1 find vd at=t1
  meas tran d0 find vd at=t0
  meas tran it find itail at=t1
  if abs(d1 - d0) > 1e-3
    let gper[k] = -(z1 - z0)/(d1 - d0)
  end
  let tail_us[k] = it*1e6
  let k = k + 1
end
print gper tail_us
let g_rep = gper[nph-3]
echo "g_rep = $&g_rep"

* small-signal gain of the probe stage, offset removed by the two-sided step
meas tran zp find v(z) at=38.99u
meas tran zn find v(z) at=39.99u
let g_stage = -(zp - zn)/8m
echo "g_stage = $&g_stage"
.endc
.end
