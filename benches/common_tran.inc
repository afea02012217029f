* Mid-rail, logic supply, clock and the sequencer for transient benches
Vmid vmid_src 0 {vdd/2}
Rmid vmid_src vmid 10
Vddl vddl 0 {vddl}
Vclk clk_src 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 50
* pad and wire loads of the logic inputs
Cclk clk 0 100f
Cen en 0 100f
Cout out 0 5p

.include $ROOT/benches/seq.inc
