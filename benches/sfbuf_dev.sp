sfbuf design bench: level shift, gain, supply rejection, headroom and leakage

.param vdd=3.3 iunit=3.75u

* supplies
vdd vdd 0 {vdd} ac 0
vddw vddw 0 {vdd}
vddpd vddpd 0 {vdd}
vmids vmids 0 {vdd/2}
rmid vmids vmid 10

* core gate line from an ideal current into a copy of the core's XM1, half the follower's unit
vbias vbias 0 {vdd}
ibias vbias vgn {iunit/2}
xref vgn vgn 0 0 sg13_hv_nmos w=10u l=1u ng=1

* control levels
vhigh high 0 {vdd}

* f4 from the last wave block, 20 kOhm port resistance
vin ins 0 dc {vdd/2} ac 1 sin({vdd/2} 50m 50k 0 0 0)
rin ins in 20k

* released follower
xon vdd 0 vmid vgn 0 high 0 in out sfbuf
cout out 0 5p

* follower waiting with its gate held at vmid
xwait vddw 0 vmid vgn 0 0 high in outw sfbuf
coutw outw 0 5p

* power-down, vgn at vss
xpd vddpd 0 vmid 0 high 0 high in outpd sfbuf
coutpd outpd 0 5p

.control
op
let out_v = v(out)
let shift_v = v(out) - v(vmid)
let headroom_v = v(vdd) - v(out)
let hold_offset_mv = (v(outw) - v(out)) * 1e3
echo "out_v = $&out_v"
echo "shift_v = $&shift_v"
echo "headroom_v = $&headroom_v"
echo "hold_offset_mv = $&hold_offset_mv"

ac dec 20 1k 10meg
let gain = abs(v(out) / v(in))
meas ac gain_50k find gain at=50k
let gain_db = db(gain)
meas ac f3db when gain_db=-3
let f3db_mhz = f3db / 1e6
echo "f3db_mhz = $&f3db_mhz"

alter vin ac = 0
alter vdd ac = 1
ac dec 20 1k 10meg
let supply = db(abs(v(out)))
meas ac psrr_100k_db find supply at=100k

tran 50n 60u
meas tran i_on avg i(vdd) from=20u to=60u
meas tran i_pd avg i(vddpd) from=20u to=60u
let idd_ua = -i_on * 1e6
let ipd_na = -i_pd * 1e9
echo "idd_ua = $&idd_ua"
echo "ipd_na = $&ipd_na"
meas tran outpd_v find v(outpd) at=60u

* harmonics of the last input period, by ngspice's own analysis, in the log
fourier 50k v(out)
.endc
.end
