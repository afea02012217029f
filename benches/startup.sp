cgm_bias start-up from power-down release and from a supply ramp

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
xa vdda 0 vmida pda cka nba oka cgm_bias
vtda tdsa 0 {vdd/2-0.75}
vtma tdsa tda 0
xta1 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta2 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta3 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta4 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta5 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta6 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta7 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta8 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta9 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta10 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta11 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta12 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta13 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta14 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta15 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta16 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta17 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta18 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta19 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta20 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta21 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta22 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta23 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta24 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta25 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta26 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta27 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta28 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta29 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta30 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta31 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta32 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta33 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta34 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta35 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta36 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta37 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta38 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta39 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta40 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta41 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta42 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta43 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta44 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta45 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta46 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta47 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta48 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta49 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta50 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta51 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta52 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta53 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta54 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta55 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
xta56 tda nba 0 0 sg13_hv_nmos w=1u l=4u ng=1
cnba nba 0 200f

* case B: power-down held low while vdd ramps from 0 in 10 us, clock and mid-rail follow vdd
vddb vddb 0 pwl(0 0 10u {vdd})
rmidb1 vddb vmidb 20
rmidb2 vmidb 0 20
vpdb pdb 0 0
vcku cku 0 pulse(0 1 0.5u 5n 5n 495n 1u)
bckb cksb 0 v=v(cku)*v(vddb)
rckb cksb ckb 50
xb vddb 0 vmidb pdb ckb nbb okb cgm_bias
rtdb1 vddb tdsb 20
rtdb2 tdsb 0 20
vtdb tdsb tdb2 0.75
vtmb tdb2 tdb 0
xtb1 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb2 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb3 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb4 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb5 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb6 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb7 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb8 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb9 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb10 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb11 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb12 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb13 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb14 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb15 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb16 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb17 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb18 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb19 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb20 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb21 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb22 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb23 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb24 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb25 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb26 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb27 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb28 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb29 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb30 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb31 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb32 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb33 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb34 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb35 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb36 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb37 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb38 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb39 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb40 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb41 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb42 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb43 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb44 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb45 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb46 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb47 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb48 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb49 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb50 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb51 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb52 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb53 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb54 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb55 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
xtb56 tdb nbb 0 0 sg13_hv_nmos w=1u l=4u ng=1
cnbb nbb 0 200f

.control
save i(vtma) i(vtmb) v(vddb)
tran 2n 25u 0 5n

* final tail currents, then the last exit from the 5% band around them
let ia = i(vtma)/56
let ib = i(vtmb)/56
meas tran ia_fin avg ia from=24u to=25u
meas tran ib_fin avg ib from=24u to=25u
let ea = abs(ia/ia_fin - 1)
let eb = abs(ib/ib_fin - 1)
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
