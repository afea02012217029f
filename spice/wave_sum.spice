* Summation wave block, x = a + b, from an inverter (xi = -b) and a subtraction

.subckt wave_sum vdd vss vmid nb pd a b x xi
xinv vdd vss vmid nb pd vmid b xi wave_sub
xsub vdd vss vmid nb pd a xi x wave_sub
.ends wave_sum
