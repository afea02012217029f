* Wave equivalent of the series inductor L1, the netlist of the drawn cell
* No wire loads here: the cell is simulated from its extracted layout.
.subckt wave_l1 vdd vss vmid nb pd a b bs fwd refl

* lossy integrator (LIS), tau = L1/(2R): x1 = (a - b)/(1 + s R Cd)
xlis vdd vss vmid nb pd a b z_lis x1 vdta
xlis_rz z_lis vmid vss rppd w=1u l=76.66u ; port resistor unit, 20 kOhm, 1 um wide for matching
xlis_rx x1 vmid vss rppd w=1u l=76.66u ; port resistor unit
xcd x1 vmid cap_cmim w=62.34u l=62.34u ; Cd, square, its bottom plate on vmid

* inverter, bi = -bs
xinv vdd vss vmid nb pd vmid bs z_inv bi vdta
xinv_rz z_inv vmid vss rppd w=1u l=76.66u ; port resistor unit
xinv_rx bi vmid vss rppd w=1u l=76.66u ; port resistor unit
* Dominant pole of the L1 to C1 loop. The inverted backward wave is small in the
* passband, so this cap barely moves the cutoff.
xcdom bi vmid cap_cmim w=20u l=20u

* transmitted wave f1 = x1 - bi = x1 + r1
xsum vdd vss vmid nb pd x1 bi z_sum fwd vdta
xsum_rz z_sum vmid vss rppd w=1u l=76.66u ; port resistor unit
xsum_rx fwd vmid vss rppd w=1u l=76.66u ; port resistor unit

* Reflected wave r0 = a - x1, the power-complementary high-pass. Nothing reads it yet, so
* its tails sit on vss and its parks hold z_refl and refl at vmid, which saves about 32 uA.
xrefl vdd vss vmid vss vdd a x1 z_refl refl vdta
xrefl_rz z_refl vmid vss rppd w=1u l=76.66u ; port resistor unit
xrefl_rx refl vmid vss rppd w=1u l=76.66u ; port resistor unit
.ends wave_l1
