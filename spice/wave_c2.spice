* Wave equivalent of the shunt capacitor C2 into the matched load
.subckt wave_c2 vdd vss vmid nb pd a fwd refl
* lossy integrator, tau = R C2/2; its output is the forward wave f4
xlis vdd vss vmid nb pd a vmid fwd wave_lis side=62.34u
* reflected r3 = y2 - f3
xrefl vdd vss vmid nb pd fwd a refl wave_sub
.ends wave_c2
