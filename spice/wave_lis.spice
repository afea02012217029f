* Lossy integration-subtraction wave block, x = (p - n)/(1 + s R2 Cd)

.subckt wave_lis vdd vss vmid nb pd p n x side=63.67u
xsub vdd vss vmid nb pd p n x wave_sub
* Cd, square; its bottom plate sits on vmid
xcd x vmid cap_cmim w={side} l={side}
.ends wave_lis
