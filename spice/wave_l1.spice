* Wave equivalent of the series inductor L1
.subckt wave_l1 vdd vss vmid nb pd a b bs fwd refl
* lossy integrator, tau = L1/(2R)
xlis vdd vss vmid nb pd a b x1 wave_lis side=62.34u
* transmitted wave f1 = x1 + r1
xsum vdd vss vmid nb pd x1 bs fwd bi wave_sum
* Dominant pole of the L1 to C1 loop. The inverted backward wave is small in the
* passband, so this cap barely moves the cutoff.
xcdom bi vmid cap_cmim w=20u l=20u
* Reflected wave r0, the power-complementary high-pass. Nothing reads it yet, so its
* tails sit on vss and its parks hold z and refl at vmid, which saves about 32 uA.
xrefl vdd vss vmid vss vdd a x1 refl wave_sub
.ends wave_l1
