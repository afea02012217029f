* Supplies, mid-rail and sequencer levels held for small-signal benches. The clock runs in the
* transient that settles the servo and rests low in the small-signal analyses. The transient
* wakes the filter from power-down at 1 us. The analyses after it hold bias_en high.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid_src 0 {vdd/2}
Rmid vmid_src vmid 10
Ven en_src 0 dc 0 pwl(0 0 1u 0 1.005u {vddl})
Ren en_src bias_en 50
Vrel rel_src 0 {vddl}
Rrel rel_src release 50
* clock duty, the share of the 1 us period that the clock is high
.param duty=0.5
Vclk clk_src 0 dc 0 pulse(0 {vddl} 0.5u 5n 5n {duty*1e-6-5e-9} 1u)
Rclk clk_src clk 50
Cout out 0 5p
