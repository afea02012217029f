* Subtraction wave block, x = p - n

.subckt wave_sub vdd vss vmid nb pd p n x

* transconductor
XV vdd vss vmid nb pd p n z x vdta

* port resistors
XR1 z vmid vss rppd w=1u l=76.66u ; port resistor unit, 20 kOhm, 1 um wide for matching
XR2 x vmid vss rppd w=1u l=76.66u ; port resistor unit, 20 kOhm, 1 um wide for matching

* wire loads
XC1 z vss cparasitic C=2f ; z to R1
XC2 x vss cparasitic C=4f ; x to R2 and on to the next block

.ends wave_sub
