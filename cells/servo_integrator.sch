v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {servo_integrator: chopped error amplifier, Miller integrator, notch sample and hold, tail line driver} -1100 -880 0 0 0.5 0.5 {}
T {error amplifier pair} -760 -720 0 0 0.3 0.3 {}
T {output steering} -300 -720 0 0 0.3 0.3 {}
T {integrator} 400 -720 0 0 0.3 0.3 {}
T {notch sample and hold} 1000 -720 0 0 0.3 0.3 {}
T {tail line driver} 1560 -720 0 0 0.3 0.3 {}
T {power-down clamps and wire loads} 1680 0 0 0 0.3 0.3 {}
C {iopin.sym} -1100 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1100 640 0 1 {name=p2 lab=vss}
C {iopin.sym} -1100 340 0 1 {name=p3 lab=vgn}
C {iopin.sym} -1100 500 0 1 {name=p4 lab=pd}
C {iopin.sym} -1100 540 0 1 {name=p5 lab=pdb}
C {iopin.sym} -1100 80 0 1 {name=p6 lab=rzs}
C {iopin.sym} -1100 420 0 1 {name=p7 lab=vref}
C {iopin.sym} -1100 -520 0 1 {name=p8 lab=wa}
C {iopin.sym} -1100 -480 0 1 {name=p9 lab=wab}
C {iopin.sym} -1100 -440 0 1 {name=p10 lab=wb}
C {iopin.sym} -1100 -400 0 1 {name=p11 lab=wbb}
C {iopin.sym} -1100 -340 0 1 {name=p12 lab=smp}
C {iopin.sym} -1100 -300 0 1 {name=p13 lab=smpb}
C {iopin.sym} -1100 -240 0 1 {name=p14 lab=ens}
C {iopin.sym} 2200 100 0 0 {name=p15 lab=nb}
N -1100 -640 1620 -640 {lab=vdd}
N -1100 640 1940 640 {lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} -560 -540 0 1 {name=E4 model=sg13_hv_pmos spiceprefix=X w=16u l=2u ng=1}
N -580 -570 -580 -640 {lab=vdd}
N -580 -540 -590 -540 {lab=vdd}
N -590 -540 -590 -570 {lab=vdd}
N -590 -570 -580 -570 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 -540 0 0 {name=E5 model=sg13_hv_pmos spiceprefix=X w=16u l=2u ng=1}
N -220 -570 -220 -640 {lab=vdd}
N -220 -540 -210 -540 {lab=vdd}
N -210 -540 -210 -570 {lab=vdd}
N -210 -570 -220 -570 {lab=vdd}
N -540 -540 -260 -540 {lab=ng}
N -400 -540 -400 -440 {lab=ng}
T {XE4, XE5: mirror, wide enough to keep
ng and the reset level of vh in place} -500 -600 0 0 0.2 0.2 {}
N -580 -510 -580 50 {lab=x1}
N -220 -510 -220 50 {lab=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 80 0 0 {name=E1 model=sg13_hv_nmos spiceprefix=X w=20u l=2u ng=2}
N -580 80 -510 80 {lab=vss}
C {lab_pin.sym} -510 80 0 1 {name=l1 sig_type=std_logic lab=vss}
N -1100 80 -620 80 {lab=rzs}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 80 0 1 {name=E2 model=sg13_hv_nmos spiceprefix=X w=20u l=2u ng=2}
N -220 80 -290 80 {lab=vss}
C {lab_pin.sym} -290 80 0 0 {name=l2 sig_type=std_logic lab=vss}
N -1100 420 -100 420 {lab=vref}
N -100 420 -100 80 {lab=vref}
N -100 80 -180 80 {lab=vref}
T {XE1, XE2: 40 um2 each, the
offset is chopped with the replica} -560 -110 0 0 0.2 0.2 {}
N -580 110 -580 160 {lab=es}
N -660 160 -220 160 {lab=es}
N -220 110 -220 160 {lab=es}
C {lab_wire.sym} -440 160 0 0 {name=l3 sig_type=std_logic lab=es}
C {sg13g2_pr/sg13_hv_nmos.sym} -480 260 0 1 {name=E3A model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1}
N -500 160 -500 230 {lab=es}
N -500 290 -500 640 {lab=vss}
N -500 260 -510 260 {lab=vss}
N -510 260 -510 290 {lab=vss}
N -510 290 -500 290 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 260 0 0 {name=E3B model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1}
N -300 160 -300 230 {lab=es}
N -300 290 -300 640 {lab=vss}
N -300 260 -290 260 {lab=vss}
N -290 260 -290 290 {lab=vss}
N -290 290 -300 290 {lab=vss}
N -460 260 -340 260 {lab=vgn}
N -1100 340 -400 340 {lab=vgn}
N -400 340 -400 260 {lab=vgn}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 260 0 0 {name=E3C model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1}
N -140 160 -140 230 {lab=es}
N -140 290 -140 640 {lab=vss}
N -140 260 -130 260 {lab=vss}
N -130 260 -130 290 {lab=vss}
N -130 290 -140 290 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=E3D model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1}
N 20 160 20 230 {lab=es}
N 20 290 20 640 {lab=vss}
N 20 260 30 260 {lab=vss}
N 30 260 30 290 {lab=vss}
N 30 290 20 290 {lab=vss}
N -220 160 20 160 {lab=es}
N -400 340 -20 340 {lab=vgn}
N -180 260 -180 340 {lab=vgn}
N -20 260 -20 340 {lab=vgn}
T {XE3A-D: copies of XM1, an 8 uA tail,
whose gm keeps the servo error small} 60 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -490 -420 1 1 {name=E6 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N -580 -440 -520 -440 {lab=x1}
N -460 -440 -400 -440 {lab=ng}
N -490 -440 -490 -470 {lab=vdd}
C {lab_pin.sym} -490 -470 0 1 {name=l4 sig_type=std_logic lab=vdd}
N -490 -400 -490 -380 {lab=wb}
C {lab_pin.sym} -490 -380 0 1 {name=l5 sig_type=std_logic lab=wb}
N -400 -440 -20 -440 {lab=ng}
N -20 -440 200 -440 {lab=ng}
C {lab_wire.sym} -300 -440 0 0 {name=l6 sig_type=std_logic lab=ng}
C {sg13g2_pr/sg13_hv_pmos.sym} -130 -340 1 1 {name=E8 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N -220 -360 -160 -360 {lab=x2}
N -100 -360 -100 -440 {lab=ng}
N -130 -360 -130 -390 {lab=vdd}
C {lab_pin.sym} -130 -390 0 1 {name=l7 sig_type=std_logic lab=vdd}
N -130 -320 -130 -300 {lab=wa}
C {lab_pin.sym} -130 -300 0 1 {name=l8 sig_type=std_logic lab=wa}
T {XE6, XE8: x1 and x2 are diodes
outside their own window} -540 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -220 1 1 {name=E9 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N -580 -240 30 -240 {lab=x1}
C {lab_wire.sym} -480 -240 0 0 {name=l9 sig_type=std_logic lab=x1}
N 60 -240 60 -270 {lab=vdd}
C {lab_pin.sym} 60 -270 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 60 -200 60 -180 {lab=wbb}
C {lab_pin.sym} 60 -180 0 1 {name=l11 sig_type=std_logic lab=wbb}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -80 1 1 {name=E7 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N -220 -100 30 -100 {lab=x2}
C {lab_wire.sym} -80 -100 0 0 {name=l12 sig_type=std_logic lab=x2}
N 60 -100 60 -130 {lab=vdd}
C {lab_pin.sym} 60 -130 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 60 -60 60 -40 {lab=wab}
C {lab_pin.sym} 60 -40 0 1 {name=l14 sig_type=std_logic lab=wab}
T {XE9: x1 drives o1
in the sb window} -90 -300 0 0 0.2 0.2 {}
T {XE7: x2 drives o1
in the s window} -90 -170 0 0 0.2 0.2 {}
N 90 -240 150 -240 {lab=o1}
N 90 -100 150 -100 {lab=o1}
N 150 -240 150 20 {lab=o1}

N 200 -440 200 100 {lab=ng}
N 200 100 380 100 {lab=ng}
N 100 20 1000 20 {lab=o1}
C {lab_wire.sym} 300 20 0 0 {name=l15 sig_type=std_logic lab=o1}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -280 0 1 {name=E12 model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1}
N 420 -310 420 -640 {lab=vdd}
N 420 -280 410 -280 {lab=vdd}
N 410 -280 410 -310 {lab=vdd}
N 410 -310 420 -310 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -280 0 0 {name=E13 model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1}
N 640 -310 640 -640 {lab=vdd}
N 640 -280 650 -280 {lab=vdd}
N 650 -280 650 -310 {lab=vdd}
N 650 -310 640 -310 {lab=vdd}
N 460 -280 600 -280 {lab=m2}
C {lab_wire.sym} 570 -280 0 0 {name=l16 sig_type=std_logic lab=m2}
N 520 -280 520 -220 {lab=m2}
N 520 -220 420 -220 {lab=m2}
N 420 -250 420 70 {lab=m2}
N 640 -250 640 70 {lab=o2}
T {XE12, XE13: second
stage mirror} 720 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=E14 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=1}
N 420 100 490 100 {lab=vss}
C {lab_pin.sym} 490 100 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 100 0 1 {name=E15 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=1}
N 640 100 570 100 {lab=vss}
C {lab_pin.sym} 570 100 0 0 {name=l18 sig_type=std_logic lab=vss}
N 740 20 740 100 {lab=o1}
N 740 100 680 100 {lab=o1}
T {XE14, XE15: o1 against the mirror
diode, so every swapped node
sits at one level} 220 150 0 0 0.2 0.2 {}
N 420 130 420 180 {lab=e2}
N 420 180 600 180 {lab=e2}
N 600 180 640 180 {lab=e2}
N 640 130 640 180 {lab=e2}
C {lab_wire.sym} 470 180 0 0 {name=l19 sig_type=std_logic lab=e2}
C {sg13g2_pr/sg13_hv_nmos.sym} 510 280 0 0 {name=E16 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1}
N 530 180 530 250 {lab=e2}
N 530 310 530 640 {lab=vss}
N 530 280 540 280 {lab=vss}
N 540 280 540 310 {lab=vss}
N 540 310 530 310 {lab=vss}
N 490 280 460 280 {lab=vgn}
C {lab_pin.sym} 460 280 0 0 {name=l20 sig_type=std_logic lab=vgn}
T {XE16: copy of XM1,
2 uA tail} 560 330 0 0 0.2 0.2 {}
N 640 -160 1080 -160 {lab=o2}
C {lab_wire.sym} 900 -160 0 0 {name=l21 sig_type=std_logic lab=o2}
C {sg13g2_pr/cap_cmim.sym} 840 -70 2 0 {name=E17 model=cap_cmim spiceprefix=X w=24.5u l=24.5u m=1 hide_texts=true}
N 840 -160 840 -100 {lab=o2}
N 840 -40 840 20 {lab=o1}
T {XE17 cap_cmim
24.5u x 24.5u} 850 -35 0 0 0.2 0.2 {}
T {XE17: 0.9 pF Miller cap, each update
takes out about 60% of the error, so the
tails are within 0.5% 7.5 us after
release at fast_hot (13 us with 1.35 pF)} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -70 2 0 {name=E18 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1000 -160 1000 -100 {lab=o2}
N 1000 -40 1000 20 {lab=o1}
N 1000 -70 970 -70 {lab=vdd}
C {lab_pin.sym} 970 -70 0 0 {name=l22 sig_type=std_logic lab=vdd}
N 1040 -70 1070 -70 {lab=enq}
N 1070 -70 1070 180 {lab=enq}
T {XE18: resets the integrator
until the servo is enabled} 760 110 0 0 0.2 0.2 {}

T {enable latch} 620 140 0 0 0.3 0.3 {}
N 780 200 1300 200 {lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 240 1 1 {name=L2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 840 220 840 200 {lab=vdd}
N 840 260 840 280 {lab=smpb}
C {lab_pin.sym} 840 280 0 1 {name=l51 sig_type=std_logic lab=smpb}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 360 3 1 {name=L1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 840 340 840 320 {lab=smp}
C {lab_pin.sym} 840 320 0 1 {name=l52 sig_type=std_logic lab=smp}
N 840 380 840 470 {lab=vss}
C {lab_pin.sym} 840 470 0 1 {name=l53 sig_type=std_logic lab=vss}
N 790 220 810 220 {lab=ens}
N 790 220 790 380 {lab=ens}
N 790 380 810 380 {lab=ens}
N 760 300 790 300 {lab=ens}
C {lab_pin.sym} 760 300 0 0 {name=l54 sig_type=std_logic lab=ens}
N 870 220 900 220 {lab=el}
N 900 220 900 540 {lab=el}
N 870 380 900 380 {lab=el}
N 900 300 940 300 {lab=el}
C {lab_wire.sym} 920 300 0 0 {name=l55 sig_type=std_logic lab=el}
T {XL1, XL2: ens passes only while smp
is high, between the second window
of a pair and the first of the next} 600 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 980 260 0 0 {name=L5 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1000 230 1000 200 {lab=vdd}
N 1000 260 1010 260 {lab=vdd}
N 1010 260 1010 230 {lab=vdd}
N 1010 230 1000 230 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 260 0 0 {name=L6 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1160 230 1160 200 {lab=vdd}
N 1160 260 1170 260 {lab=vdd}
N 1170 260 1170 230 {lab=vdd}
N 1170 230 1160 230 {lab=vdd}
N 1120 260 1100 260 {lab=pdb}
C {lab_pin.sym} 1100 260 0 0 {name=l56 sig_type=std_logic lab=pdb}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 380 0 0 {name=L3 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 1000 380 1070 380 {lab=vss}
C {lab_pin.sym} 1070 380 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 460 0 0 {name=L4 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 1000 410 1000 430 {lab=lp}
C {lab_wire.sym} 1000 420 0 0 {name=l58 sig_type=std_logic lab=lp}
N 1000 460 1010 460 {lab=vss}
N 1010 460 1010 490 {lab=vss}
N 1010 490 1000 490 {lab=vss}
N 1000 490 1000 510 {lab=vss}
C {lab_pin.sym} 1000 510 0 1 {name=l59 sig_type=std_logic lab=vss}
N 960 460 940 460 {lab=pdb}
C {lab_pin.sym} 940 460 0 0 {name=l60 sig_type=std_logic lab=pdb}
N 940 260 960 260 {lab=el}
N 940 260 940 380 {lab=el}
N 940 380 960 380 {lab=el}
N 1000 290 1000 350 {lab=unq}
N 1160 290 1160 320 {lab=unq}
N 1000 320 1240 320 {lab=unq}
C {lab_wire.sym} 1210 320 0 0 {name=l61 sig_type=std_logic lab=unq}
T {XL3-XL6: NAND
with pdb, reset
in power-down} 1380 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1280 260 0 0 {name=L7 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1300 230 1300 200 {lab=vdd}
N 1300 260 1310 260 {lab=vdd}
N 1310 260 1310 230 {lab=vdd}
N 1310 230 1300 230 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 380 0 0 {name=L8 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1300 380 1310 380 {lab=vss}
N 1310 380 1310 410 {lab=vss}
N 1310 410 1300 410 {lab=vss}
N 1300 410 1300 430 {lab=vss}
C {lab_pin.sym} 1300 430 0 1 {name=l62 sig_type=std_logic lab=vss}
N 1260 260 1240 260 {lab=unq}
N 1240 260 1240 380 {lab=unq}
N 1240 380 1260 380 {lab=unq}
N 1300 290 1300 350 {lab=enq}
N 1300 320 1360 320 {lab=enq}
N 1360 180 1360 540 {lab=enq}
N 1070 180 1360 180 {lab=enq}
C {lab_wire.sym} 1330 180 0 0 {name=l63 sig_type=std_logic lab=enq}

C {sg13g2_pr/sg13_hv_pmos.sym} 1120 480 3 0 {name=L10 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1120 460 1120 400 {lab=vdd}
C {lab_pin.sym} 1120 400 0 1 {name=l64 sig_type=std_logic lab=vdd}
N 1120 500 1120 520 {lab=smp}
C {lab_pin.sym} 1120 520 0 1 {name=l65 sig_type=std_logic lab=smp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 600 1 0 {name=L9 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1120 580 1120 560 {lab=smpb}
C {lab_pin.sym} 1120 560 0 1 {name=l66 sig_type=std_logic lab=smpb}
N 1120 620 1120 640 {lab=vss}
N 1060 460 1090 460 {lab=el}
N 1060 460 1060 620 {lab=el}
N 1060 620 1090 620 {lab=el}
N 900 540 1060 540 {lab=el}
N 1150 460 1180 460 {lab=enq}
N 1180 460 1180 620 {lab=enq}
N 1150 620 1180 620 {lab=enq}
N 1180 540 1360 540 {lab=enq}
T {XL9, XL10: hold el
outside the sample} 1200 580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1110 -520 1 1 {name=H11 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1110 -380 3 1 {name=H10 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1040 -400 1040 -160 {lab=o2}
N 1060 -540 1080 -540 {lab=ng}
N 1060 -540 1060 -360 {lab=ng}
N 1060 -360 1080 -360 {lab=ng}
N 1030 -450 1060 -450 {lab=ng}
C {lab_pin.sym} 1030 -450 0 0 {name=l49 sig_type=std_logic lab=ng}
N 1140 -540 1170 -540 {lab=vh}
N 1170 -540 1170 -160 {lab=vh}
N 1140 -360 1170 -360 {lab=vh}
N 1110 -540 1110 -570 {lab=vdd}
C {lab_pin.sym} 1110 -570 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 1110 -500 1110 -480 {lab=enq}
C {lab_pin.sym} 1110 -480 0 1 {name=l25 sig_type=std_logic lab=enq}
N 1110 -400 1110 -420 {lab=unq}
C {lab_pin.sym} 1110 -420 0 1 {name=l26 sig_type=std_logic lab=unq}
N 1110 -360 1110 -330 {lab=vss}
C {lab_pin.sym} 1110 -330 0 1 {name=l27 sig_type=std_logic lab=vss}
T {XH10, XH11: tie vh to the mirror diode while the
integrator is reset, which is the level o2 then holds,
and the diode charges XH3 within 0.1 us} 720 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1110 -140 1 1 {name=H1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
N 1110 -160 1110 -190 {lab=vdd}
C {lab_pin.sym} 1110 -190 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 1110 -120 1110 -100 {lab=smpb}
C {lab_pin.sym} 1110 -100 0 1 {name=l29 sig_type=std_logic lab=smpb}
N 1140 -160 1540 -160 {lab=vh}
C {lab_wire.sym} 1410 -160 0 0 {name=l30 sig_type=std_logic lab=vh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -80 1 1 {name=H2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1210 -100 1210 -160 {lab=vh}
N 1270 -100 1270 -160 {lab=vh}
N 1240 -100 1240 -130 {lab=vdd}
C {lab_pin.sym} 1240 -130 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 1240 -60 1240 -40 {lab=smp}
C {lab_pin.sym} 1240 -40 0 1 {name=l32 sig_type=std_logic lab=smp}
T {XH1: samples o2 once every two periods
while the integrator holds, o2 sits
too high for an NMOS switch} 1100 50 0 0 0.2 0.2 {}
T {XH2: half-size dummy takes back
the charge XH1 releases as it opens} 1100 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 -320 2 0 {name=H3 model=cap_cmim spiceprefix=X w=36.5u l=36.5u m=1 hide_texts=true}
N 1340 -350 1340 -640 {lab=vdd}
N 1340 -290 1340 -160 {lab=vh}
T {XH3
cap_cmim
36.5u x 36.5u} 1200 -400 0 0 0.2 0.2 {}
T {XH3: 2 pF to vdd,
vh rides on vdd and
the kick stays small} 1190 -280 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1620 -540 0 0 {name=T2 model=rppd spiceprefix=X w=0.5u l=38.65u body=vss value=20.0k}
N 1620 -570 1620 -640 {lab=vdd}
N 1620 -510 1620 -390 {lab=ts}
C {lab_wire.sym} 1620 -440 0 0 {name=l33 sig_type=std_logic lab=ts}
T {XT2: 20 kOhm sets
the servo gain} 1770 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -360 0 0 {name=T1 model=sg13_hv_pmos spiceprefix=X w=64u l=2u ng=4}
N 1620 -360 1700 -360 {lab=vdd}
C {lab_pin.sym} 1700 -360 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 1540 -160 1540 -360 {lab=vh}
N 1540 -360 1580 -360 {lab=vh}
T {XT1: trim, 64u x 2u: at the reset
level of vh the tails are at 93%
(slow_cold), 103% (tt) and 106%
(fast_hot) of their locked current} 1660 -290 0 0 0.2 0.2 {}
N 1620 -330 1620 250 {lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 280 0 0 {name=T3 model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1}
N 1620 310 1620 640 {lab=vss}
N 1620 280 1630 280 {lab=vss}
N 1630 280 1630 310 {lab=vss}
N 1630 310 1620 310 {lab=vss}
N 1580 280 1560 280 {lab=nb}
N 1560 280 1560 200 {lab=nb}
N 1560 200 1620 200 {lab=nb}
T {XT3: diode, 1 um against
the 1.08 um tail units} 1440 330 0 0 0.2 0.2 {}
N 1620 100 2200 100 {lab=nb}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 280 0 0 {name=P3 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1}
N 1820 100 1820 250 {lab=nb}
N 1820 310 1820 640 {lab=vss}
N 1820 280 1830 280 {lab=vss}
N 1830 280 1830 310 {lab=vss}
N 1830 310 1820 310 {lab=vss}
N 1780 280 1750 280 {lab=pd}
C {lab_pin.sym} 1750 280 0 0 {name=l35 sig_type=std_logic lab=pd}
T {XP3: every
tail off} 1840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1940 200 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
N 1940 100 1940 170 {lab=nb}
N 1940 230 1940 640 {lab=vss}
T {tail line
in the cell} 1960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -320 0 0 {name=P4 model=sg13_hv_pmos spiceprefix=X w=0.5u l=5u ng=1}
N 1480 -350 1480 -640 {lab=vdd}
N 1480 -290 1480 -160 {lab=vh}
N 1480 -320 1490 -320 {lab=vdd}
N 1490 -320 1490 -350 {lab=vdd}
N 1490 -350 1480 -350 {lab=vdd}
N 1440 -320 1410 -320 {lab=pdb}
C {lab_pin.sym} 1410 -320 0 0 {name=l36 sig_type=std_logic lab=pdb}
T {XP4: trim off; 5 um keeps its
leakage onto the held vh small} 1400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -60 0 1 {name=P5 model=sg13_hv_pmos spiceprefix=X w=0.5u l=5u ng=1}
N 700 -90 700 -640 {lab=vdd}
N 700 -30 700 20 {lab=o1}
N 700 -60 690 -60 {lab=vdd}
N 690 -60 690 -90 {lab=vdd}
N 690 -90 700 -90 {lab=vdd}
N 740 -60 770 -60 {lab=pdb}
C {lab_pin.sym} 770 -60 0 1 {name=l37 sig_type=std_logic lab=pdb}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -540 0 0 {name=P6 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 180 -570 180 -640 {lab=vdd}
N 180 -510 180 -440 {lab=ng}
N 180 -540 190 -540 {lab=vdd}
N 190 -540 190 -570 {lab=vdd}
N 190 -570 180 -570 {lab=vdd}
N 140 -540 110 -540 {lab=pdb}
C {lab_pin.sym} 110 -540 0 0 {name=l38 sig_type=std_logic lab=pdb}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -340 0 0 {name=P10 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 320 -370 320 -640 {lab=vdd}
N 320 -310 320 -190 {lab=m2}
N 320 -190 420 -190 {lab=m2}
N 320 -340 330 -340 {lab=vdd}
N 330 -340 330 -370 {lab=vdd}
N 330 -370 320 -370 {lab=vdd}
N 280 -340 260 -340 {lab=pdb}
C {lab_pin.sym} 260 -340 0 0 {name=l39 sig_type=std_logic lab=pdb}
T {XP5, XP6, XP10: pull o1, ng and m2
to vdd in power-down; XP5 is 5 um
long for the same reason as XP4} 40 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -660 -100 0 0 {name=CP19 model=cparasitic C=2f spiceprefix=X}
N -660 -160 -580 -160 {lab=x1}
N -660 -160 -660 -130 {lab=x1}
N -660 -70 -660 -50 {lab=vss}
C {lab_pin.sym} -660 -50 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -300 -10 0 0 {name=CP20 model=cparasitic C=2f spiceprefix=X}
N -300 -70 -220 -70 {lab=x2}
N -300 -70 -300 -40 {lab=x2}
N -300 20 -300 40 {lab=vss}
C {lab_pin.sym} -300 40 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -20 -410 0 0 {name=CP21 model=cparasitic C=2f spiceprefix=X}
N -20 -380 -20 -360 {lab=vss}
C {lab_pin.sym} -20 -360 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 50 0 0 {name=CP22 model=cparasitic C=2f spiceprefix=X}
N 100 80 100 100 {lab=vss}
C {lab_pin.sym} 100 100 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 -370 0 0 {name=CP23 model=cparasitic C=3f spiceprefix=X}
N 980 -400 1040 -400 {lab=o2}
N 980 -340 980 -320 {lab=vss}
C {lab_pin.sym} 980 -320 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 -130 0 0 {name=CP24 model=cparasitic C=3f spiceprefix=X}
N 1340 -100 1340 -80 {lab=vss}
C {lab_pin.sym} 1340 -80 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -660 220 0 0 {name=CP29 model=cparasitic C=1f spiceprefix=X}
N -660 160 -660 190 {lab=es}
N -660 250 -660 270 {lab=vss}
C {lab_pin.sym} -660 270 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 210 0 0 {name=CP30 model=cparasitic C=1f spiceprefix=X}
N 600 240 600 260 {lab=vss}
C {lab_pin.sym} 600 260 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 -130 0 0 {name=CP31 model=cparasitic C=1f spiceprefix=X}
N 420 -160 480 -160 {lab=m2}
N 480 -100 480 -80 {lab=vss}
C {lab_pin.sym} 480 -80 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Operating point in green: ngspice transient of the whole bias cell at tt, 27 C, vdd = 3.3 V, 1 MHz clock at 50% duty, servo locked, read at 29.2 us (phase sb, after its window, sampler closed)} -1100 -810 0 0 0.25 0.25 {layer=4}
T {o2 and vh are given as held levels. o2 steps by about 42 mV in each window, down in the s window and up in the sb window, and vh comes back to its held level within 0.01 mV after every sample} -1100 -775 0 0 0.25 0.25 {layer=4}
T {3.3 V} -1080 -262 0 0 0.2 0.2 {layer=4}
T {0.632 V} -1000 315 0 0 0.2 0.2 {layer=4}
T {1.682 V} -1000 55 0 0 0.2 0.2 {layer=4}
T {1.677 V} -1000 395 0 0 0.2 0.2 {layer=4}
T {0 V} -1080 478 0 0 0.2 0.2 {layer=4}
T {3.3 V} -1080 518 0 0 0.2 0.2 {layer=4}
T {3.80 uA each} -500 -578 0 0 0.2 0.2 {layer=4}
T {2.482 V} -400 -265 0 0 0.2 0.2 {layer=4}
T {2.487 V} -200 -125 0 0 0.2 0.2 {layer=4}
T {2.485 V} -260 -465 0 0 0.2 0.2 {layer=4}
T {0.817 V} -420 135 0 0 0.2 0.2 {layer=4}
T {3.95 uA} -570 10 0 0 0.2 0.2 {layer=4}
T {3.65 uA} -210 10 0 0 0.2 0.2 {layer=4}
T {1.90 uA each} 60 510 0 0 0.2 0.2 {layer=4}
T {2.484 V} 330 -5 0 0 0.2 0.2 {layer=4}
T {2.486 V, 2.445 V
after the s window} 860 -215 0 0 0.2 0.2 {layer=4}
T {2.476 V} 530 -305 0 0 0.2 0.2 {layer=4}
T {1.05 uA each} 720 -345 0 0 0.2 0.2 {layer=4}
T {1.05 uA each} 220 205 0 0 0.2 0.2 {layer=4}
T {1.505 V} 495 155 0 0 0.2 0.2 {layer=4}
T {2.09 uA} 560 375 0 0 0.2 0.2 {layer=4}
T {2.486 V} 1425 -185 0 0 0.2 0.2 {layer=4}
T {3.225 V, 75 mV
across XT2} 1630 -470 0 0 0.2 0.2 {layer=4}
T {3.80 uA} 1630 -100 0 0 0.2 0.2 {layer=4}
T {1.169 V} 2050 75 0 0 0.2 0.2 {layer=4}
T {el 3.3 V, lp 0 V, unq 0 V, enq 3.3 V} 600 520 0 0 0.2 0.2 {layer=4}
T {off} 1840 330 0 0 0.2 0.2 {layer=4}
T {off} 1400 -380 0 0 0.2 0.2 {layer=4}
