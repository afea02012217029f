# Wave active filter macro

A fourth-order Butterworth anti-alias low-pass for IHP SG13G2, with a 500 kHz cutoff and a
0.5 mA budget, built only from sg13_hv devices. It runs from 3.0 to 3.6 V and from -40 to
125 C, and serves the current-sense path of a power-management chip. The mid-rail reference,
the 1 MHz clock and the 1.2 V logic supply come from outside.

The filter simulates the doubly terminated LC ladder (RS = RL = 1 kOhm, L1, C1, L2, C2) by
wave quantities A = V + IR and B = V - IR. Each ladder element becomes a wave equivalent
built from voltage differencing transconductance amplifiers (VDTAs, gm = 50 uS) with 20 kOhm
rppd port resistors, so that gm*R = 1, and every time constant is a port resistor times a
cap_cmim. A constant-gm bias with a replica servo holds each stage's gain at one. The servo
chops a replica stage's step, integrates its error by charge packets timed from the clock's
rising edge, and samples the result onto the tail line once every two clock periods, so it
does not depend on the clock's duty and holds its state while the clock stops.

```
            +---------------------------- wavefilter ----------------------------+
  in ------>| wave_l1 ==f1==> wave_c1 ==f2==> wave_l2 ==f3==> wave_c2 ==f4==> sfbuf |---> out
            |    ^    <==r1==    ^    <==r2==    ^    <==r3==                  ^  |
            |    |               |               |                             |  |
            |    +------ nb ------+------ nb -----+----------- nb --------------+  |
            |                          cgm_bias (servo)                           |
            |  vddl_detect, lvlshift x3 (bias_en, release, gated clk), dnshift     |
            +---------------------------------------------------------------------+
                 ^ bias_en  ^ release  ^ clk                    | bias_ok
                 |          |          |                        v
            +----------------------- wake_seq (1.2 V logic) -----------------+
  en, clk ->|  synchronisers, 8-cycle wait after bias_ok, release, 4 cycles,  |--> ready
            |  then ready                                                    |
            +----------------------------------------------------------------+
```

## Results

Every block is simulated as transistors. The L1 wave equivalent is drawn, and its extracted
layout stands in the filter; the other blocks are schematics with estimated wire loads. The
figures come from one `bash .ci/run` on a clean clone of commit f626f1f, which took 67 minutes
on 8 cores. Every row is met.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| cutoff (kHz) | 400 to 625 | 500.2 | 418.4 | 604.4 |
| stopband at 2 MHz (dB) | at least 38 | 48.7 | 54.8 | 42.4 |
| shape, 8 mismatch samples (dB) | at most 1.0 | 0.05 to 0.51 | | |
| passband gain at 50 kHz (dB) | -1 to 1 | -0.12 | -0.06 | -0.08 |
| THD, 100 mVpp at 50 kHz (dB) | at most -40 | -44.2 | -43.1 | -47.0 |
| PSRR at 100 kHz (dB) | at least 30 | 35.6 | 36.3 | 33.5 |
| settling to 0.5 mV (us) | at most 20 | 12.6 | 12.6 | 12.6 |
| supply current (uA) | at most 500 at tt | 490.7 | | |
| power-down current (nA) | at most 200 at fast_hot | | | 41.5 |
| loop L1 to C1 gain margin (dB) | at least 6 | 8.5 | 9.0 | 8.1 |
| loop C1 to L2 gain margin (dB) | at least 6 | 7.4 | 7.3 | 7.5 |
| loop L2 to C2 gain margin (dB) | at least 6 | 8.5 | 9.0 | 8.0 |
| servo phase margin (deg) | at least 45 | 65.2 | 52.9 | 62.7 |
| bias start-up (us) | at most 5 | 3.28 | 4.11 | 3.35 |
| model cutoff against the transistors (%), real-number model | at most 3 | 0.18 | 0.18 | 0.21 |
| sequencer bench failures, unknown outputs | 0, 0 | 0, 0 | | |
| sequencer routed setup slack at slow, hold slack at fast (ns), 5% derate | at least 0 | 8.846, 0.116 | | |
| sequencer router violations | 0 | 0 | | |
| L1 transmission, the drawn block alone, extracted (kHz) | 1045 to 1633 | 1342.8 | 1125.0 | 1617.0 |
| passband gain at 10 kHz, 8 mismatch samples (dB), project row | -1 to 1 | -0.49 to 0.87 | | |
| cutoff, clock at 40/60 (kHz), project row | 400 to 625 | 500.2 | 418.4 | 604.5 |
| passband gain, clock at 40/60 (dB), project row | -1 to 1 | 0.05 | 0.00 | 0.17 |
| cutoff, clock at 60/40 (kHz), project row | 400 to 625 | 500.3 | 418.7 | 604.6 |
| passband gain, clock at 60/40 (dB), project row | -1 to 1 | 0.06 | 0.02 | 0.17 |
| ready high with out off its band, clock stopped 10 us (us), project row | at most 0 | 0 | 0 | 0 |
| recovery after the clock stop (us), project row | at most 20 | 0 | 0 | 0 |
| settled output ripple (mVpp), project row | at most 0.5 | 0.138 | 0.103 | 0.180 |
| largest line from 350 kHz to 2 MHz below the 50 kHz fundamental (dB), project row | at least 60 | 66.5 | 72.6 | 62.1 |
| ready after a valid output, vdd ramping (us), project row | at least 0 | 2.95 | 2.93 | 2.95 |
| ready after a valid output, from power-down release (us), project row | at least 0 | 2.95 | 2.92 | 2.95 |
| ready after every tail is within 1% (us), project row | at least 0 | 9.47 | 6.17 | 7.69 |
| ready low during a 0.3 V supply step (us), project row | at most 0 | 0 | 0 | 0 |
| out back within 0.5 mV after the supply step (us), project row | at most 20 | 0.20 | 0.20 | 0.25 |
| bias_ok peak over vddl, project row | at most 1.05 | 1.008 | 1.022 | 1.003 |
| power-down without vddl (nA), project row | at most 200 at fast_hot | | | 21.8 |
| output noise 1 kHz to 1 MHz (uVrms), stretch | at most 250 at tt | 246.5 | | |

signoff marks the filter's rows "met on the schematic" because most blocks are still
schematics. The drawn L1 passes DRC and LVS and is signed off alone (SIGNOFF PASS for the
wave_l1 configuration), and the layout is pictured in doc/wave_l1_layout.png.

At the crossings of the specification's ranges (design runs outside CI) four rows are missed:
THD is -39.3 dB with fast transistors, slow passives, -40 C and 3.6 V; the bias start-up takes
5.5 us with slow transistors and fast passives at 125 C and 5.1 us with slow passives there;
the drawn L1 alone reads 1663.9 kHz with slow transistors, fast passives and -40 C; and with
slow transistors and fast passives at 125 C and 3.0 V, where the servo converges slowest of the
corners run, ready rises before out - vmid is within its 0.5 mV band, so ready_after_settling
fails there while the settling row is met (settled 17.8 us after en, ready at 15.5 us, design
run of 2bfac88). All four are on the pending list, the first two with three recorded attempts
each. At -40 C and 3.6 V with each process at its own passives THD is met: -40.19 dB with fast
transistors and fast passives, only 0.19 dB inside the limit, and -41.74 dB with slow ones.
Settling with slow transistors, slow passives and 125 C is met: 12.7 us, with ready rising 2.8
us after the output is valid.

Not yet built: the cutoff trim, the high-pass output and the servo's lock detector. ready
waits out the sequencer's counts after bias_ok instead, and a project row checks that it rises
only once every saved tail current is within 1% of its final value. The noise is a .noise
estimate with the servo's sampled node held at its settled level, so the sampler's own noise
is not in it.

The datasheet (doc/datasheet.md) gives the pins, the operating conditions, the electrical
characteristics over the corners, the wake-up timing and the main curves.

## Using it

Two commands cover the work. The first builds everything and runs the main job, the ac
bench at the typical corner, which prints the cutoff, stopband, shape and passband gain:

    make all && signoff sim signoff/wavefilter.toml ac --corner tt

The second is the test command that CI runs. It builds from source, runs the project's own
tests, then `signoff run` on every configuration in signoff/, and prints the open items:

    make test

Other targets make the records that are too long for CI, and the datasheet's parts:

| Target | Makes |
|---|---|
| make model-thd, model-spectrum | THD of the real-number model against amplitude and frequency, and its long output spectrum, from the parameters of one model bench run at tt |
| make model-crossings | the model's and the transistors' cutoff at five crossings of the specification's ranges |
| make seq-flow | the sequencer through the stock OpenROAD flow, under build/seq_flow |
| make datasheet plots RUN=... RUN_NAME=... | the datasheet's table of electrical characteristics and its plots, from the run folders of a signoff run |

The project needs `signoff`, the machine's sign-off command, and the tools that it drives
(ngspice with the kit's models, xschem, Icarus Verilog, Magic, KLayout with its Python module, Yosys,
OpenROAD and the OpenROAD flow scripts under /opt/orfs/flow or FLOW_HOME), and Python's
matplotlib for the datasheet's plots, which .ci/run installs with pip when it is missing. A run is signed off only when its
last line is SIGNOFF PASS. SIGNOFF OPEN means that every failure stands on the pending list
(signoff/pending), which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | leaf cells, each an xschem sheet drawn by hand: the VDTA, the servo's bias_core, servo_replica, servo_clock, servo_integrator, servo_lock and servo_sink, the output follower sfbuf, the level shifters lvlshift and dnshift with their shared vddl_detect, and the clock gate |
| spice/ | wave blocks, wave equivalents, the bias cell that joins the servo's sheets, and the top level, hand-written SPICE |
| layout/ | the drawn L1 wave equivalent: wave_l1.tcl, a Magic script that places the kit's devices and draws every wire by coordinates, extblock.py, which adds the resistor marker that Magic leaves out of its GDS, and render.py for the layout picture |
| rtl/ | the wake-up sequencer in SystemVerilog |
| flow/ | wake_seq.sh, which runs the sequencer through the stock OpenROAD flow (config.mk, the SDC, a track file and a report hook) and prints its routed slack and router violations through figures.py |
| benches/ | ngspice benches, one per figure group, post.py for waveform figures, design.toml for the block benches run outside CI, crossings.toml for the crossings of the specification's ranges, and tail_load.inc and tail_load_l1.inc, typed out by tools/tail_load.py |
| tools/ | tail_load.py, which types out the bench loads, layout_rules.py, the project's own measurement of LU.b and the wide-line spacing on a GDS, datasheet.py, which writes the datasheet's table of electrical characteristics from a signoff run, and plots.py for the datasheet's plots |
| tests/ | unit tests of the measurement and report scripts, the sequencer testbench, the planted faults (patches under tests/faults), test cases |
| signoff/ | the configurations (wavefilter, the whole macro; wave_l1, the drawn block alone), the locked limits (copied unchanged) and the pending list |
| doc/ | the datasheet with its plots, the design notes, the design review table and the layout picture |
