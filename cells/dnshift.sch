v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {dnshift: bias_ok down from vdd to vddl} -700 -560 0 0 0.5 0.5 {}
T {input pull-down} -620 -360 0 0 0.3 0.3 {}
T {input inverter on vddl} -320 -360 0 0 0.3 0.3 {}
T {output inverter on vddl} 0 -360 0 0 0.3 0.3 {}
C {iopin.sym} -700 -300 0 1 {name=p1 lab=vddl}
C {iopin.sym} -700 300 0 1 {name=p2 lab=vss}
C {iopin.sym} -700 0 0 1 {name=p3 lab=a}
C {iopin.sym} 440 0 0 0 {name=p4 lab=y}
N -700 -300 300 -300 {lab=vddl}
N -700 300 300 300 {lab=vss}

N -700 0 -260 0 {lab=a}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 140 0 0 {name=Mk model=sg13_hv_nmos spiceprefix=X w=0.3u l=40u ng=1}
N -420 110 -420 0 {lab=a}
N -420 170 -420 300 {lab=vss}
N -420 140 -410 140 {lab=vss}
N -410 140 -410 170 {lab=vss}
N -410 170 -420 170 {lab=vss}
N -460 140 -490 140 {lab=vddl}
C {lab_pin.sym} -490 140 0 0 {name=l1 sig_type=std_logic lab=vddl}
T {XMk: empties an undriven a
within about 1 us, under 0.5 uA
from a driven a} -400 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -600 130 0 0 {name=Ca model=cparasitic C=5f spiceprefix=X}
N -600 0 -600 100 {lab=a}
N -600 160 -600 300 {lab=vss}
T {XCa: input from
the bias cell} -690 200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -220 -100 0 0 {name=Mip model=sg13_hv_pmos spiceprefix=X w=0.3u l=2u ng=1}
N -200 -130 -200 -300 {lab=vddl}
N -200 -100 -190 -100 {lab=vddl}
N -190 -100 -190 -130 {lab=vddl}
N -190 -130 -200 -130 {lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 100 0 0 {name=Min model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u ng=1}
N -200 130 -200 300 {lab=vss}
N -200 100 -190 100 {lab=vss}
N -190 100 -190 130 {lab=vss}
N -190 130 -200 130 {lab=vss}
N -260 -100 -240 -100 {lab=a}
N -260 -100 -260 100 {lab=a}
N -260 100 -240 100 {lab=a}
N -200 -70 -200 70 {lab=n1}
T {XMip: weak, so n1 rises over several ns.
A 0.3 ns edge once lifted y 6% above
vddl through the overlap of XMop and XMon} -180 -240 0 0 0.2 0.2 {}
T {XMin: a swings to vdd, so a
small device is fast enough} -190 200 0 0 0.2 0.2 {}
N -200 0 40 0 {lab=n1}
C {lab_wire.sym} -140 0 0 0 {name=l2 sig_type=std_logic lab=n1}
C {sg13g2_pr/cap_cpara.sym} -20 130 0 0 {name=Cn1 model=cparasitic C=2f spiceprefix=X}
N -20 0 -20 100 {lab=n1}
N -20 160 -20 300 {lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 80 -100 0 0 {name=Mop model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
N 100 -130 100 -300 {lab=vddl}
N 100 -100 110 -100 {lab=vddl}
N 110 -100 110 -130 {lab=vddl}
N 110 -130 100 -130 {lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 100 0 0 {name=Mon model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u ng=1}
N 100 130 100 300 {lab=vss}
N 100 100 110 100 {lab=vss}
N 110 100 110 130 {lab=vss}
N 110 130 100 130 {lab=vss}
N 40 -100 60 -100 {lab=n1}
N 40 -100 40 100 {lab=n1}
N 40 100 60 100 {lab=n1}
N 100 -70 100 70 {lab=y}
N 100 0 440 0 {lab=y}
T {XMop: drives the
sequencer input} 120 -220 0 0 0.2 0.2 {}
T {XMon: minimum length} 120 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 130 0 0 {name=Cy model=cparasitic C=5f spiceprefix=X}
N 300 0 300 100 {lab=y}
N 300 160 300 300 {lab=vss}
T {XCy: output
pin stub} 310 200 0 0 0.2 0.2 {}
T {Operating point in green: ngspice transient of the lvlshift_dev bench at tt, 27 C, vddl = 1.2 V, design run of 9c76604,
a driven to 3.3 V through 1 kOhm, levels read at 5.5 us. y rises 1.43 ns and falls 7.52 ns after a (50% crossings, 10 fF load)} -700 -500 0 0 0.25 0.25 {layer=4}
T {1.2 V} -660 -330 0 0 0.2 0.2 {layer=4}
T {3.300 V} -660 -30 0 0 0.2 0.2 {layer=4}
T {110 nA} -410 40 0 0 0.2 0.2 {layer=4}
T {0 V} -110 -30 0 0 0.2 0.2 {layer=4}
T {1.2 V} 160 -30 0 0 0.2 0.2 {layer=4}
