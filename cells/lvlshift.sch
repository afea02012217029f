v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {lvlshift: vddl logic up to vdd, held in power-down while vddl is absent} -900 -920 0 0 0.5 0.5 {}
T {input inverter on vddl} -760 -780 0 0 0.3 0.3 {}
T {latch} -120 -780 0 0 0.3 0.3 {}
T {output inverters} 520 -780 0 0 0.3 0.3 {}
C {iopin.sym} -900 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 -620 0 1 {name=p2 lab=vddl}
C {iopin.sym} -900 500 0 1 {name=p3 lab=vss}
C {iopin.sym} -900 340 0 1 {name=p4 lab=present}
C {iopin.sym} -900 400 0 1 {name=p5 lab=absent}
C {iopin.sym} -900 250 0 1 {name=p6 lab=a}
C {iopin.sym} 1000 -100 0 0 {name=p7 lab=y}
C {iopin.sym} 1000 -600 0 0 {name=p8 lab=yb}
N -900 -700 900 -700 {lab=vdd}
N -900 -620 -560 -620 {lab=vddl}
N -900 500 900 500 {lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} -620 -300 0 0 {name=Mia model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
N -600 -330 -600 -620 {lab=vddl}
N -600 -300 -590 -300 {lab=vddl}
N -590 -300 -590 -330 {lab=vddl}
N -590 -330 -600 -330 {lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 100 0 0 {name=Mib model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u ng=1}
N -600 130 -600 500 {lab=vss}
N -600 100 -590 100 {lab=vss}
N -590 100 -590 130 {lab=vss}
N -590 130 -600 130 {lab=vss}
N -640 -300 -680 -300 {lab=a}
N -680 -300 -680 250 {lab=a}
N -640 100 -680 100 {lab=a}
N -900 250 160 250 {lab=a}
N -600 -270 -600 70 {lab=ab}
N -600 -100 -240 -100 {lab=ab}
C {lab_wire.sym} -400 -100 0 0 {name=l1 sig_type=std_logic lab=ab}
T {XMia: drives only the gate of XMpb,
so 1.08 V of gate drive is enough} -560 -420 0 0 0.2 0.2 {}
T {XMib: minimum length
for speed} -560 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -480 -70 0 0 {name=Cab model=cparasitic C=2f spiceprefix=X}
N -480 -40 -480 -20 {lab=vss}
C {lab_pin.sym} -480 -20 0 1 {name=l2 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} -180 -400 0 1 {name=Mla model=sg13_hv_pmos spiceprefix=X w=0.3u l=2u ng=1}
N -200 -430 -200 -700 {lab=vdd}
N -200 -400 -210 -400 {lab=vdd}
N -210 -400 -210 -430 {lab=vdd}
N -210 -430 -200 -430 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -400 0 0 {name=Mlb model=sg13_hv_pmos spiceprefix=X w=0.3u l=2u ng=1}
N 200 -430 200 -700 {lab=vdd}
N 200 -400 210 -400 {lab=vdd}
N 210 -400 210 -430 {lab=vdd}
N 210 -430 200 -430 {lab=vdd}
N -160 -400 -100 -400 {lab=qb}
N -100 -400 -100 -250 {lab=qb}
N -100 -250 200 -250 {lab=qb}
N 160 -400 100 -400 {lab=q}
N 100 -400 100 -300 {lab=q}
N 100 -300 -200 -300 {lab=q}
T {XMla, XMlb: long and narrow,
so that 1.08 V of NMOS drive wins} -60 -500 0 0 0.2 0.2 {}

N -200 -370 -200 -130 {lab=q}
C {lab_wire.sym} -200 -170 3 0 {name=l3 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 -100 0 0 {name=Mpb model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1}
N -200 -70 -200 500 {lab=vss}
N -200 -100 -190 -100 {lab=vss}
N -190 -100 -190 -70 {lab=vss}
N -190 -70 -200 -70 {lab=vss}
T {XMpb: as XMpa,
for a symmetric trip} -180 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -100 0 0 {name=Mfb model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u ng=1}
N 0 -70 0 500 {lab=vss}
N 0 -100 10 -100 {lab=vss}
N 10 -100 10 -70 {lab=vss}
N 10 -70 0 -70 {lab=vss}
N 0 -130 0 -200 {lab=q}
N 0 -200 -200 -200 {lab=q}
N -40 -100 -70 -100 {lab=absent}
C {lab_pin.sym} -70 -100 0 0 {name=l4 sig_type=std_logic lab=absent}
T {XMfb: forces q low
while vddl is absent} 20 -30 0 0 0.2 0.2 {}

N 200 -370 200 220 {lab=qb}
C {lab_wire.sym} 200 30 3 0 {name=l5 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 250 0 0 {name=Mpa model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1}
N 200 250 210 250 {lab=vss}
N 210 250 210 350 {lab=vss}
N 200 280 200 320 {lab=sa}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 350 0 0 {name=Msa model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1}
N 200 380 200 500 {lab=vss}
N 200 350 210 350 {lab=vss}
N 210 350 210 380 {lab=vss}
N 210 380 200 380 {lab=vss}
N 160 350 130 350 {lab=present}
C {lab_pin.sym} 130 350 0 0 {name=l7 sig_type=std_logic lab=present}
C {lab_wire.sym} 200 320 3 0 {name=l8 sig_type=std_logic lab=sa}
C {sg13g2_pr/cap_cpara.sym} 170 300 1 0 {name=Csa model=cparasitic C=1f spiceprefix=X hide_texts=true}
C {lab_pin.sym} 140 300 0 0 {name=l9 sig_type=std_logic lab=vss}
T {XMpa: 2 um at 1.08 V of gate
drive overpowers the latch
PMOS at slow_cold} 20 140 0 0 0.2 0.2 {}
T {XMsa: cuts the a side while vddl
is absent. Its gate sits at vdd,
so it adds little drop} 20 410 0 0 0.2 0.2 {}

N -200 -340 -300 -340 {lab=q}
N -300 -340 -300 -560 {lab=q}
N -300 -560 440 -560 {lab=q}
N 440 -560 440 50 {lab=q}
C {sg13g2_pr/cap_cpara.sym} -330 -450 1 0 {name=Cq model=cparasitic C=3f spiceprefix=X hide_texts=true}
C {lab_pin.sym} -360 -450 0 0 {name=l10 sig_type=std_logic lab=vss}
N 200 100 380 100 {lab=qb}
N 380 100 380 420 {lab=qb}
N 380 420 680 420 {lab=qb}
N 680 420 680 -250 {lab=qb}
C {sg13g2_pr/cap_cpara.sym} 300 130 0 0 {name=Cqb model=cparasitic C=3f spiceprefix=X hide_texts=true}
N 300 160 300 180 {lab=vss}
C {lab_pin.sym} 300 180 0 1 {name=l11 sig_type=std_logic lab=vss}
T {XCq, XCqb: 3 fF on the latch
nodes, XCsa: 1 fF on sa} -440 -520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 480 -250 0 0 {name=Mza model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1}
N 500 -280 500 -700 {lab=vdd}
N 500 -250 510 -250 {lab=vdd}
N 510 -250 510 -280 {lab=vdd}
N 510 -280 500 -280 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 50 0 0 {name=Mzb model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 500 80 500 500 {lab=vss}
N 500 50 510 50 {lab=vss}
N 510 50 510 80 {lab=vss}
N 510 80 500 80 {lab=vss}
N 460 -250 440 -250 {lab=q}
N 460 50 440 50 {lab=q}
N 500 -220 500 20 {lab=yb}
N 500 -100 600 -100 {lab=yb}
N 600 -100 600 -600 {lab=yb}
N 600 -600 1000 -600 {lab=yb}
C {sg13g2_pr/cap_cpara.sym} 820 -570 0 0 {name=Cyb model=cparasitic C=5f spiceprefix=X}
N 820 -540 820 -520 {lab=vss}
C {lab_pin.sym} 820 -520 0 1 {name=l12 sig_type=std_logic lab=vss}
T {XMza, XMzb: as
XMya, XMyb} 520 120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 720 -250 0 0 {name=Mya model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1}
N 740 -280 740 -700 {lab=vdd}
N 740 -250 750 -250 {lab=vdd}
N 750 -250 750 -280 {lab=vdd}
N 750 -280 740 -280 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 50 0 0 {name=Myb model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 740 80 740 500 {lab=vss}
N 740 50 750 50 {lab=vss}
N 750 50 750 80 {lab=vss}
N 750 80 740 80 {lab=vss}
N 700 -250 680 -250 {lab=qb}
N 700 50 680 50 {lab=qb}
N 740 -220 740 20 {lab=y}
N 740 -100 1000 -100 {lab=y}
C {sg13g2_pr/cap_cpara.sym} 880 -70 0 0 {name=Cy model=cparasitic C=5f spiceprefix=X}
N 880 -40 880 -20 {lab=vss}
C {lab_pin.sym} 880 -20 0 1 {name=l13 sig_type=std_logic lab=vss}
T {XMya: drives the switch
gates of a whole filter net} 770 -360 0 0 0.2 0.2 {}
T {XMyb: half the PMOS width
for a centred trip} 770 120 0 0 0.2 0.2 {}
T {XCy, XCyb: output pin stubs} 770 -480 0 0 0.2 0.2 {}
T {Operating point in green: ngspice transient of the lvlshift_dev bench at tt, 27 C, vdd = 3.3 V, vddl = 1.2 V, design run of 9c76604,
a high, levels read at 13 us. The shifter alone draws 74 pA from vdd. y rises 2.64 ns and falls 5.18 ns after a (50% crossings, 200 fF load),
and 1.13 us after vddl is lost y is low with ten shifters on one vddl_detect} -900 -870 0 0 0.25 0.25 {layer=4}
T {3.3 V} -860 -730 0 0 0.2 0.2 {layer=4}
T {1.2 V} -860 -650 0 0 0.2 0.2 {layer=4}
T {1.2 V} -860 220 0 0 0.2 0.2 {layer=4}
T {3.3 V} -860 310 0 0 0.2 0.2 {layer=4}
T {0 V} -860 370 0 0 0.2 0.2 {layer=4}
T {0 V} -560 -130 0 0 0.2 0.2 {layer=4}
T {3.3 V} -280 -590 0 0 0.2 0.2 {layer=4}
T {0 V} 210 -170 0 0 0.2 0.2 {layer=4}
T {0 V} 222 296 0 0 0.2 0.2 {layer=4}
T {0 V} 640 -630 0 0 0.2 0.2 {layer=4}
T {3.3 V} 800 -130 0 0 0.2 0.2 {layer=4}
