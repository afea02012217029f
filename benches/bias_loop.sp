cgm_bias servo loop: phase margin with the loop opened at the trim gate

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
cok ok 0 10f

* the 56 tail units of the filter
vtd td 0 {vdd/2-0.75}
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

* Loop break, bench only. With ck held low the sampler is open, so the trim gate vh is fed
* its settled value through a huge L and the test signal through a huge C. A huge L across
* the Miller capacitor holds the integrator in its linear range at DC, because the static
* chopper phase reads the replica offset as gain error. The series resistors keep all of it
* out of the transient that finds the settled vh.
vvh vhs 0 dc 2.4
lvh vhs vhl 1e6
rvh vhl xdut.vh 1e12
vtest tst 0 dc 0 ac 1
ctst tst tc 1
rtst tc xdut.vh 1e12
lcc xdut.o1 lc 1e6
rcc lc xdut.o2 1e12

.control
save v(xdut.vh) v(xdut.o2)
tran 5n 12u
meas tran vh_set avg v(xdut.vh) from=11u to=12u
echo "vh_set = $&vh_set"
alter vvh dc = $&vh_set
alter rvh = 1e-3
alter rtst = 1e-3
alter rcc = 1e-3

* the static operating point needs help at slow_cold
option rshunt=1e12 itl1=500 gmin=1e-11
ac dec 40 1k 100meg
let loop = -v(xdut.o2)/v(xdut.vh)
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
