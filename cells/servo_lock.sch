v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {servo_lock: bias_ok comparator, supply ramp detector and servo enable timer} -1000 -760 0 0 0.5 0.5 {}
T {bias_ok comparator} -800 -600 0 0 0.3 0.3 {}
T {supply ramp detector} -280 -600 0 0 0.3 0.3 {}
T {servo enable timer} 920 -600 0 0 0.3 0.3 {}
T {power-down clamps and wire loads} -1000 580 0 0 0.3 0.3 {}
T {XP8, XP12, XCP32 and XCP33 are drawn next to their nodes} -1000 620 0 0 0.2 0.2 {}
C {iopin.sym} -1000 -520 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1000 520 0 1 {name=p2 lab=vss}
C {iopin.sym} -1000 300 0 1 {name=p3 lab=pd}
C {iopin.sym} -1000 340 0 1 {name=p4 lab=pdb}
C {iopin.sym} -1000 -400 0 1 {name=p5 lab=vpb}
C {iopin.sym} -1000 80 0 1 {name=p6 lab=vgn}
C {iopin.sym} 1900 -700 0 0 {name=p7 lab=bias_ok}
C {iopin.sym} 1900 -120 0 0 {name=p8 lab=ens}
N -1000 -520 1400 -520 {lab=vdd}
N -1000 520 1400 520 {lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} -720 -400 0 0 {name=B1 model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N -700 -430 -700 -520 {lab=vdd}
N -700 -400 -690 -400 {lab=vdd}
N -690 -400 -690 -430 {lab=vdd}
N -690 -430 -700 -430 {lab=vdd}
N -1000 -400 -740 -400 {lab=vpb}
T {XB1: PMOS unit, a quarter
of the core current} -660 -470 0 0 0.2 0.2 {}
N -700 -370 -700 50 {lab=kn}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 80 0 0 {name=B2 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1}
N -700 80 -630 80 {lab=vss}
C {lab_pin.sym} -630 80 0 1 {name=l1 sig_type=std_logic lab=vss}
N -1000 80 -740 80 {lab=vgn}
T {XB2: copy of XM1 with
its own degeneration} -900 120 0 0 0.2 0.2 {}
N -700 110 -700 190 {lab=ks}
C {lab_wire.sym} -700 150 0 0 {name=l2 sig_type=std_logic lab=ks}
C {sg13g2_pr/rppd.sym} -700 220 0 0 {name=B3 model=rppd spiceprefix=X w=0.5u l=340u body=vss value=175k}
N -700 250 -700 520 {lab=vss}
T {XB3: 5.7 times XRB,
trips at half the
final current} -660 290 0 0 0.2 0.2 {}
N -700 -200 -640 -200 {lab=kn}
N -640 -200 -460 -200 {lab=kn}
C {lab_wire.sym} -510 -200 0 0 {name=l3 sig_type=std_logic lab=kn}
C {sg13g2_pr/cap_cpara.sym} -640 -170 0 0 {name=CP32 model=cparasitic C=1f spiceprefix=X}
N -640 -140 -640 -120 {lab=vss}
C {lab_pin.sym} -640 -120 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 -60 0 0 {name=P8 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N -560 -200 -560 -90 {lab=kn}
N -560 -30 -560 520 {lab=vss}
N -560 -60 -550 -60 {lab=vss}
N -550 -60 -550 -30 {lab=vss}
N -550 -30 -560 -30 {lab=vss}
N -600 -60 -630 -60 {lab=pd}
C {lab_pin.sym} -630 -60 0 0 {name=l5 sig_type=std_logic lab=pd}
T {XP8: bias_ok low
in power-down} -540 10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -420 -300 0 0 {name=B4 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N -400 -330 -400 -520 {lab=vdd}
N -400 -300 -390 -300 {lab=vdd}
N -390 -300 -390 -330 {lab=vdd}
N -390 -330 -400 -330 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -100 0 0 {name=B5 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N -400 -70 -400 520 {lab=vss}
N -400 -100 -390 -100 {lab=vss}
N -390 -100 -390 -70 {lab=vss}
N -390 -70 -400 -70 {lab=vss}
N -440 -300 -460 -300 {lab=kn}
N -460 -300 -460 -100 {lab=kn}
N -460 -100 -440 -100 {lab=kn}
N -400 -270 -400 -130 {lab=okb}
T {XB4, XB5:
logic} -480 -400 0 0 0.2 0.2 {}
N -400 -200 -340 -200 {lab=okb}
N -340 -200 -340 440 {lab=okb}
N -340 440 520 440 {lab=okb}
C {lab_wire.sym} -160 440 0 0 {name=l6 sig_type=std_logic lab=okb}

C {sg13g2_pr/cap_cmim.sym} -240 -400 2 0 {name=Y1 model=cap_cmim spiceprefix=X w=58u l=58u m=1 hide_texts=true}
N -240 -430 -240 -520 {lab=vdd}
N -240 -370 -240 50 {lab=qs}
T {XY1
cap_cmim
58u x 58u} -320 -420 0 0 0.2 0.2 {}
T {XY1: 5 pF passes 150 nA
while vdd ramps at 30 mV/us} -225 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 80 0 1 {name=Y2 model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1}
N -240 110 -240 520 {lab=vss}
N -240 80 -250 80 {lab=vss}
N -250 80 -250 110 {lab=vss}
N -250 110 -240 110 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 80 0 0 {name=Y3 model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1}
N -40 110 -40 520 {lab=vss}
N -40 80 -30 80 {lab=vss}
N -30 80 -30 110 {lab=vss}
N -30 110 -40 110 {lab=vss}
N -200 80 -80 80 {lab=qs}
N -140 80 -140 0 {lab=qs}
N -140 0 -240 0 {lab=qs}
C {lab_wire.sym} -180 0 0 0 {name=l7 sig_type=std_logic lab=qs}
T {XY2: takes the displacement current
XY3: mirrors it against the reference} -300 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -400 0 0 {name=Y4 model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1}
N -40 -430 -40 -520 {lab=vdd}
N -40 -400 -30 -400 {lab=vdd}
N -30 -400 -30 -430 {lab=vdd}
N -30 -430 -40 -430 {lab=vdd}
N -80 -400 -110 -400 {lab=vpb}
C {lab_pin.sym} -110 -400 0 0 {name=l8 sig_type=std_logic lab=vpb}
T {XY4: an eighth of a PMOS unit, about
60 nA, so a 100 us ramp to 3.6 V
(180 nA) trips it clearly} -20 -480 0 0 0.2 0.2 {}
N -40 -370 -40 50 {lab=steady}
N -40 -160 240 -160 {lab=steady}
C {lab_wire.sym} 180 -160 0 0 {name=l9 sig_type=std_logic lab=steady}
C {sg13g2_pr/cap_cmim.sym} 60 -100 0 0 {name=Y5 model=cap_cmim spiceprefix=X w=10u l=10u m=1 hide_texts=true}
N 60 -160 60 -130 {lab=steady}
N 60 -70 60 520 {lab=vss}
T {XY5
cap_cmim
10u x 10u} 75 -125 0 0 0.2 0.2 {}
T {XY5: 0.15 pF. The supply is
called steady 7 to 12 us after
a 100 us ramp ends, once qs
has drained through XY2} 75 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -400 0 0 {name=P12 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 140 -430 140 -520 {lab=vdd}
N 140 -370 140 -160 {lab=steady}
N 140 -400 150 -400 {lab=vdd}
N 150 -400 150 -430 {lab=vdd}
N 150 -430 140 -430 {lab=vdd}
N 100 -400 70 -400 {lab=pdb}
C {lab_pin.sym} 70 -400 0 0 {name=l10 sig_type=std_logic lab=pdb}
T {XP12: steady in power-down,
so a wake on a settled supply
waits for nothing} 75 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -300 0 0 {name=Y6 model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1}
N 300 -330 300 -520 {lab=vdd}
N 300 -300 310 -300 {lab=vdd}
N 310 -300 310 -330 {lab=vdd}
N 310 -330 300 -330 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -20 0 0 {name=Y7 model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1}
N 300 10 300 520 {lab=vss}
N 300 -20 310 -20 {lab=vss}
N 310 -20 310 10 {lab=vss}
N 310 10 300 10 {lab=vss}
N 260 -300 240 -300 {lab=steady}
N 240 -300 240 -20 {lab=steady}
N 240 -20 260 -20 {lab=steady}
N 300 -270 300 -50 {lab=rampb}
T {XY6, XY7: long channel limits
the crowbar on the slow edge} 320 220 0 0 0.2 0.2 {}

N 300 -160 480 -160 {lab=rampb}
C {lab_wire.sym} 400 -160 0 0 {name=l11 sig_type=std_logic lab=rampb}
N 480 -280 480 180 {lab=rampb}
N 480 -280 540 -280 {lab=rampb}
N 480 180 680 180 {lab=rampb}
N 680 180 680 80 {lab=rampb}
N 680 80 700 80 {lab=rampb}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -400 0 0 {name=B6 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1}
N 580 -430 580 -520 {lab=vdd}
N 580 -400 590 -400 {lab=vdd}
N 590 -400 590 -430 {lab=vdd}
N 590 -430 580 -430 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -280 0 0 {name=B7 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1}
N 580 -280 650 -280 {lab=vdd}
C {lab_pin.sym} 650 -280 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 580 -370 580 -310 {lab=bp}
C {lab_wire.sym} 580 -340 0 0 {name=l13 sig_type=std_logic lab=bp}
N 580 -250 580 50 {lab=valid}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 80 0 0 {name=B8 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 580 110 580 520 {lab=vss}
N 580 80 590 80 {lab=vss}
N 590 80 590 110 {lab=vss}
N 590 110 580 110 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 80 0 0 {name=B9 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 740 110 740 520 {lab=vss}
N 740 80 750 80 {lab=vss}
N 750 80 750 110 {lab=vss}
N 750 110 740 110 {lab=vss}
N 520 440 520 -400 {lab=okb}
N 520 -400 540 -400 {lab=okb}
N 520 80 540 80 {lab=okb}
N 580 0 740 0 {lab=valid}
N 740 -470 740 50 {lab=valid}
N 740 -470 800 -470 {lab=valid}
C {lab_pin.sym} 800 -470 0 1 {name=l20 sig_type=std_logic lab=valid}
T {XB6-XB9: NOR of okb and
rampb, supply and core valid} 620 240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 960 -400 0 0 {name=U1 model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 980 -430 980 -520 {lab=vdd}
N 980 -400 990 -400 {lab=vdd}
N 990 -400 990 -430 {lab=vdd}
N 990 -430 980 -430 {lab=vdd}
N 940 -400 910 -400 {lab=vpb}
C {lab_pin.sym} 910 -400 0 0 {name=l14 sig_type=std_logic lab=vpb}
T {XU1: PMOS unit, 0.5 uA} 760 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -280 0 0 {name=U2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 980 -280 1050 -280 {lab=vdd}
C {lab_pin.sym} 1050 -280 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 980 -370 980 -310 {lab=up}
C {lab_wire.sym} 980 -340 0 0 {name=l16 sig_type=std_logic lab=up}
N 980 -250 980 50 {lab=ut}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 80 0 0 {name=U3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 980 110 980 520 {lab=vss}
N 980 80 990 80 {lab=vss}
N 990 80 990 110 {lab=vss}
N 990 110 980 110 {lab=vss}
N 900 80 900 -280 {lab=runb}
C {lab_pin.sym} 900 -200 0 0 {name=l21 sig_type=std_logic lab=runb}
N 900 -280 940 -280 {lab=runb}
N 900 80 940 80 {lab=runb}
T {XU2: charges once run is high
XU3: holds ut empty until then} 1000 160 0 0 0.2 0.2 {}
N 980 -120 1060 -120 {lab=ut}
N 1060 -120 1140 -120 {lab=ut}
N 1140 -120 1200 -120 {lab=ut}
C {lab_wire.sym} 1020 -120 0 0 {name=l17 sig_type=std_logic lab=ut}
C {sg13g2_pr/cap_cmim.sym} 1060 -90 0 0 {name=U4 model=cap_cmim spiceprefix=X w=12.7u l=12.7u m=1 hide_texts=true}
N 1060 -60 1060 520 {lab=vss}
T {XU4
12.7u x 12.7u} 1070 -40 0 0 0.2 0.2 {}
T {XU4: 0.25 pF, about 0.65 us so vh
and nb settle before the
integrator runs} 1000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 -90 0 0 {name=CP33 model=cparasitic C=1f spiceprefix=X}
N 1140 -60 1140 -40 {lab=vss}
C {lab_pin.sym} 1140 -40 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -300 0 0 {name=U5 model=sg13_hv_pmos spiceprefix=X w=0.5u l=10u ng=1}
N 1260 -330 1260 -520 {lab=vdd}
N 1260 -300 1270 -300 {lab=vdd}
N 1270 -300 1270 -330 {lab=vdd}
N 1270 -330 1260 -330 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 60 0 0 {name=U6 model=sg13_hv_nmos spiceprefix=X w=0.5u l=10u ng=1}
N 1260 90 1260 520 {lab=vss}
N 1260 60 1270 60 {lab=vss}
N 1270 60 1270 90 {lab=vss}
N 1270 90 1260 90 {lab=vss}
N 1220 -300 1200 -300 {lab=ut}
N 1200 -300 1200 60 {lab=ut}
N 1200 60 1220 60 {lab=ut}
N 1260 -270 1260 30 {lab=unb}
T {XU5, XU6: long channel limits
the crowbar on the slow ramp} 1140 360 0 0 0.2 0.2 {}
N 1260 -120 1340 -120 {lab=unb}
C {lab_wire.sym} 1300 -120 0 0 {name=l19 sig_type=std_logic lab=unb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -300 0 0 {name=U7 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1400 -330 1400 -520 {lab=vdd}
N 1400 -300 1410 -300 {lab=vdd}
N 1410 -300 1410 -330 {lab=vdd}
N 1410 -330 1400 -330 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 60 0 0 {name=U8 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1400 90 1400 520 {lab=vss}
N 1400 60 1410 60 {lab=vss}
N 1410 60 1410 90 {lab=vss}
N 1410 90 1400 90 {lab=vss}
N 1360 -300 1340 -300 {lab=unb}
N 1340 -300 1340 60 {lab=unb}
N 1340 60 1360 60 {lab=unb}
N 1400 -270 1400 30 {lab=ens}
N 1400 -120 1900 -120 {lab=ens}
T {XU7, XU8: servo enable} 1440 -260 0 0 0.2 0.2 {}
T {Operating point in green: ngspice transient of the whole bias cell at tt, 27 C, vdd = 3.3 V held constant, 1 MHz clock at 50% duty, servo locked, levels read at 29.2 us} -1000 -690 0 0 0.25 0.25 {layer=4}
T {2.493 V} -940 -425 0 0 0.2 0.2 {layer=4}
T {0.632 V} -940 55 0 0 0.2 0.2 {layer=4}
T {0 V} -980 278 0 0 0.2 0.2 {layer=4}
T {3.3 V} -980 318 0 0 0.2 0.2 {layer=4}
T {0.381 uA, in triode} -620 -412 0 0 0.2 0.2 {layer=4}
T {3.210 V} -690 -240 0 0 0.2 0.2 {layer=4}
T {0.376 uA} -690 20 0 0 0.2 0.2 {layer=4}
T {64.9 mV} -690 130 0 0 0.2 0.2 {layer=4}
T {off} -540 50 0 0 0.2 0.2 {layer=4}
T {0 V} -390 -225 0 0 0.2 0.2 {layer=4}
T {0 V, XY2 and XY3 off} -230 -70 0 0 0.2 0.2 {layer=4}
T {3.30 V, XY4 in triode at 13 pA} -30 -200 0 0 0.2 0.2 {layer=4}
T {off} 160 -315 0 0 0.2 0.2 {layer=4}
T {0 V} 310 -185 0 0 0.2 0.2 {layer=4}
T {3.3 V} 590 -365 0 0 0.2 0.2 {layer=4}
T {3.3 V} 1500 -495 0 0 0.2 0.2 {layer=4}
T {3.3 V} 990 -365 0 0 0.2 0.2 {layer=4}
T {3.30 V} 1090 -145 0 0 0.2 0.2 {layer=4}
T {0 V} 1275 -105 0 0 0.2 0.2 {layer=4}
T {3.3 V} 1500 -145 0 0 0.2 0.2 {layer=4}

T {supply valid latch and output} 2000 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -400 0 0 {name=V1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 2060 -370 0 1 {name=l501 sig_type=std_logic lab=validb}
C {lab_pin.sym} 2060 -430 0 1 {name=l502 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -400 0 0 {name=l503 sig_type=std_logic lab=valid}
C {lab_pin.sym} 2060 -400 0 1 {name=l504 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 -250 0 0 {name=V2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 2060 -280 0 1 {name=l505 sig_type=std_logic lab=validb}
C {lab_pin.sym} 2060 -220 0 1 {name=l506 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -250 0 0 {name=l507 sig_type=std_logic lab=valid}
C {lab_pin.sym} 2060 -250 0 1 {name=l508 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -400 0 0 {name=V3 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 2260 -370 0 1 {name=l509 sig_type=std_logic lab=steady}
C {lab_pin.sym} 2260 -430 0 1 {name=l510 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -400 0 0 {name=l511 sig_type=std_logic lab=validb}
C {lab_pin.sym} 2260 -400 0 1 {name=l512 sig_type=std_logic lab=vdd}
T {XV3: once valid, holds the detector
at steady until power-down or a core
fault, so supply steps and ripple on a
running macro do not take bias_ok down} 2200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -50 0 0 {name=O1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
C {lab_pin.sym} 2060 -20 0 1 {name=l513 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 2060 -80 0 1 {name=l514 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -50 0 0 {name=l515 sig_type=std_logic lab=validb}
C {lab_pin.sym} 2060 -50 0 1 {name=l516 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 100 0 0 {name=O2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 2060 70 0 1 {name=l517 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 2060 130 0 1 {name=l518 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l519 sig_type=std_logic lab=validb}
C {lab_pin.sym} 2060 100 0 1 {name=l520 sig_type=std_logic lab=vss}

T {ramp age and integrator run} 2000 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 400 0 0 {name=A1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=8u ng=1}
C {lab_pin.sym} 2060 430 0 1 {name=l601 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2060 370 0 1 {name=l602 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 400 0 0 {name=l603 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 2060 400 0 1 {name=l604 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 520 0 0 {name=A2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 2060 550 0 1 {name=l605 sig_type=std_logic lab=age}
C {lab_pin.sym} 2060 490 0 1 {name=l606 sig_type=std_logic lab=ap}
C {lab_pin.sym} 2020 520 0 0 {name=l607 sig_type=std_logic lab=steady}
C {lab_pin.sym} 2060 520 0 1 {name=l608 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 700 0 0 {name=A3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 2060 670 0 1 {name=l609 sig_type=std_logic lab=age}
C {lab_pin.sym} 2060 730 0 1 {name=l610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 700 0 0 {name=l611 sig_type=std_logic lab=steady}
C {lab_pin.sym} 2060 700 0 1 {name=l612 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 620 0 0 {name=A4 model=cap_cmim spiceprefix=X w=18u l=18u m=1 hide_texts=true}
C {lab_pin.sym} 2200 590 0 0 {name=l613 sig_type=std_logic lab=age}
C {lab_pin.sym} 2200 650 0 0 {name=l614 sig_type=std_logic lab=vss}
T {XA4
cap_cmim
18u x 18u} 2215 625 0 0 0.2 0.2 {}
T {XA1-XA4: charge age while the detector sees
a ramp. A 10 us ramp ends before age crosses,
so the integrator runs through it and start-up
keeps its time. A ramp still running about
20 us after the core came up (vdd 1.3 V at
fast_hot, 2.3 V at slow_cold on a 100 us ramp)
holds the integrator in reset until the ramp
ends, which clears the wind-up from low vdd.} 2300 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 800 0 0 {name=A5 model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1}
C {lab_pin.sym} 2460 830 0 1 {name=l615 sig_type=std_logic lab=oldb}
C {lab_pin.sym} 2460 770 0 1 {name=l616 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 800 0 0 {name=l617 sig_type=std_logic lab=age}
C {lab_pin.sym} 2460 800 0 1 {name=l618 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 950 0 0 {name=A6 model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1}
C {lab_pin.sym} 2460 920 0 1 {name=l619 sig_type=std_logic lab=oldb}
C {lab_pin.sym} 2460 980 0 1 {name=l620 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 950 0 0 {name=l621 sig_type=std_logic lab=age}
C {lab_pin.sym} 2460 950 0 1 {name=l622 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 800 0 0 {name=A7 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 2660 830 0 1 {name=l623 sig_type=std_logic lab=old}
C {lab_pin.sym} 2660 770 0 1 {name=l624 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 800 0 0 {name=l625 sig_type=std_logic lab=oldb}
C {lab_pin.sym} 2660 800 0 1 {name=l626 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 950 0 0 {name=A8 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 2660 920 0 1 {name=l627 sig_type=std_logic lab=old}
C {lab_pin.sym} 2660 980 0 1 {name=l628 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 950 0 0 {name=l629 sig_type=std_logic lab=oldb}
C {lab_pin.sym} 2660 950 0 1 {name=l630 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 750 0 0 {name=R1 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1}
C {lab_pin.sym} 2860 780 0 1 {name=l631 sig_type=std_logic lab=rp}
C {lab_pin.sym} 2860 720 0 1 {name=l632 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 750 0 0 {name=l633 sig_type=std_logic lab=okb}
C {lab_pin.sym} 2860 750 0 1 {name=l634 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 850 0 0 {name=R2 model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1}
C {lab_pin.sym} 2860 880 0 1 {name=l635 sig_type=std_logic lab=run}
C {lab_pin.sym} 2860 820 0 1 {name=l636 sig_type=std_logic lab=rp}
C {lab_pin.sym} 2820 850 0 0 {name=l637 sig_type=std_logic lab=old}
C {lab_pin.sym} 2860 850 0 1 {name=l638 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 1000 0 0 {name=R3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 2860 970 0 1 {name=l639 sig_type=std_logic lab=run}
C {lab_pin.sym} 2860 1030 0 1 {name=l640 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1000 0 0 {name=l641 sig_type=std_logic lab=okb}
C {lab_pin.sym} 2860 1000 0 1 {name=l642 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 1000 0 0 {name=R4 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 3060 970 0 1 {name=l643 sig_type=std_logic lab=run}
C {lab_pin.sym} 3060 1030 0 1 {name=l644 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1000 0 0 {name=l645 sig_type=std_logic lab=old}
C {lab_pin.sym} 3060 1000 0 1 {name=l646 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 800 0 0 {name=R5 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 3260 830 0 1 {name=l647 sig_type=std_logic lab=runb}
C {lab_pin.sym} 3260 770 0 1 {name=l648 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 800 0 0 {name=l649 sig_type=std_logic lab=run}
C {lab_pin.sym} 3260 800 0 1 {name=l650 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 950 0 0 {name=R6 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 3260 920 0 1 {name=l651 sig_type=std_logic lab=runb}
C {lab_pin.sym} 3260 980 0 1 {name=l652 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 950 0 0 {name=l653 sig_type=std_logic lab=run}
C {lab_pin.sym} 3260 950 0 1 {name=l654 sig_type=std_logic lab=vss}
