cgm_bias start-up from power-down release and from a supply ramp
.include $ROOT/benches/tail_load.inc
.include $ROOT/spice/cgm_bias.spice

* a tiny shunt on every node keeps the held nodes solvable at the sampler edges
.option rshunt=1e12

* case A: supply up, power-down released at 1 us
vdda vdda 0 {vdd}
vmida vmidsa 0 {vdd/2}
rmida vmidsa vmida 10
vpda pdsa 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
rpda pdsa pda 50
vcka cksa 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rcka cksa cka 50
xa vdda 0 vmida pda cka nba oka vgna cgm_bias
* wire loads of the power-down and clock lines across the macro
cpda pda 0 20f
ccka cka 0 20f
vtda tdsa 0 {vdd/2-0.75}
vtma tdsa tda 0
xloada tda nba 0 tail_load
cnba nba 0 200f

* case B: power-down held low while vdd ramps from 0 in 10 us, clock and mid-rail follow vdd
vddb vddb 0 pwl(0 0 10u {vdd})
rmidb1 vddb vmidb 20
rmidb2 vmidb 0 20
vpdb pdb 0 0
vcku cku 0 pulse(0 1 0.5u 5n 5n 495n 1u)
bckb cksb 0 v=v(cku)*v(vddb)
rckb cksb ckb 50
xb vddb 0 vmidb pdb ckb nbb okb vgnb cgm_bias
cpdb pdb 0 20f
cckb ckb 0 20f
rtdb1 vddb tdsb 20
rtdb2 tdsb 0 20
vtdb tdsb tdb2 0.75
vtmb tdb2 tdb 0
xloadb tdb nbb 0 tail_load
cnbb nbb 0 200f

.control
save i(vtma) i(vtmb) v(vddb)
tran 2n 25u 0 5n

* final tail current of case A, then the last exit from the 5% band around it. Case B is held
* to case A's current, not its own, so that a servo that never starts in B cannot read as
* settled at its reset level.
let ia = i(vtma)/tail_units
let ib = i(vtmb)/tail_units
meas tran ia_fin avg ia from=24u to=25u
meas tran ib_fin avg ib from=24u to=25u
let ea = abs(ia/ia_fin - 1)
let eb = abs(ib/ia_fin - 1)
meas tran ta_last when ea=0.05 fall=last
meas tran tb_last when eb=0.05 fall=last

* case A from the release of power-down, case B from vdd at 90% of its final value
let t_pd_us = ta_last*1e6 - 1
let t_ramp_us = tb_last*1e6 - 9
let t_start_us = t_pd_us
if t_ramp_us > t_start_us
  let t_start_us = t_ramp_us
end
let i_final_ua = ia_fin*1e6
echo "i_final_ua = $&i_final_ua"
echo "t_pd_us = $&t_pd_us"
echo "t_ramp_us = $&t_ramp_us"
echo "t_start_us = $&t_start_us"
.endc
.end
