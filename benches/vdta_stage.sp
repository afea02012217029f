VDTA stage bench: one wave_sub loaded by the input of a further vdta
.include $ROOT/spice/wave_sub.spice

* supplies, the load and the bias run from their own copy of vdd
vdd vdd 0 {vdd} ac 0
vddl vddl 0 {vdd}
vss vssd 0 0
vmids mids 0 {vdd/2}
rmid mids mid 10
vpd pd 0 0

* ideal bias into a diode sized as the servo's own, 8% narrower than a tail unit
ib vddl nb 3.75u
xbias nb nb 0 0 sg13_hv_nmos w=1u l=4u ng=1

* differential drive around vmid through 1 kOhm
vi vi 0 0 ac 0 sin(0 0.05 50k)
ep pe mid vi 0 0.5
en ne mid vi 0 -0.5
rp pe p 1k
rn ne n 1k

* block under test and its load
xdut vdd vssd mid nb pd p n x wave_sub
xload vddl 0 mid nb pd x mid zl xl vdta
vazl zl zr 0
vaxl xl xr 0
xrl1 zr mid 0 rppd w=1u l=76.66u
xrl2 xr mid 0 rppd w=1u l=76.66u

* probe currents into the block's z and x and the load cell's z and x
iz mid xdut.z dc 0 ac 0
ix mid x dc 0 ac 0
izl mid zl dc 0 ac 0
ixl mid xl dc 0 ac 0

.control
set fourgridsize=4096

* Both stages invert, so g1 and g2 are taken with a minus sign and gdc has none.
* Bisect the unit current until g1 = 1, as the servo would. Fixed count, so a stage
* that can't reach g = 1 ends at a range limit and shows it in g1.
set lo = 1u
set hi = 16u
alter vi ac = 1
repeat 18
  let mid = sqrt($lo * $hi)
  set m = "$&mid"
  alter ib dc = $m
  ac lin 1 1k 1k
  let g = -real(v(xdut.z)/(v(p)-v(n)))
  if g > 1
    set hi = $m
  else
    set lo = $m
  end
end
alter ib dc = $m

* operating point
op
let ibias_ua = $m * 1e6
let itail_ua = i(vss) * 0.5e6
let nb_v = v(nb)
let vos_z_mv = (v(xdut.z) - v(mid)) * 1e3
let vos_x_mv = (v(x) - v(mid)) * 1e3
print ibias_ua itail_ua nb_v vos_z_mv vos_x_mv
let vsup = v(vdd)
set vs = "$&vsup"

* stage gains at 1 kHz
ac dec 20 1k 1g
let g1 = -real(v(xdut.z)[0]/(v(p)[0]-v(n)[0]))
let g2 = -real(v(x)[0]/v(xdut.z)[0])
let gdc = real(v(x)[0]/(v(p)[0]-v(n)[0]))
print g1 g2 gdc
let g1db = db(v(xdut.z)/(v(p)-v(n))/g1)
meas ac fg1_hz when g1db=-3
let fg1_mhz = fg1_hz * 1e-6
print fg1_mhz

* z and x node poles of the block
alter vi ac = 0
alter iz ac = 1
ac dec 20 1k 1g
let zdb = db(v(xdut.z)/v(xdut.z)[0])
meas ac fz_hz when zdb=-3
let fz_mhz = fz_hz * 1e-6
print fz_mhz
alter iz ac = 0
alter ix ac = 1
ac dec 20 1k 1g
let xdb = db(v(x)/v(x)[0])
meas ac fx_hz when xdb=-3
let fx_mhz = fx_hz * 1e-6
print fx_mhz

* Output resistance of the load cell at z and x. The ammeter gives the current that
* its port resistor takes, so the cell's share is exact whatever R1 is.
alter ix ac = 0
alter izl ac = 1
ac lin 1 1k 1k
let roz_mohm = 1e-6 * mag(v(zl)/(1 - i(vazl)))
print roz_mohm
alter izl ac = 0
alter ixl ac = 1
ac lin 1 1k 1k
let rox_mohm = 1e-6 * mag(v(xl)/(1 - i(vaxl)))
print rox_mohm

* supply ripple reaching z and x at 100 kHz
alter ixl ac = 0
alter vdd ac = 1
ac lin 1 100k 100k
let psrr_z_db = db(v(xdut.z))
let psrr_x_db = db(v(x))
print psrr_z_db psrr_x_db
alter vdd ac = 0

* third harmonic of the first stage at 50 mV peak, last of three periods
tran 10n 60u 0 10n
fourier 50k v(xdut.z) v(x)
let hd3_z_pct = 100 * fourier11[1][3]/fourier11[1][1]
let hd3_x_pct = 100 * fourier12[1][3]/fourier12[1][1]
print hd3_z_pct hd3_x_pct

* power-down: no bias, parks closed, inputs at vmid
alter vi dc = 0
alter vi sin = [ 0 0 50k ]
alter ib dc = 0
alter vpd dc = $vs
op
let ipd_na = -i(vdd) * 1e9
print ipd_na
.endc
.end
