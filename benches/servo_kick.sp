servo_kick: the bias servo's update gain from a test charge, on the filter's tail load
.include $ROOT/benches/tail_load.inc
.include $ROOT/spice/cgm_bias.spice

* a tiny shunt on every node keeps the held nodes solvable at the sampler edges
.option rshunt=1e12

vdd vdd 0 {vdd}
vmids vmids 0 {vdd/2}
rmid vmids vmid 10
* power-down released at 2 us, clock at vdd level as in the gmr bench
vpd pds 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rpd pds pd 50
vcks cks 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rck cks ck 50
xdut vdd 0 vmid pd ck nb ok vgn cgm_bias
cpd pd 0 20f
cck ck 0 20f
cok ok 0 10f
vtd tds 0 {vdd/2-0.75}
vtm tds td 0
xload td nb 0 tail_load
cnb nb 0 200f

* 12 fC into the integrator at 24.2 us, as in the loops bench
ikick 0 xdut.xint.o1 pwl(0 0 24.2u 0 24.201u 0.12u 24.3u 0.12u 24.301u 0)

.control
set num_threads=1
save v(xdut.xint.vh) i(vtm)
tran 2n 38u 0 5n
let itail = i(vtm)/tail_units
meas tran i_lock avg itail from=21u to=23u
let i_tail_ua = i_lock*1e6
echo "i_tail_ua = $&i_tail_ua"
wrdata kick.txt v(xdut.xint.vh)
set wr_singlescale
wrdata kick_tail.txt itail
.endc
.end
