* Wave equivalent of the series inductor L2
.subckt wave_l2 vdd vss vmid nb pd a b bs fwd refl
* lossy integrator, tau = L2/(2R)
xlis vdd vss vmid nb pd a b x2 wave_lis side=96.94u
* reflected r2 = f2 - x2
xrefl vdd vss vmid nb pd a x2 refl wave_sub
* transmitted f3 = x2 + r3, with the L2 to C2 loop's dominant pole
xsum vdd vss vmid nb pd x2 bs fwd bi wave_sum
xcdom bi vmid cap_cmim w=20u l=20u
.ends wave_l2
