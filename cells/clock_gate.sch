v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {clock_gate: NAND of clk and bias_en on vddl, so the clock shifter rests in power-down} -100 -440 0 0 0.4 0.4 {}
C {iopin.sym} -100 -300 0 1 {name=p1 lab=vddl}
C {iopin.sym} -100 300 0 1 {name=p2 lab=vss}
C {iopin.sym} -100 0 0 1 {name=p3 lab=clk}
C {iopin.sym} -100 120 0 1 {name=p4 lab=bias_en}
C {iopin.sym} 640 -100 0 0 {name=p5 lab=y}
N -100 -300 560 -300 {lab=vddl}
N -100 300 560 300 {lab=vss}
N -100 0 100 0 {lab=clk}
N 100 -200 100 0 {lab=clk}
N 100 0 100 60 {lab=clk}
N 100 -200 180 -200 {lab=clk}
N 100 60 380 60 {lab=clk}
N -100 120 20 120 {lab=bias_en}
C {lab_pin.sym} 20 120 0 1 {name=l1 sig_type=std_logic lab=bias_en}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=Pa model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
N 220 -230 220 -300 {lab=vddl}
N 220 -200 230 -200 {lab=vddl}
N 230 -200 230 -230 {lab=vddl}
N 230 -230 220 -230 {lab=vddl}
N 220 -170 220 -100 {lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=Pb model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
N 420 -230 420 -300 {lab=vddl}
N 420 -200 430 -200 {lab=vddl}
N 430 -200 430 -230 {lab=vddl}
N 430 -230 420 -230 {lab=vddl}
N 380 -200 340 -200 {lab=bias_en}
C {lab_pin.sym} 340 -200 0 0 {name=l2 sig_type=std_logic lab=bias_en}
N 420 -170 420 -100 {lab=y}
N 220 -100 420 -100 {lab=y}
N 420 -100 640 -100 {lab=y}
C {lab_wire.sym} 520 -100 0 0 {name=l3 sig_type=std_logic lab=y}
T {XPa: pulls y up as the clock falls,
sized as the shifter's input PMOS} 240 -280 0 0 0.2 0.2 {}
T {XPb: holds y at vddl
in power-down} 440 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=Na model=sg13_hv_nmos spiceprefix=X w=1.2u l=0.45u ng=1}
N 420 -100 420 30 {lab=y}
N 420 60 430 60 {lab=vss}
N 430 60 430 180 {lab=vss}
N 420 90 420 150 {lab=stack}
C {lab_wire.sym} 420 120 0 0 {name=l4 sig_type=std_logic lab=stack}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 180 0 0 {name=Nb model=sg13_hv_nmos spiceprefix=X w=1.2u l=0.45u ng=1}
N 420 210 420 300 {lab=vss}
N 420 180 430 180 {lab=vss}
N 430 180 430 210 {lab=vss}
N 430 210 420 210 {lab=vss}
N 380 180 340 180 {lab=bias_en}
C {lab_pin.sym} 340 180 0 0 {name=l5 sig_type=std_logic lab=bias_en}
T {XNa, XNb: two in series give the
0.6 um pull-down of the shifter's
own input inverter} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 0 0 0 {name=Cy model=cparasitic C=5f spiceprefix=X}
N 560 -30 560 -100 {lab=y}
N 560 30 560 300 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 150 0 0 {name=Cs model=cparasitic C=1f spiceprefix=X}
N 300 120 420 120 {lab=stack}
N 300 180 300 300 {lab=vss}
T {XCy: line to the
clock shifter} 580 -10 0 0 0.2 0.2 {}
T {XCs: stack node} 200 230 0 0 0.2 0.2 {}
T {Operating point in green: ngspice transients at tt, 27 C, vdd = 3.3 V, vddl = 1.2 V, 1 MHz clock. Power-down levels from the whole filter (pd_current bench),
awake levels from this gate driving the clock shifter alone. Awake, ck rises 2.7 ns after clk and falls 4.9 ns after it (50% crossings).} -100 400 0 0 0.25 0.25 {layer=4}
T {node
clk
bias_en
y
stack} -100 480 0 0 0.2 0.2 {layer=4}
T {power-down
clk high
1.2
0
1.20
0.78} 0 480 0 0 0.2 0.2 {layer=4}
T {power-down
clk low
0
0
1.20
0.57} 120 480 0 0 0.2 0.2 {layer=4}
T {awake
clk high
1.2
1.2
0
0} 240 480 0 0 0.2 0.2 {layer=4}
T {awake
clk low
0
1.2
1.2
0} 360 480 0 0 0.2 0.2 {layer=4}
T {1.20 V in power-down} 440 -140 0 0 0.2 0.2 {layer=4}
