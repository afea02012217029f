* Supplies, mid-rail and sequencer levels held for small-signal benches
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid_src 0 {vdd/2}
Rmid vmid_src vmid 10
Ven en_src 0 {vddl}
Ren en_src bias_en 50
Vrel rel_src 0 {vddl}
Rrel rel_src release 50
Vclk clk_src 0 0
Rclk clk_src clk 50
Cout out 0 5p
