* Wave active filter macro: fourth-order Butterworth low-pass, 500 kHz

* The body brings out, for each delay-free loop, the backward wave (r1, r2, r3) and the
* gate that closes the loop (r1s, r2s, r3s). The macro ties each pair; the loop bench
* opens one pair at a time.
.subckt wavefilter_body vdd vss vddl vmid in out clk bias_en release bias_ok r1 r1s r2 r2s r3 r3s
* logic to vdd; one vddl detector makes every shifter force power-down without vddl
xdet vdd vddl vss present absent vddl_detect
xls_en vdd vddl vss present absent bias_en on pd lvlshift
xls_rel vdd vddl vss present absent release rel relb lvlshift
* the clock is gated on vddl ahead of its shifter, so nothing toggles from vdd in power-down
xgate vddl vss clk bias_en ckg clock_gate
xls_ck vdd vddl vss present absent ckg ckb ck lvlshift
xds_ok vddl vss ok_hv bias_ok dnshift

* bias and gain servo
xbias vdd vss vmid pd ck nb ok_hv vgn cgm_bias

* wave equivalents joined by cross-cascade
xl1 vdd vss vmid nb pd in r1 r1s f1 hp wave_l1
xc1 vdd vss vmid nb pd f1 r2 r2s f2 r1 wave_c1
xl2 vdd vss vmid nb pd f2 r3 r3s f3 r2 wave_l2
xc2 vdd vss vmid nb pd f3 f4 r3 wave_c2

* output follower
xbuf vdd vss vmid vgn pd rel relb f4 out sfbuf
.ends wavefilter_body

.subckt wavefilter vdd vss vddl vmid in out clk bias_en release bias_ok
xbody vdd vss vddl vmid in out clk bias_en release bias_ok r1 r1 r2 r2 r3 r3 wavefilter_body
.ends wavefilter
