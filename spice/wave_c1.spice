* Wave equivalent of the shunt capacitor C1
.subckt wave_c1 vdd vss vmid nb pd a b bs fwd refl
* -r2 ahead of the integrator
xinv vdd vss vmid nb pd vmid b bn wave_sub
* lossy integrator, tau = R C1/2
xlis vdd vss vmid nb pd a bn y1 wave_lis side=96.94u
* reflected r1 = y1 - f1, transmitted f2 = y1 - r2
xrefl vdd vss vmid nb pd y1 a refl wave_sub
xfwd vdd vss vmid nb pd y1 bs fwd wave_sub
.ends wave_c1
