cgm_bias servo loop: phase margin with the loop opened at the trim gate
.include $ROOT/benches/tail_load.inc
.include $ROOT/spice/cgm_bias.spice

* supplies and mid-rail
vdd vdd 0 {vdd}
vmids vmids 0 {vdd/2}
rmid vmids vmid 10

* power-down released at 1 us; both sources sit at 0 V for the operating point
vpd pds 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
rpd pds pd 50
vck cks 0 dc 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rck cks ck 50

xdut vdd 0 vmid pd ck nb ok cgm_bias
* wire loads of the power-down and clock lines across the macro
cpd pd 0 20f
cck ck 0 20f
cok ok 0 10f

* the filter's 113 tail units
vtd td 0 {vdd/2-0.75}
xload td nb 0 tail_load
cnb nb 0 200f

* Loop break, bench only. With ck held low the sampler is open, so the trim gate vh is fed
* its settled value through a huge L and the test signal through a huge C. A huge L across
* the Miller capacitor holds the integrator in its linear range at DC, because the static
* chopper phase reads the replica offset as gain error. The series resistors keep all of it
* out of the transient that finds the settled vh.
vvh vhs 0 dc 2.4
lvh vhs vhl 1e6
rvh vhl xdut.xint.vh 1e12
vtest tst 0 dc 0 ac 1
ctst tst tc 1
rtst tc xdut.xint.vh 1e12
lcc xdut.o1 lc 1e6
rcc lc xdut.xint.o2 1e12

.control
save v(xdut.xint.vh) v(xdut.xint.o2)
tran 5n 12u
meas tran vh_set avg v(xdut.xint.vh) from=11u to=12u
echo "vh_set = $&vh_set"
alter vvh dc = $&vh_set
alter rvh = 1e-3
alter rtst = 1e-3
alter rcc = 1e-3

* the static operating point needs help at slow_cold
option rshunt=1e12 itl1=500 gmin=1e-11
ac dec 40 1k 100meg
let loop = -v(xdut.xint.o2)/v(xdut.xint.vh)
let lmag = db(loop)
let lph = cph(loop)*180/pi
meas ac f_c when lmag=0 cross=1
meas ac ph_c find lph at=f_c
let pm_ac_deg = 180 + ph_c
* the sampler holds vh for a whole clock period, half a period of delay that AC analysis cannot see
let pm_bias_deg = pm_ac_deg - 360*f_c*0.5e-6
let f_c_khz = f_c/1e3
echo "f_c_khz = $&f_c_khz"
echo "pm_ac_deg = $&pm_ac_deg"
echo "pm_bias_deg = $&pm_bias_deg"
.endc
.end
