# Wave active filter macro

A fourth-order Butterworth anti-alias low-pass for IHP SG13G2, with a 500 kHz cutoff and a
0.5 mA budget, built only from sg13_hv devices. It runs from 3.0 to 3.6 V and from -40 to
125 C, and serves the current-sense path of a power-management chip. The mid-rail reference,
the 1 MHz clock and the 1.2 V logic supply come from outside.

The filter simulates the doubly terminated LC ladder (RS = RL = 1 kOhm, L1, C1, L2, C2) by
wave quantities A = V + IR and B = V - IR. Each ladder element becomes a wave equivalent
built from voltage differencing transconductance amplifiers (VDTAs, gm = 50 uS) with 20 kOhm
rppd port resistors, so that gm*R = 1, and every time constant is a port resistor times a
cap_cmim. A constant-gm bias with a chopped replica servo holds each stage's gain at one.

```
            +---------------------------- wavefilter ----------------------------+
  in ------>| wave_l1 ==f1==> wave_c1 ==f2==> wave_l2 ==f3==> wave_c2 ==f4==> sfbuf |---> out
            |    ^    <==r1==    ^    <==r2==    ^    <==r3==                  ^  |
            |    |               |               |                             |  |
            |    +------ nb ------+------ nb -----+----------- nb --------------+  |
            |                          cgm_bias (servo)                           |
            |  lvlshift x3 (bias_en, release, clk)      dnshift (bias_ok)         |
            +---------------------------------------------------------------------+
                 ^ bias_en  ^ release  ^ clk                    | bias_ok
                 |          |          |                        v
            +----------------------- wake_seq (1.2 V logic) -----------------+
  en, clk ->|  synchronisers, 8-cycle wait after bias_ok, release, ready      |--> ready
            +------------------------------------------------------------------+
```

## Results

RESULTS_TABLE

## Using it

Two commands cover the work. The first builds everything and runs the main job, the ac
bench at the typical corner, which prints the cutoff, stopband, shape and passband gain:

    make all && signoff sim signoff/wavefilter.toml ac --corner tt

The second is the test command that CI runs. It builds from source, runs the project's own
tests, then `signoff run` on every configuration in signoff/, and prints the open items:

    make test

The project needs `signoff`, the machine's sign-off command, and the tools that it drives
(ngspice with the kit's models, xschem, Icarus Verilog). A run is signed off only when its
last line is SIGNOFF PASS. SIGNOFF OPEN means that every failure stands on the pending list
(signoff/pending), which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | leaf cells: a description (.cell) and the xschem schematic that tools/cellgen.py types out from it |
| spice/ | wave blocks, wave equivalents and the top level, hand-written SPICE |
| rtl/ | the wake-up sequencer in SystemVerilog |
| benches/ | ngspice benches, one per figure group, and post.py for waveform figures |
| tests/ | unit tests of post.py, the sequencer testbench, test cases |
| signoff/ | the configuration, the locked limits (copied unchanged) and the pending list |
| doc/ | design notes and the design review table |
