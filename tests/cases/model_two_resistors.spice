* Subtraction wave block, x = p - n

.subckt wave_sub vdd vss vmid nb pd p n x

* transconductor
XV vdd vss vmid nb pd p n z x vdta

* port resistors
XR1 z vmid vss rppd w=1u l=76.66u ; port resistor unit, 20 kOhm, 1 um wide for matching
XR2 x vmid vss rppd w=1u l=70u ; port resistor unit, 20 kOhm, 1 um wide for matching

* wire loads, the VDTA cell's own included
* The cell's 1 fF loads on its eight inner nodes can't be reached from here and are left out.
XC1 z vss cparasitic C=7f ; z: 2 fF to R1, 5 fF in the cell
XC2 x vss cparasitic C=9f ; x: 4 fF to R2 and the next block, 5 fF to the cell's edge
XC3 nb vss cparasitic C=2f ; nb: gate line along the cell's eight tail units

.ends wave_sub
