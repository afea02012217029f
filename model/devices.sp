model devices: the port resistor and the MIM squares at the corner, each at mid-rail
.include $SIGNOFF_HEADER

vmid vmid 0 {vdd/2}
vr r 0 dc {vdd/2} ac 1
vri r ri 0
xr ri vmid 0 rppd w={r_w} l={r_l}
vc c 0 dc {vdd/2} ac 1
vci c ci 0
xcd ci vmid cap_cmim w={cd_w} l={cd_l}

.control
set num_threads=1
ac lin 1 1meg 1meg
let r_ohm = 1/real(i(vri))
let c_f = imag(i(vci))/(2*pi*1e6)
echo "r_ohm = $&r_ohm"
echo "c_f = $&c_f"
.endc
.end
