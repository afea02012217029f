v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {vdta: two inverting degenerated NMOS pairs with PMOS mirror loads, z = -(p - n) and x = -(z - vmid) at g = 1} -1400 -1200 0 0 0.5 0.5 {}
T {input stage} -1060 -960 0 0 0.3 0.3 {}
T {output stage} 740 -960 0 0 0.3 0.3 {}
T {park switch} 300 40 0 0 0.3 0.3 {}
T {park switch} 2050 40 0 0 0.3 0.3 {}
C {iopin.sym} -1400 -880 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1400 480 0 1 {name=p2 lab=vss}
C {iopin.sym} -1400 240 0 1 {name=p3 lab=vmid}
C {iopin.sym} -1400 -140 0 1 {name=p4 lab=nb}
C {iopin.sym} -1400 320 0 1 {name=p5 lab=pd}
C {iopin.sym} -1400 -500 0 1 {name=p6 lab=p}
C {iopin.sym} -1400 -400 0 1 {name=p7 lab=n}
C {iopin.sym} 540 -300 0 0 {name=p8 lab=z}
C {iopin.sym} 2450 -600 0 0 {name=p9 lab=x}
N -1400 -880 2250 -880 {lab=vdd}
N -1400 480 2250 480 {lab=vss}
N -1400 -140 1360 -140 {lab=nb}
N -1400 240 2150 240 {lab=vmid}
N -1400 320 2210 320 {lab=pd}

C {sg13g2_pr/sg13_hv_nmos.sym} -300 -400 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=32u l=1u ng=4}
N -1400 -500 -400 -500 {lab=p}
N -400 -500 -400 -400 {lab=p}
N -400 -400 -320 -400 {lab=p}
N -280 -400 -240 -400 {lab=vss}
N -240 -400 -240 40 {lab=vss}
N -240 40 -240 140 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -1040 -400 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=32u l=1u ng=4}
N -1400 -400 -1060 -400 {lab=n}
N -1020 -400 -960 -400 {lab=vss}
N -960 -400 -960 40 {lab=vss}
T {XM1, XM2: gm/Id near 19 at 8.1 uA; wider buys little linearity
and loads the previous node. XM2 drives the diode, so that
z = -(p - n)} -200 -560 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -280 -310 0 0 {name=R1 model=rppd spiceprefix=X w=1u l=37.09u body=vss value=9.6k}
N -280 -370 -280 -340 {lab=sa1}
C {lab_wire.sym} -280 -355 0 0 {name=l1 sig_type=std_logic lab=sa1}
N -280 -280 -280 -260 {lab=ha1}
C {lab_wire.sym} -280 -270 0 0 {name=l11 sig_type=std_logic lab=ha1}
C {sg13g2_pr/rhigh.sym} -280 -230 0 0 {name=R1H model=rhigh spiceprefix=X w=1u l=0.5u body=vss value=0.9k}
C {sg13g2_pr/rppd.sym} -1020 -310 0 0 {name=R2 model=rppd spiceprefix=X w=1u l=37.09u body=vss value=9.6k}
N -1020 -370 -1020 -340 {lab=sb1}
C {lab_wire.sym} -1020 -355 0 0 {name=l2 sig_type=std_logic lab=sb1}
N -1020 -280 -1020 -260 {lab=hb1}
C {lab_wire.sym} -1020 -270 0 0 {name=l12 sig_type=std_logic lab=hb1}
C {sg13g2_pr/rhigh.sym} -1020 -230 0 0 {name=R2H model=rhigh spiceprefix=X w=1u l=0.5u body=vss value=0.9k}
N -1020 -200 -280 -200 {lab=t1}
C {lab_wire.sym} -780 -200 0 0 {name=l3 sig_type=std_logic lab=t1}
T {XR1, XR2: 9.6 kOhm of rppd, and XR1H, XR2H 0.9 kOhm of rhigh
in series: 10.5 kOhm at 27 C, g = 1 at a 16.2 uA tail at typical.
rhigh falls with temperature, so at -40 C the degeneration is 1.5%
higher against the port resistors and the servo gives cold stages
more current and a lower third harmonic; rhigh at its 0.5 um least
length; 1 um wide because the edge spread of a 0.5 um bar set most
of the stage mismatch} -200 -480 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -740 0 1 {name=M3 model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N -1020 -770 -1020 -880 {lab=vdd}
N -1020 -740 -1030 -740 {lab=vdd}
N -1030 -740 -1030 -770 {lab=vdd}
N -1030 -770 -1020 -770 {lab=vdd}
N -940 -740 -940 -660 {lab=d1}
N -940 -660 -1020 -660 {lab=d1}
N -1020 -710 -1020 -660 {lab=d1}
N -1020 -660 -1020 -430 {lab=d1}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -740 0 0 {name=M4 model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N -280 -770 -280 -880 {lab=vdd}
N -280 -740 -270 -740 {lab=vdd}
N -270 -740 -270 -770 {lab=vdd}
N -270 -770 -280 -770 {lab=vdd}
N -280 -710 -280 -600 {lab=z}
N -280 -600 -280 -430 {lab=z}
N -980 -740 -320 -740 {lab=d1}
C {lab_wire.sym} -650 -740 0 0 {name=l4 sig_type=std_logic lab=d1}
T {XM3, XM4: small gate area keeps the mirror pole clear of
the z pole, 4 um2 for matching} -200 -860 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -880 -60 0 0 {name=T1 model=sg13_hv_nmos spiceprefix=X w=1.08u l=4u ng=1}
N -860 -90 -860 -200 {lab=t1}
N -900 -60 -920 -60 {lab=nb}
N -920 -60 -920 -140 {lab=nb}
N -860 -60 -850 -60 {lab=vss}
N -850 -60 -850 -30 {lab=vss}
N -850 -30 -860 -30 {lab=vss}
N -860 -30 -860 40 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 -60 0 0 {name=T2 model=sg13_hv_nmos spiceprefix=X w=1.08u l=4u ng=1}
N -700 -90 -700 -200 {lab=t1}
N -740 -60 -760 -60 {lab=nb}
N -760 -60 -760 -140 {lab=nb}
N -700 -60 -690 -60 {lab=vss}
N -690 -60 -690 -30 {lab=vss}
N -690 -30 -700 -30 {lab=vss}
N -700 -30 -700 40 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -60 0 0 {name=T3 model=sg13_hv_nmos spiceprefix=X w=1.08u l=4u ng=1}
N -540 -90 -540 -200 {lab=t1}
N -580 -60 -600 -60 {lab=nb}
N -600 -60 -600 -140 {lab=nb}
N -540 -60 -530 -60 {lab=vss}
N -530 -60 -530 -30 {lab=vss}
N -530 -30 -540 -30 {lab=vss}
N -540 -30 -540 40 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -60 0 0 {name=T4 model=sg13_hv_nmos spiceprefix=X w=1.08u l=4u ng=1}
N -380 -90 -380 -200 {lab=t1}
N -420 -60 -440 -60 {lab=nb}
N -440 -60 -440 -140 {lab=nb}
N -380 -60 -370 -60 {lab=vss}
N -370 -60 -370 -30 {lab=vss}
N -370 -30 -380 -30 {lab=vss}
N -380 -30 -380 40 {lab=vss}
N -960 40 -240 40 {lab=vss}
N -620 40 -620 480 {lab=vss}
T {XT1-4: tail units, drawn as separate devices; 4 um long for
matching, 8% wider than the servo's diode so that nb and its
reset level match the longer XR1} -200 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -400 0 0 {name=M5 model=sg13_hv_nmos spiceprefix=X w=32u l=1u ng=4}
N -280 -600 400 -600 {lab=z}
N 400 -600 1400 -600 {lab=z}
N 1400 -600 1400 -400 {lab=z}
N 1400 -400 1480 -400 {lab=z}
N 1520 -400 1560 -400 {lab=vss}
N 1560 -400 1560 40 {lab=vss}
N 1560 40 1560 140 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -400 0 0 {name=M6 model=sg13_hv_nmos spiceprefix=X w=32u l=1u ng=4}
N 680 240 680 -400 {lab=vmid}
N 680 -400 740 -400 {lab=vmid}
N 780 -400 840 -400 {lab=vss}
N 840 -400 840 40 {lab=vss}
T {XM5, XM6: as XM1, XM2; x = -z, so the supply
ripple of the two stages cancels at x} 1600 -560 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1520 -310 0 0 {name=R3 model=rppd spiceprefix=X w=1u l=37.09u body=vss value=9.6k}
N 1520 -370 1520 -340 {lab=sa2}
C {lab_wire.sym} 1520 -355 0 0 {name=l5 sig_type=std_logic lab=sa2}
N 1520 -280 1520 -260 {lab=ha2}
C {lab_wire.sym} 1520 -270 0 0 {name=l13 sig_type=std_logic lab=ha2}
C {sg13g2_pr/rhigh.sym} 1520 -230 0 0 {name=R3H model=rhigh spiceprefix=X w=1u l=0.5u body=vss value=0.9k}
C {sg13g2_pr/rppd.sym} 780 -310 0 0 {name=R4 model=rppd spiceprefix=X w=1u l=37.09u body=vss value=9.6k}
N 780 -370 780 -340 {lab=sb2}
C {lab_wire.sym} 780 -355 0 0 {name=l6 sig_type=std_logic lab=sb2}
N 780 -280 780 -260 {lab=hb2}
C {lab_wire.sym} 780 -270 0 0 {name=l14 sig_type=std_logic lab=hb2}
C {sg13g2_pr/rhigh.sym} 780 -230 0 0 {name=R4H model=rhigh spiceprefix=X w=1u l=0.5u body=vss value=0.9k}
N 780 -200 1520 -200 {lab=t2}
C {lab_wire.sym} 1020 -200 0 0 {name=l7 sig_type=std_logic lab=t2}
T {XR3, XR4: as XR1, XR2} 1600 -440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 -740 0 1 {name=M7 model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 780 -770 780 -880 {lab=vdd}
N 780 -740 770 -740 {lab=vdd}
N 770 -740 770 -770 {lab=vdd}
N 770 -770 780 -770 {lab=vdd}
N 860 -740 860 -660 {lab=d2}
N 860 -660 780 -660 {lab=d2}
N 780 -710 780 -660 {lab=d2}
N 780 -660 780 -430 {lab=d2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -740 0 0 {name=M8 model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 1520 -770 1520 -880 {lab=vdd}
N 1520 -740 1530 -740 {lab=vdd}
N 1530 -740 1530 -770 {lab=vdd}
N 1530 -770 1520 -770 {lab=vdd}
N 1520 -710 1520 -600 {lab=x}
N 1520 -600 1520 -430 {lab=x}
N 820 -740 1480 -740 {lab=d2}
C {lab_wire.sym} 1150 -740 0 0 {name=l8 sig_type=std_logic lab=d2}
T {XM7, XM8: as XM3, XM4} 1600 -860 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 920 -60 0 0 {name=T5 model=sg13_hv_nmos spiceprefix=X w=1.08u l=4u ng=1}
N 940 -90 940 -200 {lab=t2}
N 900 -60 880 -60 {lab=nb}
N 880 -60 880 -140 {lab=nb}
N 940 -60 950 -60 {lab=vss}
N 950 -60 950 -30 {lab=vss}
N 950 -30 940 -30 {lab=vss}
N 940 -30 940 40 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -60 0 0 {name=T6 model=sg13_hv_nmos spiceprefix=X w=1.08u l=4u ng=1}
N 1100 -90 1100 -200 {lab=t2}
N 1060 -60 1040 -60 {lab=nb}
N 1040 -60 1040 -140 {lab=nb}
N 1100 -60 1110 -60 {lab=vss}
N 1110 -60 1110 -30 {lab=vss}
N 1110 -30 1100 -30 {lab=vss}
N 1100 -30 1100 40 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -60 0 0 {name=T7 model=sg13_hv_nmos spiceprefix=X w=1.08u l=4u ng=1}
N 1260 -90 1260 -200 {lab=t2}
N 1220 -60 1200 -60 {lab=nb}
N 1200 -60 1200 -140 {lab=nb}
N 1260 -60 1270 -60 {lab=vss}
N 1270 -60 1270 -30 {lab=vss}
N 1270 -30 1260 -30 {lab=vss}
N 1260 -30 1260 40 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -60 0 0 {name=T8 model=sg13_hv_nmos spiceprefix=X w=1.08u l=4u ng=1}
N 1420 -90 1420 -200 {lab=t2}
N 1380 -60 1360 -60 {lab=nb}
N 1360 -60 1360 -140 {lab=nb}
N 1420 -60 1430 -60 {lab=vss}
N 1430 -60 1430 -30 {lab=vss}
N 1430 -30 1420 -30 {lab=vss}
N 1420 -30 1420 40 {lab=vss}
N 840 40 1560 40 {lab=vss}
N 1180 40 1180 480 {lab=vss}
T {XT5-8: tail units as XT1-4} 1600 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 420 140 0 1 {name=S1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 400 -600 400 110 {lab=z}
N 400 -300 540 -300 {lab=z}
N 400 140 -240 140 {lab=vss}
N 440 140 460 140 {lab=pd}
N 460 140 460 320 {lab=pd}
N 400 170 400 240 {lab=vmid}
C {sg13g2_pr/sg13_hv_nmos.sym} 2170 140 0 1 {name=S2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
N 1520 -600 2150 -600 {lab=x}
N 2150 -600 2450 -600 {lab=x}
N 2150 -600 2150 110 {lab=x}
N 2150 140 1560 140 {lab=vss}
N 2190 140 2210 140 {lab=pd}
N 2210 140 2210 320 {lab=pd}
N 2150 170 2150 240 {lab=vmid}
T {XS1, XS2: park z and x at vmid in power-down; the port resistor
already holds them with the tails off, so a small switch does,
and adds little load} -200 160 0 0 0.2 0.2 {}

T {Operating point in green: ngspice .op at tt, 27 C, vdd = 3.3 V, vmid = 1.65 V, p = n = vmid, pd low, z and x each loaded by its 20 kOhm port resistor to vmid,
nb from 3.80 uA into the bench's 1 um diode (ib bisected to g = 1). Run by hand from a copy of benches/vdta_stage.sp in /tmp (block xdut), with ammeters added in the
tail and mirror sources; signoff sim benches/design.toml vdta_stage --corner tt gives the same ibias_ua = 3.796, itail_ua = 16.244, nb_v = 1.1691 and vos_z_mv = 2.42} -1400 -1120 0 0 0.25 0.25 {layer=4}
T {3.3 V} -1300 -905 0 0 0.2 0.2 {layer=4}
T {1.65 V} -1300 -522 0 0 0.2 0.2 {layer=4}
T {1.65 V} -1300 -422 0 0 0.2 0.2 {layer=4}
T {1.169 V} -1300 -162 0 0 0.2 0.2 {layer=4}
T {1.65 V} -1300 218 0 0 0.2 0.2 {layer=4}
T {0 V} -1300 298 0 0 0.2 0.2 {layer=4}
T {0 V} -1300 458 0 0 0.2 0.2 {layer=4}
T {8.18 uA} -1005 -700 0 0 0.2 0.2 {layer=4}
T {8.19 uA} -265 -700 0 0 0.2 0.2 {layer=4}
T {1.897 V} -620 -765 0 0 0.2 0.2 {layer=4}
T {0.802 V} -1095 -362 0 0 0.2 0.2 {layer=4}
T {0.724 V} -1095 -282 0 0 0.2 0.2 {layer=4}
T {0.801 V} -355 -362 0 0 0.2 0.2 {layer=4}
T {0.724 V} -355 -282 0 0 0.2 0.2 {layer=4}
T {0.716 V} -760 -225 0 0 0.2 0.2 {layer=4}
T {4.06 uA each, 16.24 uA in all} -940 55 0 0 0.2 0.2 {layer=4}
T {8.12 uA} 795 -700 0 0 0.2 0.2 {layer=4}
T {8.13 uA} 1535 -700 0 0 0.2 0.2 {layer=4}
T {1.900 V} 1180 -765 0 0 0.2 0.2 {layer=4}
T {0.803 V} 705 -362 0 0 0.2 0.2 {layer=4}
T {0.725 V} 705 -282 0 0 0.2 0.2 {layer=4}
T {0.803 V} 1445 -362 0 0 0.2 0.2 {layer=4}
T {0.725 V} 1445 -282 0 0 0.2 0.2 {layer=4}
T {0.717 V} 1040 -225 0 0 0.2 0.2 {layer=4}
T {4.06 uA each, 16.24 uA in all} 860 55 0 0 0.2 0.2 {layer=4}
T {1.652 V, 2.4 mV above vmid} 0 -625 0 0 0.2 0.2 {layer=4}
T {1.650 V} 1850 -625 0 0 0.2 0.2 {layer=4}
T {off} 450 95 0 0 0.2 0.2 {layer=4}
T {off} 2200 95 0 0 0.2 0.2 {layer=4}
