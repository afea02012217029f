v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {servo_clock: clock gate, divide by two, settling and window delays, window and sample pulses} -200 -800 0 0 0.5 0.5 {}
T {clock gate} 0 -680 0 0 0.3 0.3 {}
T {divide by two} 640 -680 0 0 0.3 0.3 {}
T {each chopper phase lasts one whole clock period at any duty} 640 -640 0 0 0.2 0.2 {}
T {delay bias} 2080 -680 0 0 0.3 0.3 {}
T {settling delay after each rising edge} 2340 -680 0 0 0.3 0.3 {}
T {window delay} 2920 -680 0 0 0.3 0.3 {}
T {window in phase s} 3700 -680 0 0 0.3 0.3 {}
T {window in phase sb} 4500 -680 0 0 0.3 0.3 {}
T {sample pulse} 5320 -680 0 0 0.3 0.3 {}
T {the low half of the clock in phase sb, after the window and away from every delay edge} 5320 -640 0 0 0.2 0.2 {}
T {wire loads} 5930 330 0 0 0.3 0.3 {}
C {iopin.sym} -200 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 560 0 1 {name=p2 lab=vss}
C {iopin.sym} -200 200 0 1 {name=p3 lab=pd}
C {iopin.sym} -200 260 0 1 {name=p4 lab=pdb}
C {iopin.sym} -200 320 0 1 {name=p5 lab=vpb}
C {iopin.sym} -200 -100 0 1 {name=p6 lab=ck}
C {iopin.sym} 6800 -300 0 0 {name=p7 lab=s}
C {iopin.sym} 6800 -240 0 0 {name=p8 lab=sb}
C {iopin.sym} 6800 -180 0 0 {name=p9 lab=wa}
C {iopin.sym} 6800 -120 0 0 {name=p10 lab=wab}
C {iopin.sym} 6800 -60 0 0 {name=p11 lab=wb}
C {iopin.sym} 6800 0 0 0 {name=p12 lab=wbb}
C {iopin.sym} 6800 60 0 0 {name=p13 lab=smp}
C {iopin.sym} 6800 120 0 0 {name=p14 lab=smpb}
N -200 -560 6720 -560 {lab=vdd}
N -200 560 6720 560 {lab=vss}
N -200 -100 40 -100 {lab=ck}
N 40 -460 40 -100 {lab=ck}
N 40 -100 40 460 {lab=ck}
N 40 -460 80 -460 {lab=ck}
N 40 460 80 460 {lab=ck}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -460 0 0 {name=G1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
N 120 -490 120 -560 {lab=vdd}
N 120 -460 130 -460 {lab=vdd}
N 130 -460 130 -490 {lab=vdd}
N 130 -490 120 -490 {lab=vdd}
N 120 -430 120 -370 {lab=gm}
C {lab_wire.sym} 120 -400 0 0 {name=l1 sig_type=std_logic lab=gm}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -340 0 0 {name=G2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
N 120 -340 130 -340 {lab=vdd}
N 130 -340 130 -460 {lab=vdd}
N 80 -340 0 -340 {lab=pd}
C {lab_pin.sym} 0 -340 0 0 {name=l2 sig_type=std_logic lab=pd}
N 120 -310 120 -100 {lab=ckn}
N 120 -100 120 380 {lab=ckn}
N 120 380 120 430 {lab=ckn}
N 120 380 320 380 {lab=ckn}
N 320 380 320 430 {lab=ckn}
N 120 -100 440 -100 {lab=ckn}
C {lab_wire.sym} 220 -100 0 0 {name=l3 sig_type=std_logic lab=ckn}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 460 0 0 {name=G3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 120 490 120 560 {lab=vss}
N 120 460 130 460 {lab=vss}
N 130 460 130 490 {lab=vss}
N 130 490 120 490 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 460 0 0 {name=G4 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 320 490 320 560 {lab=vss}
N 320 460 330 460 {lab=vss}
N 330 460 330 490 {lab=vss}
N 330 490 320 490 {lab=vss}
N 280 460 250 460 {lab=pd}
C {lab_pin.sym} 250 460 0 0 {name=l4 sig_type=std_logic lab=pd}
T {XG1-XG4: NOR of ck and pd,
stops the clock in power-down} 140 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -460 0 0 {name=G5 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
N 500 -490 500 -560 {lab=vdd}
N 500 -460 510 -460 {lab=vdd}
N 510 -460 510 -490 {lab=vdd}
N 510 -490 500 -490 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 460 0 0 {name=G6 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 500 490 500 560 {lab=vss}
N 500 460 510 460 {lab=vss}
N 510 460 510 490 {lab=vss}
N 510 490 500 490 {lab=vss}
N 460 -460 440 -460 {lab=ckn}
N 440 -460 440 -100 {lab=ckn}
N 440 -100 440 460 {lab=ckn}
N 440 460 460 460 {lab=ckn}
N 500 -430 500 -100 {lab=ckp}
N 500 -100 500 430 {lab=ckp}
N 500 -100 540 -100 {lab=ckp}
C {lab_pin.sym} 540 -100 0 1 {name=l5 sig_type=std_logic lab=ckp}
T {XG5, XG6: logic} 520 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -160 1 1 {name=V2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -40 3 1 {name=V1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 730 -180 700 -180 {lab=sb}
N 700 -180 700 -100 {lab=sb}
N 700 -100 700 -20 {lab=sb}
N 700 -20 730 -20 {lab=sb}
N 700 -100 640 -100 {lab=sb}
C {lab_pin.sym} 640 -100 0 0 {name=l6 sig_type=std_logic lab=sb}
N 790 -180 820 -180 {lab=ma}
N 820 -180 820 -100 {lab=ma}
N 820 -100 820 -20 {lab=ma}
N 820 -20 790 -20 {lab=ma}
N 760 -140 760 -120 {lab=ckp}
C {lab_pin.sym} 760 -120 0 1 {name=l7 sig_type=std_logic lab=ckp}
N 760 -60 760 -80 {lab=ckn}
C {lab_pin.sym} 760 -80 0 1 {name=l8 sig_type=std_logic lab=ckn}
N 760 -180 760 -270 {lab=vdd}
C {lab_pin.sym} 760 -270 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 760 -20 760 70 {lab=vss}
C {lab_pin.sym} 760 70 0 1 {name=l10 sig_type=std_logic lab=vss}
T {XV1, XV2: master follows
sb while ckp is low} 600 -380 0 0 0.2 0.2 {}
N 820 -100 900 -100 {lab=ma}
C {lab_wire.sym} 860 -100 0 0 {name=l11 sig_type=std_logic lab=ma}
N 900 -460 920 -460 {lab=ma}
N 900 -460 900 -100 {lab=ma}
N 900 -100 900 160 {lab=ma}
N 900 160 900 460 {lab=ma}
N 900 460 920 460 {lab=ma}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -460 0 0 {name=V3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
N 960 -490 960 -560 {lab=vdd}
N 960 -460 970 -460 {lab=vdd}
N 970 -460 970 -490 {lab=vdd}
N 970 -490 960 -490 {lab=vdd}
N 960 -430 960 -370 {lab=mp}
C {lab_wire.sym} 960 -400 0 0 {name=l12 sig_type=std_logic lab=mp}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -340 0 0 {name=V4 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
N 960 -340 970 -340 {lab=vdd}
N 970 -340 970 -460 {lab=vdd}
N 920 -340 860 -340 {lab=pd}
C {lab_pin.sym} 860 -340 0 0 {name=l13 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 460 0 0 {name=V5 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 960 490 960 560 {lab=vss}
N 960 460 970 460 {lab=vss}
N 970 460 970 490 {lab=vss}
N 970 490 960 490 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 460 0 0 {name=V6 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1140 490 1140 560 {lab=vss}
N 1140 460 1150 460 {lab=vss}
N 1150 460 1150 490 {lab=vss}
N 1150 490 1140 490 {lab=vss}
N 1100 460 1070 460 {lab=pd}
C {lab_pin.sym} 1070 460 0 0 {name=l14 sig_type=std_logic lab=pd}
N 960 -310 960 -100 {lab=mb}
N 960 -100 960 380 {lab=mb}
N 960 380 960 430 {lab=mb}
N 960 380 1140 380 {lab=mb}
N 1140 380 1140 430 {lab=mb}
N 960 -100 1240 -100 {lab=mb}
C {lab_wire.sym} 1100 -100 0 0 {name=l15 sig_type=std_logic lab=mb}
T {XV3-XV6: NOR of ma and pd} 980 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 100 3 0 {name=V10 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 220 1 0 {name=V9 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1030 80 1000 80 {lab=ma}
N 1000 80 1000 160 {lab=ma}
N 1000 160 1000 240 {lab=ma}
N 1000 240 1030 240 {lab=ma}
N 900 160 1000 160 {lab=ma}
N 1090 80 1120 80 {lab=mc}
N 1120 80 1120 160 {lab=mc}
N 1120 160 1120 240 {lab=mc}
N 1120 240 1090 240 {lab=mc}
N 1120 160 1300 160 {lab=mc}
C {lab_wire.sym} 1270 160 0 0 {name=l16 sig_type=std_logic lab=mc}
N 1060 120 1060 140 {lab=ckn}
C {lab_pin.sym} 1060 140 0 1 {name=l17 sig_type=std_logic lab=ckn}
N 1060 200 1060 180 {lab=ckp}
C {lab_pin.sym} 1060 180 0 1 {name=l18 sig_type=std_logic lab=ckp}
N 1060 80 1060 -40 {lab=vdd}
C {lab_pin.sym} 1060 -40 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 1060 240 1060 340 {lab=vss}
C {lab_pin.sym} 1060 340 0 1 {name=l20 sig_type=std_logic lab=vss}
T {XV9, XV10:
master holds
while ckp
is high} 1130 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -460 0 0 {name=V7 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1300 -490 1300 -560 {lab=vdd}
N 1300 -460 1310 -460 {lab=vdd}
N 1310 -460 1310 -490 {lab=vdd}
N 1310 -490 1300 -490 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 460 0 0 {name=V8 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1300 490 1300 560 {lab=vss}
N 1300 460 1310 460 {lab=vss}
N 1310 460 1310 490 {lab=vss}
N 1310 490 1300 490 {lab=vss}
N 1260 -460 1240 -460 {lab=mb}
N 1240 -460 1240 -100 {lab=mb}
N 1240 -100 1240 460 {lab=mb}
N 1240 460 1260 460 {lab=mb}
N 1300 -430 1300 160 {lab=mc}
N 1300 160 1300 430 {lab=mc}
T {XV7, XV8: logic} 1320 -380 0 0 0.2 0.2 {}
N 1240 -100 1340 -100 {lab=mb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -160 1 1 {name=V12 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -40 3 1 {name=V11 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1370 -180 1340 -180 {lab=mb}
N 1340 -180 1340 -100 {lab=mb}
N 1340 -100 1340 -20 {lab=mb}
N 1340 -20 1370 -20 {lab=mb}
N 1430 -180 1460 -180 {lab=sa}
N 1460 -180 1460 -100 {lab=sa}
N 1460 -100 1460 -20 {lab=sa}
N 1460 -20 1430 -20 {lab=sa}
N 1400 -140 1400 -120 {lab=ckn}
C {lab_pin.sym} 1400 -120 0 1 {name=l21 sig_type=std_logic lab=ckn}
N 1400 -60 1400 -80 {lab=ckp}
C {lab_pin.sym} 1400 -80 0 1 {name=l22 sig_type=std_logic lab=ckp}
N 1400 -180 1400 -270 {lab=vdd}
C {lab_pin.sym} 1400 -270 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 1400 -20 1400 70 {lab=vss}
C {lab_pin.sym} 1400 70 0 1 {name=l24 sig_type=std_logic lab=vss}
T {XV11, XV12: slave follows
the master while ckp is high} 1310 100 0 0 0.2 0.2 {}
N 1460 -100 1540 -100 {lab=sa}
C {lab_wire.sym} 1500 -100 0 0 {name=l25 sig_type=std_logic lab=sa}
N 1540 -460 1560 -460 {lab=sa}
N 1540 -460 1540 -100 {lab=sa}
N 1540 -100 1540 160 {lab=sa}
N 1540 160 1540 460 {lab=sa}
N 1540 460 1560 460 {lab=sa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -460 0 0 {name=V13 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
N 1600 -490 1600 -560 {lab=vdd}
N 1600 -460 1610 -460 {lab=vdd}
N 1610 -460 1610 -490 {lab=vdd}
N 1610 -490 1600 -490 {lab=vdd}
N 1600 -430 1600 -370 {lab=sq}
C {lab_wire.sym} 1600 -400 0 0 {name=l26 sig_type=std_logic lab=sq}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -340 0 0 {name=V14 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
N 1600 -340 1610 -340 {lab=vdd}
N 1610 -340 1610 -460 {lab=vdd}
N 1560 -340 1500 -340 {lab=pd}
C {lab_pin.sym} 1500 -340 0 0 {name=l27 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 460 0 0 {name=V15 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1600 490 1600 560 {lab=vss}
N 1600 460 1610 460 {lab=vss}
N 1610 460 1610 490 {lab=vss}
N 1610 490 1600 490 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 460 0 0 {name=V16 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1780 490 1780 560 {lab=vss}
N 1780 460 1790 460 {lab=vss}
N 1790 460 1790 490 {lab=vss}
N 1790 490 1780 490 {lab=vss}
N 1740 460 1710 460 {lab=pd}
C {lab_pin.sym} 1710 460 0 0 {name=l28 sig_type=std_logic lab=pd}
N 1600 -310 1600 -100 {lab=s}
N 1600 -100 1600 380 {lab=s}
N 1600 380 1600 430 {lab=s}
N 1600 380 1780 380 {lab=s}
N 1780 380 1780 430 {lab=s}
N 1600 -100 1880 -100 {lab=s}
C {lab_wire.sym} 1740 -100 0 0 {name=l29 sig_type=std_logic lab=s}
T {XV13-XV16: NOR of sa and pd,
s is low in power-down} 1620 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 100 3 0 {name=V20 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 220 1 0 {name=V19 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1670 80 1640 80 {lab=sa}
N 1640 80 1640 160 {lab=sa}
N 1640 160 1640 240 {lab=sa}
N 1640 240 1670 240 {lab=sa}
N 1540 160 1640 160 {lab=sa}
N 1730 80 1760 80 {lab=sb}
N 1760 80 1760 160 {lab=sb}
N 1760 160 1760 240 {lab=sb}
N 1760 240 1730 240 {lab=sb}
N 1760 160 1940 160 {lab=sb}
N 1700 120 1700 140 {lab=ckp}
C {lab_pin.sym} 1700 140 0 1 {name=l30 sig_type=std_logic lab=ckp}
N 1700 200 1700 180 {lab=ckn}
C {lab_pin.sym} 1700 180 0 1 {name=l31 sig_type=std_logic lab=ckn}
N 1700 80 1700 -40 {lab=vdd}
C {lab_pin.sym} 1700 -40 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 1700 240 1700 340 {lab=vss}
C {lab_pin.sym} 1700 340 0 1 {name=l33 sig_type=std_logic lab=vss}
T {XV19, XV20:
slave holds
while ckp
is low} 1770 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -460 0 0 {name=V17 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
N 1940 -490 1940 -560 {lab=vdd}
N 1940 -460 1950 -460 {lab=vdd}
N 1950 -460 1950 -490 {lab=vdd}
N 1950 -490 1940 -490 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 460 0 0 {name=V18 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1940 490 1940 560 {lab=vss}
N 1940 460 1950 460 {lab=vss}
N 1950 460 1950 490 {lab=vss}
N 1950 490 1940 490 {lab=vss}
N 1900 -460 1880 -460 {lab=s}
N 1880 -460 1880 -100 {lab=s}
N 1880 -100 1880 460 {lab=s}
N 1880 460 1900 460 {lab=s}
N 1940 -430 1940 -100 {lab=sb}
N 1940 -100 1940 160 {lab=sb}
N 1940 160 1940 430 {lab=sb}
N 1940 -100 2000 -100 {lab=sb}
C {lab_pin.sym} 2000 -100 0 1 {name=l34 sig_type=std_logic lab=sb}
T {XV17, XV18: logic} 1960 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -460 0 0 {name=D17 model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 2180 -490 2180 -560 {lab=vdd}
N 2180 -460 2190 -460 {lab=vdd}
N 2190 -460 2190 -490 {lab=vdd}
N 2190 -490 2180 -490 {lab=vdd}
N 2140 -460 2100 -460 {lab=vpb}
C {lab_pin.sym} 2100 -460 0 0 {name=l35 sig_type=std_logic lab=vpb}
T {XD17: PMOS unit} 2200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 460 0 0 {name=D18 model=sg13_hv_nmos spiceprefix=X w=2.5u l=1u ng=1}
N 2180 490 2180 560 {lab=vss}
N 2180 460 2190 460 {lab=vss}
N 2190 460 2190 490 {lab=vss}
N 2190 490 2180 490 {lab=vss}
N 2180 -430 2180 400 {lab=vgd}
N 2180 400 2180 430 {lab=vgd}
N 2140 460 2120 460 {lab=vgd}
N 2120 460 2120 400 {lab=vgd}
N 2120 400 2180 400 {lab=vgd}
N 2180 400 2340 400 {lab=vgd}
C {lab_wire.sym} 2260 400 0 0 {name=l36 sig_type=std_logic lab=vgd}
T {XD18: own gate
line, so the delay
edges never kick
vgn} 2200 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -460 0 0 {name=D2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 2400 -490 2400 -560 {lab=vdd}
N 2400 -460 2410 -460 {lab=vdd}
N 2410 -460 2410 -490 {lab=vdd}
N 2410 -490 2400 -490 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 340 0 0 {name=D3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 2400 340 2410 340 {lab=vss}
N 2410 340 2410 460 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 460 0 0 {name=D4 model=sg13_hv_nmos spiceprefix=X w=2.5u l=1u ng=1}
N 2400 490 2400 560 {lab=vss}
N 2400 460 2410 460 {lab=vss}
N 2410 460 2410 490 {lab=vss}
N 2410 490 2400 490 {lab=vss}
N 2360 -460 2320 -460 {lab=ckp}
N 2320 -460 2320 -100 {lab=ckp}
N 2320 -100 2320 340 {lab=ckp}
N 2320 340 2360 340 {lab=ckp}
N 2320 -100 2280 -100 {lab=ckp}
C {lab_pin.sym} 2280 -100 0 0 {name=l37 sig_type=std_logic lab=ckp}
N 2340 400 2340 460 {lab=vgd}
N 2340 460 2360 460 {lab=vgd}
N 2400 -430 2400 -100 {lab=dl1}
N 2400 -100 2400 310 {lab=dl1}
N 2400 -100 2580 -100 {lab=dl1}
C {lab_wire.sym} 2490 -100 0 0 {name=l38 sig_type=std_logic lab=dl1}
N 2400 370 2400 430 {lab=dn1}
C {lab_wire.sym} 2400 400 0 0 {name=l39 sig_type=std_logic lab=dn1}
T {XD2, XD3: dl1 is starved
on its falling edge only} 2420 -300 0 0 0.2 0.2 {}
T {XD4: 0.5 uA} 2420 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -460 0 0 {name=P9 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 2580 -490 2580 -560 {lab=vdd}
N 2580 -460 2590 -460 {lab=vdd}
N 2590 -460 2590 -490 {lab=vdd}
N 2590 -490 2580 -490 {lab=vdd}
N 2540 -460 2510 -460 {lab=pdb}
C {lab_pin.sym} 2510 -460 0 0 {name=l40 sig_type=std_logic lab=pdb}
T {XP9: holds dl1 high
in power-down} 2600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2580 460 0 0 {name=D5 model=cap_cmim spiceprefix=X w=2.5u l=2.5u}
N 2580 490 2580 560 {lab=vss}
N 2580 -430 2580 -100 {lab=dl1}
N 2580 -100 2580 430 {lab=dl1}
N 2580 -100 2740 -100 {lab=dl1}
T {XD5: 10 fF, about 55 ns
for the replica and its
reference to settle} 2600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 -460 0 0 {name=D6 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1}
N 2800 -490 2800 -560 {lab=vdd}
N 2800 -460 2810 -460 {lab=vdd}
N 2810 -460 2810 -490 {lab=vdd}
N 2810 -490 2800 -490 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 460 0 0 {name=D7 model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1}
N 2800 490 2800 560 {lab=vss}
N 2800 460 2810 460 {lab=vss}
N 2810 460 2810 490 {lab=vss}
N 2810 490 2800 490 {lab=vss}
N 2760 -460 2740 -460 {lab=dl1}
N 2740 -460 2740 -100 {lab=dl1}
N 2740 -100 2740 460 {lab=dl1}
N 2740 460 2760 460 {lab=dl1}
N 2800 -430 2800 -100 {lab=k1}
N 2800 -100 2800 430 {lab=k1}
N 2800 -100 2940 -100 {lab=k1}
C {lab_wire.sym} 2870 -100 0 0 {name=l41 sig_type=std_logic lab=k1}
T {XD6, XD7: 1 um keeps
the crowbar on the
slow edge small
without adding delay} 2820 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -460 0 0 {name=D9 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 3020 -490 3020 -560 {lab=vdd}
N 3020 -460 3030 -460 {lab=vdd}
N 3030 -460 3030 -490 {lab=vdd}
N 3030 -490 3020 -490 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 340 0 0 {name=D10 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 3020 340 3030 340 {lab=vss}
N 3030 340 3060 340 {lab=vss}
N 3060 340 3060 560 {lab=vss}
C {sg13g2_pr/rppd.sym} 3020 460 0 0 {name=D11 model=rppd spiceprefix=X w=0.5u l=600u body=vss value=312k}
N 3020 490 3020 560 {lab=vss}
N 2980 -460 2940 -460 {lab=k1}
N 2940 -460 2940 -100 {lab=k1}
N 2940 -100 2940 340 {lab=k1}
N 2940 340 2980 340 {lab=k1}
N 3020 -430 3020 -100 {lab=dl2}
N 3020 -100 3020 310 {lab=dl2}
N 3020 -100 3160 -100 {lab=dl2}
C {lab_wire.sym} 3090 -100 0 0 {name=l43 sig_type=std_logic lab=dl2}
N 3020 370 3020 430 {lab=dn2}
C {lab_wire.sym} 3020 400 0 0 {name=l44 sig_type=std_logic lab=dn2}
T {XD9, XD10:
delay inverter} 3040 -300 0 0 0.2 0.2 {}
T {XD11: 312 kOhm sets
the fall of dl2, not
the core current} 3040 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3160 460 0 0 {name=D12 model=cap_cmim spiceprefix=X w=18.25u l=18.25u}
N 3160 490 3160 560 {lab=vss}
N 3160 -100 3160 430 {lab=dl2}
N 3160 -100 3320 -100 {lab=dl2}
T {XD12: 0.5 pF, the
window ends inside
the 400 ns high time
of a 40/60 clock
(278 ns at slow_cold)} 3180 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -460 0 0 {name=D13 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1}
N 3380 -490 3380 -560 {lab=vdd}
N 3380 -460 3390 -460 {lab=vdd}
N 3390 -460 3390 -490 {lab=vdd}
N 3390 -490 3380 -490 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 460 0 0 {name=D14 model=sg13_hv_nmos spiceprefix=X w=0.5u l=1u ng=1}
N 3380 490 3380 560 {lab=vss}
N 3380 460 3390 460 {lab=vss}
N 3390 460 3390 490 {lab=vss}
N 3390 490 3380 490 {lab=vss}
N 3340 -460 3320 -460 {lab=dl2}
N 3320 -460 3320 -100 {lab=dl2}
N 3320 -100 3320 460 {lab=dl2}
N 3320 460 3340 460 {lab=dl2}
N 3380 -430 3380 -100 {lab=k2}
N 3380 -100 3380 430 {lab=k2}
N 3380 -100 3500 -100 {lab=k2}
C {lab_wire.sym} 3440 -100 0 0 {name=l45 sig_type=std_logic lab=k2}
T {XD13, XD14:
same as XD6, XD7} 3400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 -460 0 0 {name=D15 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 3560 -490 3560 -560 {lab=vdd}
N 3560 -460 3570 -460 {lab=vdd}
N 3570 -460 3570 -490 {lab=vdd}
N 3570 -490 3560 -490 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 460 0 0 {name=D16 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 3560 490 3560 560 {lab=vss}
N 3560 460 3570 460 {lab=vss}
N 3570 460 3570 490 {lab=vss}
N 3570 490 3560 490 {lab=vss}
N 3520 -460 3500 -460 {lab=k2}
N 3500 -460 3500 -100 {lab=k2}
N 3500 -100 3500 460 {lab=k2}
N 3500 460 3520 460 {lab=k2}
N 3560 -430 3560 -100 {lab=k2b}
N 3560 -100 3560 430 {lab=k2b}
N 3560 -100 3620 -100 {lab=k2b}
C {lab_pin.sym} 3620 -100 0 1 {name=l46 sig_type=std_logic lab=k2b}
T {XD15, XD16: logic} 3580 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 -460 0 0 {name=WA1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 3800 -490 3800 -560 {lab=vdd}
N 3800 -460 3810 -460 {lab=vdd}
N 3810 -460 3810 -490 {lab=vdd}
N 3810 -490 3800 -490 {lab=vdd}
N 3760 -460 3730 -460 {lab=k1}
C {lab_pin.sym} 3730 -460 0 0 {name=l47 sig_type=std_logic lab=k1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3980 -460 0 0 {name=WA2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 4000 -490 4000 -560 {lab=vdd}
N 4000 -460 4010 -460 {lab=vdd}
N 4010 -460 4010 -490 {lab=vdd}
N 4010 -490 4000 -490 {lab=vdd}
N 3960 -460 3930 -460 {lab=k2b}
C {lab_pin.sym} 3930 -460 0 0 {name=l48 sig_type=std_logic lab=k2b}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 -460 0 0 {name=WA3 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 4200 -490 4200 -560 {lab=vdd}
N 4200 -460 4210 -460 {lab=vdd}
N 4210 -460 4210 -490 {lab=vdd}
N 4210 -490 4200 -490 {lab=vdd}
N 4160 -460 4130 -460 {lab=s}
C {lab_pin.sym} 4130 -460 0 0 {name=l49 sig_type=std_logic lab=s}
N 3800 -430 3800 -380 {lab=wab}
N 4000 -430 4000 -380 {lab=wab}
N 4200 -430 4200 -380 {lab=wab}
N 3800 -380 4000 -380 {lab=wab}
N 4000 -380 4200 -380 {lab=wab}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 220 0 0 {name=WA4 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 3800 220 3810 220 {lab=vss}
N 3810 220 3810 340 {lab=vss}
N 3760 220 3730 220 {lab=k1}
C {lab_pin.sym} 3730 220 0 0 {name=l50 sig_type=std_logic lab=k1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 340 0 0 {name=WA5 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 3800 340 3810 340 {lab=vss}
N 3810 340 3810 460 {lab=vss}
N 3760 340 3730 340 {lab=k2b}
C {lab_pin.sym} 3730 340 0 0 {name=l51 sig_type=std_logic lab=k2b}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 460 0 0 {name=WA6 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 3800 490 3800 560 {lab=vss}
N 3800 460 3810 460 {lab=vss}
N 3810 460 3810 490 {lab=vss}
N 3810 490 3800 490 {lab=vss}
N 3760 460 3730 460 {lab=s}
C {lab_pin.sym} 3730 460 0 0 {name=l52 sig_type=std_logic lab=s}
N 3800 250 3800 310 {lab=wa1}
C {lab_wire.sym} 3800 280 0 0 {name=l53 sig_type=std_logic lab=wa1}
N 3800 370 3800 430 {lab=wa2}
C {lab_wire.sym} 3800 400 0 0 {name=l54 sig_type=std_logic lab=wa2}
N 3800 -380 3800 -100 {lab=wab}
N 3800 -100 3800 190 {lab=wab}
N 3800 -100 4320 -100 {lab=wab}
C {lab_wire.sym} 4060 -100 0 0 {name=l55 sig_type=std_logic lab=wab}
T {XWA1-XWA6: NAND of k1, k2b and s} 3830 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 -460 0 0 {name=WA7 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
N 4380 -490 4380 -560 {lab=vdd}
N 4380 -460 4390 -460 {lab=vdd}
N 4390 -460 4390 -490 {lab=vdd}
N 4390 -490 4380 -490 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4360 460 0 0 {name=WA8 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 4380 490 4380 560 {lab=vss}
N 4380 460 4390 460 {lab=vss}
N 4390 460 4390 490 {lab=vss}
N 4390 490 4380 490 {lab=vss}
N 4340 -460 4320 -460 {lab=wab}
N 4320 -460 4320 -100 {lab=wab}
N 4320 -100 4320 460 {lab=wab}
N 4320 460 4340 460 {lab=wab}
N 4380 -430 4380 -100 {lab=wa}
N 4380 -100 4380 430 {lab=wa}
N 4380 -100 4440 -100 {lab=wa}
C {lab_pin.sym} 4440 -100 0 1 {name=l56 sig_type=std_logic lab=wa}
T {XWA7, XWA8: logic} 4400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4580 -460 0 0 {name=WB1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 4600 -490 4600 -560 {lab=vdd}
N 4600 -460 4610 -460 {lab=vdd}
N 4610 -460 4610 -490 {lab=vdd}
N 4610 -490 4600 -490 {lab=vdd}
N 4560 -460 4530 -460 {lab=k1}
C {lab_pin.sym} 4530 -460 0 0 {name=l57 sig_type=std_logic lab=k1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4780 -460 0 0 {name=WB2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 4800 -490 4800 -560 {lab=vdd}
N 4800 -460 4810 -460 {lab=vdd}
N 4810 -460 4810 -490 {lab=vdd}
N 4810 -490 4800 -490 {lab=vdd}
N 4760 -460 4730 -460 {lab=k2b}
C {lab_pin.sym} 4730 -460 0 0 {name=l58 sig_type=std_logic lab=k2b}
C {sg13g2_pr/sg13_hv_pmos.sym} 4980 -460 0 0 {name=WB3 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 5000 -490 5000 -560 {lab=vdd}
N 5000 -460 5010 -460 {lab=vdd}
N 5010 -460 5010 -490 {lab=vdd}
N 5010 -490 5000 -490 {lab=vdd}
N 4960 -460 4930 -460 {lab=sb}
C {lab_pin.sym} 4930 -460 0 0 {name=l59 sig_type=std_logic lab=sb}
N 4600 -430 4600 -380 {lab=wbb}
N 4800 -430 4800 -380 {lab=wbb}
N 5000 -430 5000 -380 {lab=wbb}
N 4600 -380 4800 -380 {lab=wbb}
N 4800 -380 5000 -380 {lab=wbb}
C {sg13g2_pr/sg13_hv_nmos.sym} 4580 220 0 0 {name=WB4 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 4600 220 4610 220 {lab=vss}
N 4610 220 4610 340 {lab=vss}
N 4560 220 4530 220 {lab=k1}
C {lab_pin.sym} 4530 220 0 0 {name=l60 sig_type=std_logic lab=k1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4580 340 0 0 {name=WB5 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 4600 340 4610 340 {lab=vss}
N 4610 340 4610 460 {lab=vss}
N 4560 340 4530 340 {lab=k2b}
C {lab_pin.sym} 4530 340 0 0 {name=l61 sig_type=std_logic lab=k2b}
C {sg13g2_pr/sg13_hv_nmos.sym} 4580 460 0 0 {name=WB6 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 4600 490 4600 560 {lab=vss}
N 4600 460 4610 460 {lab=vss}
N 4610 460 4610 490 {lab=vss}
N 4610 490 4600 490 {lab=vss}
N 4560 460 4530 460 {lab=sb}
C {lab_pin.sym} 4530 460 0 0 {name=l62 sig_type=std_logic lab=sb}
N 4600 250 4600 310 {lab=wb1}
C {lab_wire.sym} 4600 280 0 0 {name=l63 sig_type=std_logic lab=wb1}
N 4600 370 4600 430 {lab=wb2}
C {lab_wire.sym} 4600 400 0 0 {name=l64 sig_type=std_logic lab=wb2}
N 4600 -380 4600 -100 {lab=wbb}
N 4600 -100 4600 190 {lab=wbb}
N 4600 -100 5120 -100 {lab=wbb}
C {lab_wire.sym} 4860 -100 0 0 {name=l65 sig_type=std_logic lab=wbb}
T {XWB1-XWB6: NAND of k1, k2b and sb} 4630 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5160 -460 0 0 {name=WB7 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
N 5180 -490 5180 -560 {lab=vdd}
N 5180 -460 5190 -460 {lab=vdd}
N 5190 -460 5190 -490 {lab=vdd}
N 5190 -490 5180 -490 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5160 460 0 0 {name=WB8 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 5180 490 5180 560 {lab=vss}
N 5180 460 5190 460 {lab=vss}
N 5190 460 5190 490 {lab=vss}
N 5190 490 5180 490 {lab=vss}
N 5140 -460 5120 -460 {lab=wbb}
N 5120 -460 5120 -100 {lab=wbb}
N 5120 -100 5120 460 {lab=wbb}
N 5120 460 5140 460 {lab=wbb}
N 5180 -430 5180 -100 {lab=wb}
N 5180 -100 5180 430 {lab=wb}
N 5180 -100 5240 -100 {lab=wb}
C {lab_pin.sym} 5240 -100 0 1 {name=l66 sig_type=std_logic lab=wb}
T {XWB7, XWB8: logic} 5200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -460 0 0 {name=H4 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 5420 -490 5420 -560 {lab=vdd}
N 5420 -460 5430 -460 {lab=vdd}
N 5430 -460 5430 -490 {lab=vdd}
N 5430 -490 5420 -490 {lab=vdd}
N 5380 -460 5350 -460 {lab=sb}
C {lab_pin.sym} 5350 -460 0 0 {name=l67 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -460 0 0 {name=H5 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 5620 -490 5620 -560 {lab=vdd}
N 5620 -460 5630 -460 {lab=vdd}
N 5630 -460 5630 -490 {lab=vdd}
N 5630 -490 5620 -490 {lab=vdd}
N 5580 -460 5550 -460 {lab=ckn}
C {lab_pin.sym} 5550 -460 0 0 {name=l68 sig_type=std_logic lab=ckn}
N 5420 -430 5420 -380 {lab=smpb}
N 5620 -430 5620 -380 {lab=smpb}
N 5420 -380 5620 -380 {lab=smpb}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 340 0 0 {name=H6 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 5420 340 5430 340 {lab=vss}
N 5430 340 5430 460 {lab=vss}
N 5380 340 5350 340 {lab=sb}
C {lab_pin.sym} 5350 340 0 0 {name=l69 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 460 0 0 {name=H7 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 5420 490 5420 560 {lab=vss}
N 5420 460 5430 460 {lab=vss}
N 5430 460 5430 490 {lab=vss}
N 5430 490 5420 490 {lab=vss}
N 5380 460 5350 460 {lab=ckn}
C {lab_pin.sym} 5350 460 0 0 {name=l70 sig_type=std_logic lab=ckn}
N 5420 370 5420 430 {lab=hn}
C {lab_wire.sym} 5420 400 0 0 {name=l71 sig_type=std_logic lab=hn}
N 5420 -380 5420 -100 {lab=smpb}
N 5420 -100 5420 310 {lab=smpb}
N 5420 -100 5720 -100 {lab=smpb}
C {lab_wire.sym} 5570 -100 0 0 {name=l72 sig_type=std_logic lab=smpb}
T {XH4-XH7: NAND of sb and ckn} 5450 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5760 -460 0 0 {name=H8 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
N 5780 -490 5780 -560 {lab=vdd}
N 5780 -460 5790 -460 {lab=vdd}
N 5790 -460 5790 -490 {lab=vdd}
N 5790 -490 5780 -490 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5760 460 0 0 {name=H9 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 5780 490 5780 560 {lab=vss}
N 5780 460 5790 460 {lab=vss}
N 5790 460 5790 490 {lab=vss}
N 5790 490 5780 490 {lab=vss}
N 5740 -460 5720 -460 {lab=smpb}
N 5720 -460 5720 -100 {lab=smpb}
N 5720 -100 5720 460 {lab=smpb}
N 5720 460 5740 460 {lab=smpb}
N 5780 -430 5780 -100 {lab=smp}
N 5780 -100 5780 430 {lab=smp}
N 5780 -100 5840 -100 {lab=smp}
C {lab_pin.sym} 5840 -100 0 1 {name=l73 sig_type=std_logic lab=smp}
T {XH8, XH9: logic} 5800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5960 490 0 0 {name=CP4 model=cparasitic C=10f spiceprefix=X}
N 5960 460 5960 440 {lab=s}
C {lab_pin.sym} 5960 440 0 0 {name=l74 sig_type=std_logic lab=s}
N 5960 520 5960 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6100 490 0 0 {name=CP5 model=cparasitic C=10f spiceprefix=X}
N 6100 460 6100 440 {lab=sb}
C {lab_pin.sym} 6100 440 0 0 {name=l75 sig_type=std_logic lab=sb}
N 6100 520 6100 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6240 490 0 0 {name=CP6 model=cparasitic C=3f spiceprefix=X}
N 6240 460 6240 440 {lab=k1}
C {lab_pin.sym} 6240 440 0 0 {name=l76 sig_type=std_logic lab=k1}
N 6240 520 6240 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6380 490 0 0 {name=CP7 model=cparasitic C=3f spiceprefix=X}
N 6380 460 6380 440 {lab=k2}
C {lab_pin.sym} 6380 440 0 0 {name=l77 sig_type=std_logic lab=k2}
N 6380 520 6380 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6520 490 0 0 {name=CP8 model=cparasitic C=5f spiceprefix=X}
N 6520 460 6520 440 {lab=ckn}
C {lab_pin.sym} 6520 440 0 0 {name=l78 sig_type=std_logic lab=ckn}
N 6520 520 6520 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6660 490 0 0 {name=CP9 model=cparasitic C=5f spiceprefix=X}
N 6660 460 6660 440 {lab=ckp}
C {lab_pin.sym} 6660 440 0 0 {name=l79 sig_type=std_logic lab=ckp}
N 6660 520 6660 560 {lab=vss}
T {XCP8, XCP9: clock lines to
the flip-flop and the delay} 6480 370 0 0 0.2 0.2 {}
T {XCP4, XCP5: chopper phase
to every switch} 5930 370 0 0 0.2 0.2 {}
T {Operating point in green: ngspice transient of the whole bias cell at tt, 27 C, vdd = 3.3 V, 1 MHz clock at 50% duty, servo locked.
Levels in V, read 150 ns (inside the window), 450 ns and 750 ns (ck low) after the rising ck edges at 27.5 us (s high) and 28.5 us (s low).} -200 640 0 0 0.25 0.25 {layer=4}
T {phase s high} -120 720 0 0 0.2 0.2 {layer=4}
T {phase s low} 110 720 0 0 0.2 0.2 {layer=4}
T {node
ck
ckn
ckp
gm
ma
mp
mb
mc
sa
sq
s
sb
pd
pdb
vpb
vgd} -200 750 0 0 0.2 0.2 {layer=4}
T {150 ns
3.3
0
3.3
1.09
3.3
1.05
0
3.3
0
3.3
3.3
0
0
3.3
2.49
0.63} -120 750 0 0 0.2 0.2 {layer=4}
T {450 ns
3.3
0
3.3
1.06
3.3
1.04
0
3.3
0
3.3
3.3
0
0
3.3
2.49
0.63} -50 750 0 0 0.2 0.2 {layer=4}
T {750 ns
0
3.3
0
3.3
0
3.3
3.3
0
0
3.3
3.3
0
0
3.3
2.49
0.63} 20 750 0 0 0.2 0.2 {layer=4}
T {150 ns
3.3
0
3.3
1.09
0
3.3
3.3
0
3.3
1.09
0
3.3
0
3.3
2.49
0.63} 110 750 0 0 0.2 0.2 {layer=4}
T {450 ns
3.3
0
3.3
1.06
0
3.3
3.3
0
3.3
1.06
0
3.3
0
3.3
2.49
0.63} 180 750 0 0 0.2 0.2 {layer=4}
T {750 ns
0
3.3
0
3.3
3.3
1.08
0
3.3
3.3
1.05
0
3.3
0
3.3
2.49
0.63} 250 750 0 0 0.2 0.2 {layer=4}
T {phase s high} 500 720 0 0 0.2 0.2 {layer=4}
T {phase s low} 730 720 0 0 0.2 0.2 {layer=4}
T {node
dl1
dn1
k1
dl2
dn2
k2
k2b
wab
wa1
wa2
wa
wbb
wb1
wb2
wb
smpb
hn
smp} 420 750 0 0 0.2 0.2 {layer=4}
T {150 ns
0
0
3.3
1.79
1.79
0.08
3.3
0
0
0
3.3
3.3
2.50
2.48
0
3.3
1.31
0} 500 750 0 0 0.2 0.2 {layer=4}
T {450 ns
0
0
3.3
0
0
3.3
0
3.3
2.55
0
0
3.3
2.55
1.47
0
3.3
1.31
0} 570 750 0 0 0.2 0.2 {layer=4}
T {750 ns
3.3
0
0
3.3
0
0
3.3
3.3
0
0
0
3.3
2.53
2.52
0
3.3
0
0} 640 750 0 0 0.2 0.2 {layer=4}
T {150 ns
0
0
3.3
1.78
1.78
0.08
3.3
3.3
2.50
2.48
0
0
0
0
3.3
3.3
2.54
0} 730 750 0 0 0.2 0.2 {layer=4}
T {450 ns
0
0
3.3
0
0
3.3
0
3.3
2.55
1.47
0
3.3
2.55
0
0
3.3
2.57
0} 800 750 0 0 0.2 0.2 {layer=4}
T {750 ns
3.3
0
0
3.3
0
0
3.3
3.3
2.53
2.52
0
3.3
0
0
0
0
0
3.3} 870 750 0 0 0.2 0.2 {layer=4}
T {XD17 and XD18 carry 0.46 uA and vgd sits at 0.63 V. The rising clock edge kicks vgd to 0.71 V for about 3 ns, the falling edge to 0.61 V.
XD4 sinks 0.37 to 0.86 uA while dl1 falls, and XD11 carries 6.7 uA falling to 4.0 uA while dl2 falls.
After a rising ck edge, dl1 crosses 1.65 V at 43 ns, k1 rises at 58 ns, dl2 falls at 185 ns and k2 rises at 227 ns.
wa (phase s) and wb (phase sb) are high from 57 ns to 226 ns, a window of 169 ns. Edges are 1.65 V crossings.
smp is high while ck is low in phase sb.
Stack nodes between off devices (gm, mp, sq, wa1, wa2, wb1, wb2, hn) rest a threshold from the rail or hold their last level.} 1000 720 0 0 0.2 0.2 {layer=4}
T {0.46 uA} 2200 -270 0 0 0.2 0.2 {layer=4}
T {2.49 V} 2040 -430 0 0 0.2 0.2 {layer=4}
T {vgd 0.63 V} 2200 250 0 0 0.2 0.2 {layer=4}
T {0.37 to 0.86 uA
while dl1 falls} 2420 225 0 0 0.2 0.2 {layer=4}
T {6.7 to 4.0 uA
while dl2 falls} 3040 225 0 0 0.2 0.2 {layer=4}
T {falls at 43 ns} 2420 -160 0 0 0.2 0.2 {layer=4}
T {rises at 58 ns} 2820 -160 0 0 0.2 0.2 {layer=4}
T {falls at 185 ns} 3040 -160 0 0 0.2 0.2 {layer=4}
T {rises at 227 ns} 3400 -160 0 0 0.2 0.2 {layer=4}
T {high from 57 to
226 ns in phase s} 4400 -180 0 0 0.2 0.2 {layer=4}
T {high from 57 to
226 ns in phase sb} 5200 -180 0 0 0.2 0.2 {layer=4}
T {high while ck is
low in phase sb} 5800 -180 0 0 0.2 0.2 {layer=4}
