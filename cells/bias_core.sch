v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {bias_core: beta multiplier with start-up and power-down} -700 -620 0 0 0.5 0.5 {}
T {power-down inverter} -560 -470 0 0 0.3 0.3 {}
T {start-up} -40 -470 0 0 0.3 0.3 {}
T {beta multiplier core, K = 4} 860 -470 0 0 0.3 0.3 {}
T {clamps and wire loads} 2740 -470 0 0 0.3 0.3 {}
C {iopin.sym} -700 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 320 0 1 {name=p2 lab=vss}
C {iopin.sym} -700 -160 0 1 {name=p3 lab=vmid}
C {iopin.sym} -700 60 0 1 {name=p4 lab=pd}
C {iopin.sym} 3400 -300 0 0 {name=p5 lab=pdb}
C {iopin.sym} 3400 -220 0 0 {name=p6 lab=vpb}
C {iopin.sym} 3400 -120 0 0 {name=p7 lab=vgn}
N -700 -400 3080 -400 {lab=vdd}
N -700 320 3080 320 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -300 0 1 {name=I1 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N -320 -330 -320 -400 {lab=vdd}
N -320 -300 -330 -300 {lab=vdd}
N -330 -300 -330 -330 {lab=vdd}
N -330 -330 -320 -330 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 200 0 1 {name=I2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N -320 230 -320 320 {lab=vss}
N -320 200 -330 200 {lab=vss}
N -330 200 -330 230 {lab=vss}
N -330 230 -320 230 {lab=vss}
N -320 -270 -320 170 {lab=pdb}
N -320 -60 -240 -60 {lab=pdb}
C {lab_pin.sym} -240 -60 0 1 {name=l1 sig_type=std_logic lab=pdb}
T {XI1, XI2: logic} -300 -230 0 0 0.2 0.2 {}
N -700 60 -160 60 {lab=pd}
N -280 -300 -20 -300 {lab=pd}
N -280 200 -20 200 {lab=pd}
N -160 -300 -160 200 {lab=pd}
N -700 -160 -20 -160 {lab=vmid}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=S2 model=sg13_hv_pmos spiceprefix=X w=0.5u l=1u ng=1}
N 20 -330 20 -400 {lab=vdd}
N 20 -300 30 -300 {lab=vdd}
T {cuts the pull-up
in power-down} 120 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=S3 model=sg13_hv_pmos spiceprefix=X w=0.3u l=10u ng=1}
N 20 -160 30 -160 {lab=vdd}
N 30 -160 30 -400 {lab=vdd}
N 20 -270 20 -190 {lab=sp}
C {lab_wire.sym} 20 -230 0 0 {name=l3 sig_type=std_logic lab=sp}
T {about 0.1 uA pull-up, the gate
at vmid keeps it weak} 120 -200 0 0 0.2 0.2 {}
N 20 -130 20 100 {lab=st}
N 20 100 20 170 {lab=st}
N 20 100 560 100 {lab=st}
C {lab_wire.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=S5 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 20 230 20 320 {lab=vss}
N 20 200 30 200 {lab=vss}
N 30 200 30 230 {lab=vss}
N 30 230 20 230 {lab=vss}
T {holds the start-up
off in power-down} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=S4 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1}
N 280 100 280 170 {lab=st}
N 280 230 280 320 {lab=vss}
N 280 200 290 200 {lab=vss}
N 290 200 290 230 {lab=vss}
N 290 230 280 230 {lab=vss}
N 200 -120 200 200 {lab=vgn}
N 200 200 240 200 {lab=vgn}
T {copy of XM1, outruns
the pull-up once the
core conducts} 300 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 200 0 0 {name=CP34 model=cparasitic C=1f spiceprefix=X}
N 440 100 440 170 {lab=st}
N 440 230 440 320 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 200 0 0 {name=S1 model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1}
N 560 100 560 200 {lab=st}
N 560 200 620 200 {lab=st}
N 660 170 660 -220 {lab=vpb}
N 660 230 660 320 {lab=vss}
N 660 200 670 200 {lab=vss}
N 670 200 670 230 {lab=vss}
N 670 230 660 230 {lab=vss}
T {pulls the PMOS gates
down while the core
is dead} 680 250 0 0 0.2 0.2 {}
N 660 -220 3400 -220 {lab=vpb}
N 200 -120 3400 -120 {lab=vgn}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=M3A model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 920 -330 920 -400 {lab=vdd}
N 920 -300 930 -300 {lab=vdd}
N 930 -300 930 -330 {lab=vdd}
N 930 -330 920 -330 {lab=vdd}
N 880 -300 860 -300 {lab=vpb}
N 860 -300 860 -220 {lab=vpb}
N 920 -270 920 -220 {lab=vpb}
N 920 -220 920 10 {lab=vpb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -300 0 0 {name=M3B model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 1080 -330 1080 -400 {lab=vdd}
N 1080 -300 1090 -300 {lab=vdd}
N 1090 -300 1090 -330 {lab=vdd}
N 1090 -330 1080 -330 {lab=vdd}
N 1040 -300 1020 -300 {lab=vpb}
N 1020 -300 1020 -220 {lab=vpb}
N 1080 -270 1080 -220 {lab=vpb}
N 1080 -220 1080 10 {lab=vpb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -300 0 0 {name=M3C model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 1240 -330 1240 -400 {lab=vdd}
N 1240 -300 1250 -300 {lab=vdd}
N 1250 -300 1250 -330 {lab=vdd}
N 1250 -330 1240 -330 {lab=vdd}
N 1200 -300 1180 -300 {lab=vpb}
N 1180 -300 1180 -220 {lab=vpb}
N 1240 -270 1240 -220 {lab=vpb}
N 1240 -220 1240 10 {lab=vpb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -300 0 0 {name=M3D model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 1400 -330 1400 -400 {lab=vdd}
N 1400 -300 1410 -300 {lab=vdd}
N 1410 -300 1410 -330 {lab=vdd}
N 1410 -330 1400 -330 {lab=vdd}
N 1360 -300 1340 -300 {lab=vpb}
N 1340 -300 1340 -220 {lab=vpb}
N 1400 -270 1400 -220 {lab=vpb}
N 1400 -220 1400 10 {lab=vpb}
T {XM3A-D: PMOS unit, a
quarter of the core current} 1490 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 40 0 0 {name=M2A model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1}
N 880 40 860 40 {lab=vgn}
N 860 40 860 -120 {lab=vgn}
N 920 70 920 110 {lab=sr}
N 920 40 930 40 {lab=vss}
N 930 40 930 320 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 40 0 0 {name=M2B model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1}
N 1040 40 1020 40 {lab=vgn}
N 1020 40 1020 -120 {lab=vgn}
N 1080 70 1080 110 {lab=sr}
N 1080 40 1090 40 {lab=vss}
N 1090 40 1090 320 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 40 0 0 {name=M2C model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1}
N 1200 40 1180 40 {lab=vgn}
N 1180 40 1180 -120 {lab=vgn}
N 1240 70 1240 110 {lab=sr}
N 1240 40 1250 40 {lab=vss}
N 1250 40 1250 320 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 40 0 0 {name=M2D model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1}
N 1360 40 1340 40 {lab=vgn}
N 1340 40 1340 -120 {lab=vgn}
N 1400 70 1400 110 {lab=sr}
N 1400 40 1410 40 {lab=vss}
N 1410 40 1410 320 {lab=vss}
T {XM2A-D: four copies
of XM1 make K = 4} 1490 -20 0 0 0.2 0.2 {}
N 920 110 1760 110 {lab=sr}
C {lab_wire.sym} 1600 110 0 0 {name=l5 sig_type=std_logic lab=sr}
C {sg13g2_pr/rppd.sym} 1480 200 0 0 {name=RB model=rppd spiceprefix=X w=0.5u l=60u body=vss value=31.0k}
N 1480 110 1480 170 {lab=sr}
N 1480 230 1480 320 {lab=vss}
T {31 kOhm sets 2 uA
in each branch} 1500 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 200 0 0 {name=CP35 model=cparasitic C=1f spiceprefix=X}
N 1760 110 1760 170 {lab=sr}
N 1760 230 1760 320 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=M4A model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 1920 -330 1920 -400 {lab=vdd}
N 1920 -300 1930 -300 {lab=vdd}
N 1930 -300 1930 -330 {lab=vdd}
N 1930 -330 1920 -330 {lab=vdd}
N 1880 -300 1860 -300 {lab=vpb}
N 1860 -300 1860 -220 {lab=vpb}
N 1920 -270 1920 -120 {lab=vgn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -300 0 0 {name=M4B model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 2080 -330 2080 -400 {lab=vdd}
N 2080 -300 2090 -300 {lab=vdd}
N 2090 -300 2090 -330 {lab=vdd}
N 2090 -330 2080 -330 {lab=vdd}
N 2040 -300 2020 -300 {lab=vpb}
N 2020 -300 2020 -220 {lab=vpb}
N 2080 -270 2080 -120 {lab=vgn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -300 0 0 {name=M4C model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 2240 -330 2240 -400 {lab=vdd}
N 2240 -300 2250 -300 {lab=vdd}
N 2250 -300 2250 -330 {lab=vdd}
N 2250 -330 2240 -330 {lab=vdd}
N 2200 -300 2180 -300 {lab=vpb}
N 2180 -300 2180 -220 {lab=vpb}
N 2240 -270 2240 -120 {lab=vgn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -300 0 0 {name=M4D model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 2400 -330 2400 -400 {lab=vdd}
N 2400 -300 2410 -300 {lab=vdd}
N 2410 -300 2410 -330 {lab=vdd}
N 2410 -330 2400 -330 {lab=vdd}
N 2360 -300 2340 -300 {lab=vpb}
N 2340 -300 2340 -220 {lab=vpb}
N 2400 -270 2400 -120 {lab=vgn}
T {XM4A-D: PMOS unit} 2490 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 200 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1}
N 2620 -120 2620 130 {lab=vgn}
N 2620 130 2620 170 {lab=vgn}
N 2580 200 2560 200 {lab=vgn}
N 2560 200 2560 130 {lab=vgn}
N 2560 130 2620 130 {lab=vgn}
N 2620 230 2620 320 {lab=vss}
N 2620 200 2630 200 {lab=vss}
N 2630 200 2630 230 {lab=vss}
N 2630 230 2620 230 {lab=vss}
T {2 uA at the current density
of the VDTA pairs} 2380 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2760 200 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
N 2760 -120 2760 170 {lab=vgn}
N 2760 230 2760 320 {lab=vss}
T {NMOS gate line
to every copy} 2775 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 200 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
N 2900 -220 2900 170 {lab=vpb}
N 2900 230 2900 320 {lab=vss}
T {PMOS gate line
to every copy} 2915 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -300 0 1 {name=P1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
N 3080 -330 3080 -400 {lab=vdd}
N 3080 -300 3070 -300 {lab=vdd}
N 3070 -300 3070 -330 {lab=vdd}
N 3070 -330 3080 -330 {lab=vdd}
N 3080 -270 3080 -220 {lab=vpb}
N 3120 -300 3400 -300 {lab=pdb}
T {pulls the core PMOS
gates to vdd} 3140 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 200 0 1 {name=P2 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 3080 170 3080 -120 {lab=vgn}
N 3080 230 3080 320 {lab=vss}
N 3080 200 3070 200 {lab=vss}
N 3070 200 3070 230 {lab=vss}
N 3070 230 3080 230 {lab=vss}
N 3120 200 3200 200 {lab=pd}
C {lab_pin.sym} 3200 200 0 1 {name=l2 sig_type=std_logic lab=pd}
T {pulls the core NMOS
gates to vss} 3140 240 0 0 0.2 0.2 {}
T {Operating point in green: ngspice .op at tt, 27 C, vdd = 3.3 V, vmid = 1.65 V, pd low} -700 -560 0 0 0.25 0.25 {layer=4}
T {0 V} -235 -45 0 0 0.2 0.2 {layer=4}
T {3.29 V} 40 -255 0 0 0.2 0.2 {layer=4}
T {0.47 uA} 120 -160 0 0 0.2 0.2 {layer=4}
T {12 mV} 50 75 0 0 0.2 0.2 {layer=4}
T {0.47 uA} 300 130 0 0 0.2 0.2 {layer=4}
T {off} 680 305 0 0 0.2 0.2 {layer=4}
T {2.49 V} 700 -245 0 0 0.2 0.2 {layer=4}
T {0.632 V} 230 -145 0 0 0.2 0.2 {layer=4}
T {0.46 uA each, 1.83 uA in each branch} 1490 -300 0 0 0.2 0.2 {layer=4}
T {55.9 mV} 1620 80 0 0 0.2 0.2 {layer=4}
T {0.46 uA each} 2490 -320 0 0 0.2 0.2 {layer=4}
T {1.84 uA} 2640 100 0 0 0.2 0.2 {layer=4}
T {off} 3140 -330 0 0 0.2 0.2 {layer=4}
T {off} 3140 280 0 0 0.2 0.2 {layer=4}
