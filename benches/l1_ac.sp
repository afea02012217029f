l1_ac: transmission of the L1 wave equivalent, f1 over the incident wave, loaded as in the filter
.include $ROOT/build/xschem/bias_core.spice
.include $ROOT/build/xschem/servo_replica.spice
.include $ROOT/build/xschem/servo_clock.spice
.include $ROOT/build/xschem/servo_integrator.spice
.include $ROOT/build/xschem/servo_lock.spice
.include $ROOT/build/xschem/servo_sink.spice
.include $ROOT/build/xschem/vdta.spice
.include $ROOT/spice/cgm_bias.spice
.include $ROOT/spice/wave_sub.spice
.include $ROOT/spice/wave_lis.spice
.include $ROOT/spice/wave_c1.spice
.include $ROOT/spice/wave_l1.spice
.include $ROOT/benches/tail_load_l1.inc

* supplies and mid-rail
vdd vdd 0 {vdd}
vmids vmids 0 {vdd/2}
rmid vmids vmid 10

* power-down released at 1 us; the clock at vdd level, as the filter's shifter gives it
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
rpd pds pd 50
vck cks 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rck cks ck 50
xbias vdd 0 vmid pd ck nb ok vgn cgm_bias

* the incident wave from the 1 kOhm source; the reflected input wave r1 at mid-rail
vsig sig 0 dc {vdd/2} ac 1
rsig sig a 1k
xdut vdd 0 vmid nb pd a vmid vmid fwd refl wave_l1
* f1 into C1's equivalent, whose inputs from L2 sit at mid-rail
xc1 vdd 0 vmid nb pd fwd vmid vmid f2 r1 wave_c1

* 104 tail units in the filter: wave_l1's three running VDTAs carry 24 and wave_c1's four 32,
* so the load has the other 48, drains near the pairs' common source
vtd td 0 {vdd/2-0.75}
xload td nb 0 tail_load_l1

* the servo's hold, as in servo_hold.inc
vhold hold_src 0 dc 0
lhold hold_src hold_l 1e6
rhold hold_l xbias.xint.vh 1e12
lint xbias.xint.o1 int_l 1e6
rint int_l xbias.xint.o2 1e12

.control
set num_threads=1
save v(xbias.xint.vh) v(vdd) v(a) v(fwd)
* The record ends in the clock's high half, the level that the clock keeps in the analysis.
* From 10.75 us vh is within 0.5 mV of where a 24.75 us record leaves it at every corner, which
* moved ft_khz by under 0.1 and gain_db by under 0.02 at fast_hot.
tran 10n 12.75u
meas tran vh_settled avg v(xbias.xint.vh) from=10.75u to=12.75u
let high = v(vdd)[0]

* awake operating point, each source at one level at every time, holds closed (see ac.sp)
alter vhold dc = $&vh_settled
alter vpd dc = 0
alter @vpd[pwl] = [ 0 0 1 0 ]
alter vck dc = $&high
alter @vck[pulse] = [ $&high $&high 0 5n 5n 495n 1u ]
alter rhold = 1k
alter rint = 1k
* gain at 10 kHz, and the -3 dB point of |v(fwd)/v(a)| relative to it
ac dec 50 10k 10meg
let g = db(v(fwd)/v(a))
let gain_db = g[0]
let gn = g - gain_db
meas ac ft when gn=-3.0103 fall=1
let ft_khz = ft/1e3
echo "ft_khz = $&ft_khz"
echo "gain_db = $&gain_db"
.endc
.end
