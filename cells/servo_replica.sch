v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {servo_replica: step reference, chopped replica stage and reference chopper} -900 -760 0 0 0.5 0.5 {}
T {step reference} -780 -640 0 0 0.3 0.3 {}
T {input chopper} 60 -640 0 0 0.3 0.3 {}
T {replica stage} 620 -640 0 0 0.3 0.3 {}
T {port resistor} 1280 -640 0 0 0.3 0.3 {}
T {reference chopper} 1680 -640 0 0 0.3 0.3 {}
T {wire loads} 1300 370 0 0 0.3 0.3 {}
C {iopin.sym} -900 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 560 0 1 {name=p2 lab=vss}
C {iopin.sym} -900 -140 0 1 {name=p3 lab=vmid}
C {iopin.sym} -900 380 0 1 {name=p4 lab=pdb}
C {iopin.sym} -900 -400 0 1 {name=p5 lab=vpb}
C {iopin.sym} -900 160 0 1 {name=p6 lab=vgn}
C {iopin.sym} -900 460 0 1 {name=p7 lab=nb}
C {iopin.sym} -900 280 0 1 {name=p8 lab=s}
C {iopin.sym} -900 320 0 1 {name=p9 lab=sb}
C {iopin.sym} 2700 -260 0 0 {name=p10 lab=rzs}
C {iopin.sym} 2700 100 0 0 {name=p11 lab=vref}
N -900 -560 2500 -560 {lab=vdd}
N -900 560 2500 560 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -460 0 0 {name=C1 model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N -680 -490 -680 -560 {lab=vdd}
N -680 -460 -670 -460 {lab=vdd}
N -670 -460 -670 -490 {lab=vdd}
N -670 -490 -680 -490 {lab=vdd}
N -720 -460 -740 -460 {lab=vpb}
N -740 -460 -740 -400 {lab=vpb}
N -680 -430 -680 -360 {lab=c}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 -460 0 0 {name=C2 model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N -540 -490 -540 -560 {lab=vdd}
N -540 -460 -530 -460 {lab=vdd}
N -530 -460 -530 -490 {lab=vdd}
N -530 -490 -540 -490 {lab=vdd}
N -580 -460 -600 -460 {lab=vpb}
N -600 -460 -600 -400 {lab=vpb}
N -540 -430 -540 -360 {lab=c}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -460 0 0 {name=C3 model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N -400 -490 -400 -560 {lab=vdd}
N -400 -460 -390 -460 {lab=vdd}
N -390 -460 -390 -490 {lab=vdd}
N -390 -490 -400 -490 {lab=vdd}
N -440 -460 -460 -460 {lab=vpb}
N -460 -460 -460 -400 {lab=vpb}
N -400 -430 -400 -360 {lab=c}
N -900 -400 -460 -400 {lab=vpb}
N -680 -360 -200 -360 {lab=c}
C {lab_pin.sym} -200 -360 0 1 {name=l1 sig_type=std_logic lab=c}
T {XC1-3: three PMOS units, 1.5 uA
makes the 30 mV step} -880 -330 0 0 0.2 0.2 {}
N -300 -360 -300 -330 {lab=c}
C {sg13g2_pr/rppd.sym} -300 -300 0 0 {name=R1 model=rppd spiceprefix=X w=1u l=38.68u body=vss value=10.06k}
N -300 -270 -300 -230 {lab=a}
C {sg13g2_pr/rppd.sym} -300 -200 0 0 {name=R2 model=rppd spiceprefix=X w=1u l=38.4u body=vss value=9.99k}
N -300 -170 -300 -110 {lab=vmid}
C {sg13g2_pr/rppd.sym} -300 -80 0 0 {name=R3 model=rppd spiceprefix=X w=1u l=38.4u body=vss value=9.99k}
N -300 -50 -300 -10 {lab=b}
C {sg13g2_pr/rppd.sym} -300 20 0 0 {name=R4 model=rppd spiceprefix=X w=1u l=38.68u body=vss value=10.06k}
N -300 50 -300 130 {lab=d}
T {XR1-4: 10 kOhm, wide for matching.
XR1 and XR4 are 0.74% longer, which
centres the servo's 0.37% low lock} -170 -205 0 0 0.2 0.2 {}
N -900 -140 -300 -140 {lab=vmid}
N -300 -250 60 -250 {lab=a}
N -300 -30 100 -30 {lab=b}
N -300 90 -200 90 {lab=d}
C {lab_pin.sym} -200 90 0 1 {name=l2 sig_type=std_logic lab=d}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 160 0 0 {name=C4 model=sg13_hv_nmos spiceprefix=X w=7.5u l=1u ng=1}
N -300 190 -300 560 {lab=vss}
N -300 160 -290 160 {lab=vss}
N -290 160 -290 190 {lab=vss}
N -290 190 -300 190 {lab=vss}
N -900 160 -340 160 {lab=vgn}
T {1.5 uA sink, its error only
moves the common mode} -620 190 0 0 0.2 0.2 {}
N 60 -400 60 320 {lab=a}
N 60 -400 140 -400 {lab=a}
N 60 320 140 320 {lab=a}
N 100 -160 100 80 {lab=b}
N 100 -160 140 -160 {lab=b}
N 100 80 140 80 {lab=b}
T {XK1-8: pr = a and nr = b while s
is high, swapped while s is low} -170 -535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -460 1 1 {name=K2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -340 3 1 {name=K1 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 170 -480 140 -480 {lab=a}
N 140 -480 140 -320 {lab=a}
N 140 -320 170 -320 {lab=a}
N 230 -480 260 -480 {lab=pr}
N 230 -320 260 -320 {lab=pr}
N 200 -440 200 -420 {lab=sb}
C {lab_pin.sym} 200 -420 0 1 {name=l3 sig_type=std_logic lab=sb}
N 200 -360 200 -380 {lab=s}
C {lab_pin.sym} 200 -380 0 1 {name=l4 sig_type=std_logic lab=s}
N 200 -480 200 -500 {lab=vdd}
C {lab_pin.sym} 200 -500 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 200 -320 200 -300 {lab=vss}
C {lab_pin.sym} 200 -300 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -220 1 1 {name=K4 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 3 1 {name=K3 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 170 -240 140 -240 {lab=b}
N 140 -240 140 -80 {lab=b}
N 140 -80 170 -80 {lab=b}
N 230 -240 260 -240 {lab=pr}
N 230 -80 260 -80 {lab=pr}
N 200 -200 200 -180 {lab=s}
C {lab_pin.sym} 200 -180 0 1 {name=l7 sig_type=std_logic lab=s}
N 200 -120 200 -140 {lab=sb}
C {lab_pin.sym} 200 -140 0 1 {name=l8 sig_type=std_logic lab=sb}
N 200 -240 200 -260 {lab=vdd}
C {lab_pin.sym} 200 -260 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 200 -80 200 -60 {lab=vss}
C {lab_pin.sym} 200 -60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 20 1 1 {name=K6 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 140 3 1 {name=K5 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 170 0 140 0 {lab=b}
N 140 0 140 160 {lab=b}
N 140 160 170 160 {lab=b}
N 230 0 260 0 {lab=nr}
N 230 160 260 160 {lab=nr}
N 200 40 200 60 {lab=sb}
C {lab_pin.sym} 200 60 0 1 {name=l11 sig_type=std_logic lab=sb}
N 200 120 200 100 {lab=s}
C {lab_pin.sym} 200 100 0 1 {name=l12 sig_type=std_logic lab=s}
N 200 0 200 -20 {lab=vdd}
C {lab_pin.sym} 200 -20 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 200 160 200 180 {lab=vss}
C {lab_pin.sym} 200 180 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 260 1 1 {name=K8 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 380 3 1 {name=K7 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 170 240 140 240 {lab=a}
N 140 240 140 400 {lab=a}
N 140 400 170 400 {lab=a}
N 230 240 260 240 {lab=nr}
N 230 400 260 400 {lab=nr}
N 200 280 200 300 {lab=s}
C {lab_pin.sym} 200 300 0 1 {name=l15 sig_type=std_logic lab=s}
N 200 360 200 340 {lab=sb}
C {lab_pin.sym} 200 340 0 1 {name=l16 sig_type=std_logic lab=sb}
N 200 240 200 220 {lab=vdd}
C {lab_pin.sym} 200 220 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 200 400 200 420 {lab=vss}
C {lab_pin.sym} 200 420 0 1 {name=l18 sig_type=std_logic lab=vss}
N 260 -480 260 -80 {lab=pr}
N 260 0 260 400 {lab=nr}
N 260 -280 960 -280 {lab=pr}
N 960 -280 960 -160 {lab=pr}
N 960 -160 1020 -160 {lab=pr}
N 260 200 640 200 {lab=nr}
N 640 200 640 -160 {lab=nr}
N 640 -160 720 -160 {lab=nr}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -460 0 0 {name=P7 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 580 -490 580 -560 {lab=vdd}
N 580 -460 590 -460 {lab=vdd}
N 590 -460 590 -490 {lab=vdd}
N 590 -490 580 -490 {lab=vdd}
N 580 -430 580 -380 {lab=rd}
N 540 -460 500 -460 {lab=pdb}
C {lab_pin.sym} 500 -460 0 0 {name=l19 sig_type=std_logic lab=pdb}
T {XP7: holds the replica
mirror off in power-down} 300 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -460 0 0 {name=Q5 model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 760 -490 760 -560 {lab=vdd}
N 760 -460 770 -460 {lab=vdd}
N 770 -460 770 -490 {lab=vdd}
N 770 -490 760 -490 {lab=vdd}
N 720 -460 700 -460 {lab=rd}
N 700 -460 700 -380 {lab=rd}
N 760 -430 760 -380 {lab=rd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -460 0 0 {name=Q6 model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 1060 -490 1060 -560 {lab=vdd}
N 1060 -460 1070 -460 {lab=vdd}
N 1070 -460 1070 -490 {lab=vdd}
N 1070 -490 1060 -490 {lab=vdd}
N 1020 -460 1000 -460 {lab=rd}
N 1000 -460 1000 -380 {lab=rd}
T {XQ5, XQ6: copy of
the VDTA mirror} 1140 -485 0 0 0.2 0.2 {}
N 580 -380 1000 -380 {lab=rd}
N 760 -380 760 -190 {lab=rd}
N 1060 -430 1060 -340 {lab=rz}
N 1060 -340 1060 -190 {lab=rz}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -160 0 0 {name=Q2 model=sg13_hv_nmos spiceprefix=X w=32u l=1u ng=4}
N 760 -160 820 -160 {lab=vss}
C {lab_pin.sym} 820 -160 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -160 0 0 {name=Q1 model=sg13_hv_nmos spiceprefix=X w=32u l=1u ng=4}
N 1060 -160 1120 -160 {lab=vss}
C {lab_pin.sym} 1120 -160 0 1 {name=l21 sig_type=std_logic lab=vss}
T {XQ1, XQ2: copy of the
VDTA first stage} 780 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 -70 0 0 {name=Q4 model=rppd spiceprefix=X w=1u l=37.09u body=vss value=9.6k}
N 760 -130 760 -100 {lab=rsb}
C {lab_wire.sym} 760 -115 0 0 {name=l68 sig_type=std_logic lab=rsb}
N 760 -40 760 -20 {lab=hqb}
C {lab_wire.sym} 760 -30 0 0 {name=l70 sig_type=std_logic lab=hqb}
C {sg13g2_pr/rhigh.sym} 760 10 0 0 {name=Q4H model=rhigh spiceprefix=X w=1u l=0.5u body=vss value=0.9k}
C {sg13g2_pr/rppd.sym} 1060 -70 0 0 {name=Q3 model=rppd spiceprefix=X w=1u l=37.09u body=vss value=9.6k}
N 1060 -130 1060 -100 {lab=rsa}
C {lab_wire.sym} 1060 -115 0 0 {name=l67 sig_type=std_logic lab=rsa}
N 1060 -40 1060 -20 {lab=hqa}
C {lab_wire.sym} 1060 -30 0 0 {name=l71 sig_type=std_logic lab=hqa}
C {sg13g2_pr/rhigh.sym} 1060 10 0 0 {name=Q3H model=rhigh spiceprefix=X w=1u l=0.5u body=vss value=0.9k}
T {XQ3, XQ4: copy of the
VDTA degeneration,
rhigh in XQ3H, XQ4H} 880 -60 0 0 0.2 0.2 {}
N 760 40 1220 40 {lab=rt}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 300 0 0 {name=Q7 model=sg13_hv_nmos spiceprefix=X w=1.08u l=4u ng=1}
N 800 270 800 40 {lab=rt}
N 800 330 800 560 {lab=vss}
N 800 300 810 300 {lab=vss}
N 810 300 810 330 {lab=vss}
N 810 330 800 330 {lab=vss}
N 760 300 740 300 {lab=nb}
N 740 300 740 220 {lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 300 0 0 {name=Q8 model=sg13_hv_nmos spiceprefix=X w=1.08u l=4u ng=1}
N 940 270 940 40 {lab=rt}
N 940 330 940 560 {lab=vss}
N 940 300 950 300 {lab=vss}
N 950 300 950 330 {lab=vss}
N 950 330 940 330 {lab=vss}
N 900 300 880 300 {lab=nb}
N 880 300 880 220 {lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 300 0 0 {name=Q9 model=sg13_hv_nmos spiceprefix=X w=1.08u l=4u ng=1}
N 1080 270 1080 40 {lab=rt}
N 1080 330 1080 560 {lab=vss}
N 1080 300 1090 300 {lab=vss}
N 1090 300 1090 330 {lab=vss}
N 1090 330 1080 330 {lab=vss}
N 1040 300 1020 300 {lab=nb}
N 1020 300 1020 220 {lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=Q10 model=sg13_hv_nmos spiceprefix=X w=1.08u l=4u ng=1}
N 1220 270 1220 40 {lab=rt}
N 1220 330 1220 560 {lab=vss}
N 1220 300 1230 300 {lab=vss}
N 1230 300 1230 330 {lab=vss}
N 1230 330 1220 330 {lab=vss}
N 1180 300 1160 300 {lab=nb}
N 1160 300 1160 220 {lab=nb}
T {XQ7-10: tail units} 1300 280 0 0 0.2 0.2 {}
N -900 460 700 460 {lab=nb}
N 700 460 700 220 {lab=nb}
N 700 220 1160 220 {lab=nb}
N 1060 -340 1770 -340 {lab=rz}
C {sg13g2_pr/rppd.sym} 1300 -240 0 0 {name=Q11 model=rppd spiceprefix=X w=1u l=76.66u body=vss value=20.0k}
N 1300 -340 1300 -270 {lab=rz}
N 1300 -210 1300 -170 {lab=rp1}
C {lab_wire.sym} 1300 -190 0 0 {name=l22 sig_type=std_logic lab=rp1}
C {sg13g2_pr/rppd.sym} 1300 -140 0 0 {name=Q12 model=rppd spiceprefix=X w=1u l=76.66u body=vss value=20.0k}
N 1300 -110 1300 -60 {lab=vmid}
C {sg13g2_pr/rppd.sym} 1480 -240 0 0 {name=Q13 model=rppd spiceprefix=X w=1u l=76.66u body=vss value=20.0k}
N 1480 -340 1480 -270 {lab=rz}
N 1480 -210 1480 -170 {lab=rp2}
C {lab_wire.sym} 1480 -190 0 0 {name=l23 sig_type=std_logic lab=rp2}
C {sg13g2_pr/rppd.sym} 1480 -140 0 0 {name=Q14 model=rppd spiceprefix=X w=1u l=76.66u body=vss value=20.0k}
N 1480 -110 1480 -60 {lab=vmid}
N 1300 -60 1480 -60 {lab=vmid}
C {lab_pin.sym} 1300 -60 0 0 {name=l24 sig_type=std_logic lab=vmid}
T {XQ11-14: port units, two in series and
two in parallel average four draws} 1300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -320 1 1 {name=A8 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -200 3 1 {name=A7 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 1740 -340 1740 -180 {lab=rz}
N 1740 -180 1770 -180 {lab=rz}
N 1830 -340 1860 -340 {lab=rzs}
N 1860 -340 1860 -180 {lab=rzs}
N 1830 -180 1860 -180 {lab=rzs}
N 1800 -300 1800 -280 {lab=vss}
C {lab_pin.sym} 1800 -280 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1800 -220 1800 -240 {lab=vdd}
C {lab_pin.sym} 1800 -240 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 1800 -340 1800 -360 {lab=vdd}
C {lab_pin.sym} 1800 -360 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 1800 -180 1800 -160 {lab=vss}
C {lab_pin.sym} 1800 -160 0 1 {name=l28 sig_type=std_logic lab=vss}
N 1860 -260 2700 -260 {lab=rzs}
T {XA7, XA8: always on, matches the
reference chopper in series with vref} 1900 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -80 1 1 {name=F4 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 40 3 1 {name=F3 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 1770 -100 1740 -100 {lab=c}
N 1740 -100 1740 60 {lab=c}
N 1740 60 1770 60 {lab=c}
N 1680 -20 1740 -20 {lab=c}
C {lab_pin.sym} 1680 -20 0 0 {name=l29 sig_type=std_logic lab=c}
N 1830 -100 1860 -100 {lab=vref}
N 1830 60 1860 60 {lab=vref}
N 1800 -60 1800 -40 {lab=s}
C {lab_pin.sym} 1800 -40 0 1 {name=l30 sig_type=std_logic lab=s}
N 1800 20 1800 0 {lab=sb}
C {lab_pin.sym} 1800 0 0 1 {name=l31 sig_type=std_logic lab=sb}
N 1800 -100 1800 -120 {lab=vdd}
C {lab_pin.sym} 1800 -120 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 1800 60 1800 80 {lab=vss}
C {lab_pin.sym} 1800 80 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 160 1 1 {name=F2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.45u ng=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 280 3 1 {name=F1 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 1770 140 1740 140 {lab=d}
N 1740 140 1740 300 {lab=d}
N 1740 300 1770 300 {lab=d}
N 1680 220 1740 220 {lab=d}
C {lab_pin.sym} 1680 220 0 0 {name=l34 sig_type=std_logic lab=d}
N 1830 140 1860 140 {lab=vref}
N 1830 300 1860 300 {lab=vref}
N 1800 180 1800 200 {lab=sb}
C {lab_pin.sym} 1800 200 0 1 {name=l35 sig_type=std_logic lab=sb}
N 1800 260 1800 240 {lab=s}
C {lab_pin.sym} 1800 240 0 1 {name=l36 sig_type=std_logic lab=s}
N 1800 140 1800 120 {lab=vdd}
C {lab_pin.sym} 1800 120 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 1800 300 1800 320 {lab=vss}
C {lab_pin.sym} 1800 320 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1860 -100 1860 300 {lab=vref}
N 1860 100 2700 100 {lab=vref}
T {XF1-4: the replica inverts, so vref = vmid - step
while s is high and vmid + step while s is low} 1900 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 490 0 0 {name=CP8 model=cparasitic C=5f spiceprefix=X}
N 1300 460 1300 440 {lab=rz}
C {lab_pin.sym} 1300 440 0 0 {name=l40 sig_type=std_logic lab=rz}
N 1300 520 1300 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 490 0 0 {name=CP9 model=cparasitic C=3f spiceprefix=X}
N 1400 460 1400 440 {lab=pr}
C {lab_pin.sym} 1400 440 0 0 {name=l41 sig_type=std_logic lab=pr}
N 1400 520 1400 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 490 0 0 {name=CP10 model=cparasitic C=3f spiceprefix=X}
N 1500 460 1500 440 {lab=nr}
C {lab_pin.sym} 1500 440 0 0 {name=l42 sig_type=std_logic lab=nr}
N 1500 520 1500 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 490 0 0 {name=CP11 model=cparasitic C=3f spiceprefix=X}
N 1600 460 1600 440 {lab=a}
C {lab_pin.sym} 1600 440 0 0 {name=l43 sig_type=std_logic lab=a}
N 1600 520 1600 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 490 0 0 {name=CP12 model=cparasitic C=3f spiceprefix=X}
N 1700 460 1700 440 {lab=b}
C {lab_pin.sym} 1700 440 0 0 {name=l44 sig_type=std_logic lab=b}
N 1700 520 1700 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 490 0 0 {name=CP13 model=cparasitic C=3f spiceprefix=X}
N 1800 460 1800 440 {lab=c}
C {lab_pin.sym} 1800 440 0 0 {name=l45 sig_type=std_logic lab=c}
N 1800 520 1800 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 490 0 0 {name=CP14 model=cparasitic C=3f spiceprefix=X}
N 1900 460 1900 440 {lab=d}
C {lab_pin.sym} 1900 440 0 0 {name=l46 sig_type=std_logic lab=d}
N 1900 520 1900 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 490 0 0 {name=CP15 model=cparasitic C=2f spiceprefix=X}
N 2000 460 2000 440 {lab=vref}
C {lab_pin.sym} 2000 440 0 0 {name=l47 sig_type=std_logic lab=vref}
N 2000 520 2000 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 490 0 0 {name=CP16 model=cparasitic C=2f spiceprefix=X}
N 2100 460 2100 440 {lab=rzs}
C {lab_pin.sym} 2100 440 0 0 {name=l48 sig_type=std_logic lab=rzs}
N 2100 520 2100 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 490 0 0 {name=CP25 model=cparasitic C=1f spiceprefix=X}
N 2200 460 2200 440 {lab=rd}
C {lab_pin.sym} 2200 440 0 0 {name=l49 sig_type=std_logic lab=rd}
N 2200 520 2200 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 490 0 0 {name=CP26 model=cparasitic C=1f spiceprefix=X}
N 2300 460 2300 440 {lab=rt}
C {lab_pin.sym} 2300 440 0 0 {name=l50 sig_type=std_logic lab=rt}
N 2300 520 2300 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 490 0 0 {name=CP27 model=cparasitic C=1f spiceprefix=X}
N 2400 460 2400 440 {lab=rsa}
C {lab_pin.sym} 2400 440 0 0 {name=l51 sig_type=std_logic lab=rsa}
N 2400 520 2400 560 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 490 0 0 {name=CP28 model=cparasitic C=1f spiceprefix=X}
N 2500 460 2500 440 {lab=rsb}
C {lab_pin.sym} 2500 440 0 0 {name=l52 sig_type=std_logic lab=rsb}
N 2500 520 2500 560 {lab=vss}
C {lab_wire.sym} -100 -250 0 0 {name=l60 sig_type=std_logic lab=a}
C {lab_wire.sym} -100 -30 0 0 {name=l61 sig_type=std_logic lab=b}
C {lab_wire.sym} 400 -280 0 0 {name=l62 sig_type=std_logic lab=pr}
C {lab_wire.sym} 400 200 0 0 {name=l63 sig_type=std_logic lab=nr}
C {lab_wire.sym} 880 -380 0 0 {name=l64 sig_type=std_logic lab=rd}
C {lab_wire.sym} 1200 -340 0 0 {name=l65 sig_type=std_logic lab=rz}
C {lab_wire.sym} 880 40 0 0 {name=l66 sig_type=std_logic lab=rt}
T {Operating point in green: ngspice .op at tt, 27 C, vdd = 3.3 V, vmid = 1.65 V, s high, nb from a 3.8 uA diode tail unit} -900 -700 0 0 0.25 0.25 {layer=4}
T {0.46 uA each} -880 -290 0 0 0.2 0.2 {layer=4}
T {1.677 V} -370 -385 0 0 0.2 0.2 {layer=4}
T {1.664 V} -60 -272 0 0 0.2 0.2 {layer=4}
T {1.650 V} -400 -165 0 0 0.2 0.2 {layer=4}
T {1.634 V} -60 -52 0 0 0.2 0.2 {layer=4}
T {1.618 V} -285 67 0 0 0.2 0.2 {layer=4}
T {1.61 uA} -620 235 0 0 0.2 0.2 {layer=4}
T {1.664 V} 420 -302 0 0 0.2 0.2 {layer=4}
T {1.634 V} 420 178 0 0 0.2 0.2 {layer=4}
T {off} 480 -430 0 0 0.2 0.2 {layer=4}
T {1.933 V} 900 -402 0 0 0.2 0.2 {layer=4}
T {7.44 uA} 775 -420 0 0 0.2 0.2 {layer=4}
T {7.44 uA} 1075 -420 0 0 0.2 0.2 {layer=4}
T {1.623 V} 1220 -362 0 0 0.2 0.2 {layer=4}
T {7.44 uA} 775 -212 0 0 0.2 0.2 {layer=4}
T {8.82 uA} 1075 -232 0 0 0.2 0.2 {layer=4}
T {0.793 V} 775 -127 0 0 0.2 0.2 {layer=4}
T {0.722 V} 700 -37 0 0 0.2 0.2 {layer=4}
T {0.808 V} 1075 -127 0 0 0.2 0.2 {layer=4}
T {0.723 V} 1000 -37 0 0 0.2 0.2 {layer=4}
T {0.715 V} 900 18 0 0 0.2 0.2 {layer=4}
T {4.06 uA each, 16.3 uA in all} 1300 300 0 0 0.2 0.2 {layer=4}
T {1.636 V} 1315 -192 0 0 0.2 0.2 {layer=4}
T {1.36 uA from vmid into rz} 1300 15 0 0 0.2 0.2 {layer=4}
T {1.623 V} 2400 -282 0 0 0.2 0.2 {layer=4}
T {1.618 V, equal to d while s is high} 2300 78 0 0 0.2 0.2 {layer=4}
