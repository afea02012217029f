v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {vddl_detect: vddl-present detector shared by the level shifters} -800 -1160 0 0 0.5 0.5 {}
T {pull-up chain from vdd} -640 -1000 0 0 0.3 0.3 {}
T {vddl sense, discharge and keeper} -620 560 0 0 0.3 0.3 {}
T {output inverters} 0 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -800 -920 0 1 {name=p1 lab=vdd}
C {iopin.sym} -800 -200 0 1 {name=p2 lab=vddl}
C {iopin.sym} -800 500 0 1 {name=p3 lab=vss}
C {iopin.sym} 760 -240 0 0 {name=p4 lab=present}
C {iopin.sym} 760 100 0 0 {name=p5 lab=absent}
N -800 -920 600 -920 {lab=vdd}
N -800 500 600 500 {lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} -420 -840 0 0 {name=Mu0 model=sg13_hv_pmos spiceprefix=X w=0.3u l=4u ng=1}
N -400 -870 -400 -920 {lab=vdd}
N -390 -920 -390 0 {lab=vdd}
N -440 -840 -460 -840 {lab=pu0}
N -460 -840 -460 -810 {lab=pu0}
N -460 -810 -400 -810 {lab=pu0}
N -400 -840 -390 -840 {lab=vdd}
N -400 -810 -400 -730 {lab=pu0}
C {lab_wire.sym} -400 -790 3 0 {name=lw0 sig_type=std_logic lab=pu0}
C {sg13g2_pr/cap_cpara.sym} -430 -760 1 0 {name=Cu0 model=cparasitic C=1f spiceprefix=X hide_texts=true}
C {lab_pin.sym} -460 -760 0 0 {name=lv0 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -700 0 0 {name=Mu1 model=sg13_hv_pmos spiceprefix=X w=0.3u l=40u ng=1}
N -440 -700 -540 -700 {lab=vddl}
N -400 -700 -390 -700 {lab=vdd}
N -400 -670 -400 -590 {lab=pu1}
C {lab_wire.sym} -400 -650 3 0 {name=lw1 sig_type=std_logic lab=pu1}
C {sg13g2_pr/cap_cpara.sym} -430 -620 1 0 {name=Cu1 model=cparasitic C=1f spiceprefix=X hide_texts=true}
C {lab_pin.sym} -460 -620 0 0 {name=lv1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -560 0 0 {name=Mu2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=40u ng=1}
N -440 -560 -540 -560 {lab=vddl}
N -400 -560 -390 -560 {lab=vdd}
N -400 -530 -400 -450 {lab=pu2}
C {lab_wire.sym} -400 -510 3 0 {name=lw2 sig_type=std_logic lab=pu2}
C {sg13g2_pr/cap_cpara.sym} -430 -480 1 0 {name=Cu2 model=cparasitic C=1f spiceprefix=X hide_texts=true}
C {lab_pin.sym} -460 -480 0 0 {name=lv2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -420 0 0 {name=Mu3 model=sg13_hv_pmos spiceprefix=X w=0.3u l=40u ng=1}
N -440 -420 -540 -420 {lab=vddl}
N -400 -420 -390 -420 {lab=vdd}
N -400 -390 -400 -310 {lab=pu3}
C {lab_wire.sym} -400 -370 3 0 {name=lw3 sig_type=std_logic lab=pu3}
C {sg13g2_pr/cap_cpara.sym} -430 -340 1 0 {name=Cu3 model=cparasitic C=1f spiceprefix=X hide_texts=true}
C {lab_pin.sym} -460 -340 0 0 {name=lv3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -280 0 0 {name=Mu4 model=sg13_hv_pmos spiceprefix=X w=0.3u l=40u ng=1}
N -440 -280 -540 -280 {lab=vddl}
N -400 -280 -390 -280 {lab=vdd}
N -400 -250 -400 -170 {lab=pu4}
C {lab_wire.sym} -400 -230 3 0 {name=lw4 sig_type=std_logic lab=pu4}
C {sg13g2_pr/cap_cpara.sym} -430 -200 1 0 {name=Cu4 model=cparasitic C=1f spiceprefix=X hide_texts=true}
C {lab_pin.sym} -460 -200 0 0 {name=lv4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -140 0 0 {name=Mu5 model=sg13_hv_pmos spiceprefix=X w=0.3u l=40u ng=1}
N -440 -140 -540 -140 {lab=vddl}
N -400 -140 -390 -140 {lab=vdd}
N -400 -110 -400 -30 {lab=pu5}
C {lab_wire.sym} -400 -90 3 0 {name=lw5 sig_type=std_logic lab=pu5}
C {sg13g2_pr/cap_cpara.sym} -430 -60 1 0 {name=Cu5 model=cparasitic C=1f spiceprefix=X hide_texts=true}
C {lab_pin.sym} -460 -60 0 0 {name=lv5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 0 0 0 {name=Mu6 model=sg13_hv_pmos spiceprefix=X w=0.3u l=40u ng=1}
N -440 0 -540 0 {lab=vddl}
N -400 0 -390 0 {lab=vdd}
N -400 30 -400 120 {lab=sense}
N -540 -700 -540 0 {lab=vddl}
T {XMu0: its diode drop
lowers the chain's overdrive} -340 -900 0 0 0.2 0.2 {}
T {XCu0-XCu5: 1 fF
on each chain node} -720 -860 0 0 0.2 0.2 {}

N -800 -200 -540 -200 {lab=vddl}
T {XMu1-XMu6: gated by vddl, so the
chain is weakest while vddl is present.
240 um of channel keeps the pull-up
under 20 nA at 3.6 V} -760 -160 0 0 0.2 0.2 {}

N -400 120 40 120 {lab=sense}
C {lab_wire.sym} -300 120 0 0 {name=l19 sig_type=std_logic lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 280 0 0 {name=Md model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u ng=1}
N -400 250 -400 120 {lab=sense}
N -400 310 -400 500 {lab=vss}
N -400 280 -390 280 {lab=vss}
N -390 280 -390 310 {lab=vss}
N -390 310 -400 310 {lab=vss}
N -440 280 -470 280 {lab=vddl}
C {lab_pin.sym} -470 280 0 0 {name=l20 sig_type=std_logic lab=vddl}
T {XMd: senses vddl and sinks
far more than the chain} -380 330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -560 380 0 1 {name=Mr model=sg13_hv_nmos spiceprefix=X w=0.3u l=10u ng=1}
N -580 350 -580 -200 {lab=vddl}
N -580 410 -580 500 {lab=vss}
N -580 380 -590 380 {lab=vss}
N -590 380 -590 410 {lab=vss}
N -590 410 -580 410 {lab=vss}
N -540 380 -510 380 {lab=absent}
C {lab_pin.sym} -510 380 0 1 {name=l23 sig_type=std_logic lab=absent}
T {XMr: pulls a floating vddl
to 0 V with a few uA, so
any supply overrides it} -780 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -80 -100 0 1 {name=Mk model=sg13_hv_pmos spiceprefix=X w=0.3u l=4u ng=1}
N -100 -130 -100 -920 {lab=vdd}
N -100 -100 -110 -100 {lab=vdd}
N -110 -100 -110 -130 {lab=vdd}
N -110 -130 -100 -130 {lab=vdd}
N -100 -70 -100 120 {lab=sense}
N -60 -100 -40 -100 {lab=present}
N -40 -100 -40 -300 {lab=present}
N -40 -300 180 -300 {lab=present}
N 180 -300 180 100 {lab=present}
T {XMk: weak keeper,
so XMd still wins
at 1.08 V} -240 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -20 150 0 0 {name=Cab2 model=cparasitic C=3f spiceprefix=X}
N -20 180 -20 200 {lab=vss}
C {lab_pin.sym} -20 200 0 1 {name=l21 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 80 -100 0 0 {name=Mpp model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
N 100 -130 100 -920 {lab=vdd}
N 100 -100 110 -100 {lab=vdd}
N 110 -100 110 -130 {lab=vdd}
N 110 -130 100 -130 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 300 0 0 {name=Mpn model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 100 330 100 500 {lab=vss}
N 100 300 110 300 {lab=vss}
N 110 300 110 330 {lab=vss}
N 110 330 100 330 {lab=vss}
N 60 -100 40 -100 {lab=sense}
N 40 -100 40 120 {lab=sense}
N 40 120 40 300 {lab=sense}
N 40 300 60 300 {lab=sense}
N 100 -70 100 270 {lab=present}
N 100 100 380 100 {lab=present}
N 300 100 300 -240 {lab=present}
N 300 -240 760 -240 {lab=present}
T {XMpp: present is high
while vddl is up} 120 -620 0 0 0.2 0.2 {}
T {XMpn: trips near mid-supply, below
the level that the chain alone
reaches at slow_cold} 130 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 130 0 0 {name=Cpr model=cparasitic C=10f spiceprefix=X}
N 220 160 220 180 {lab=vss}
C {lab_pin.sym} 220 180 0 1 {name=l22 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 420 -100 0 0 {name=Mab model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
N 440 -130 440 -920 {lab=vdd}
N 440 -100 450 -100 {lab=vdd}
N 450 -100 450 -130 {lab=vdd}
N 450 -130 440 -130 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=Man model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 440 330 440 500 {lab=vss}
N 440 300 450 300 {lab=vss}
N 450 300 450 330 {lab=vss}
N 450 330 440 330 {lab=vss}
N 400 -100 380 -100 {lab=present}
N 380 -100 380 100 {lab=present}
N 380 100 380 300 {lab=present}
N 380 300 400 300 {lab=present}
N 440 -70 440 270 {lab=absent}
N 440 100 760 100 {lab=absent}
T {XMab, XMan: the shifters' XMfb gates and XMr
load this inverter rather than the weak sense
node, so the time to force power-down does not
grow with the number of shifters} 470 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 130 0 0 {name=Cab model=cparasitic C=10f spiceprefix=X}
N 620 160 620 180 {lab=vss}
C {lab_pin.sym} 620 180 0 1 {name=l24 sig_type=std_logic lab=vss}
T {XCpr, XCab: the present and
absent nets to the shifters} 470 -60 0 0 0.2 0.2 {}
T {Operating point in green: ngspice transient of the lvlshift_dev bench at tt, 27 C, vdd = 3.3 V, design run of 9c76604,
the detector held at vddl = 1.2 V from the start (xdetc), levels read at 13 us. It draws 5.78 nA from vdd.
With vddl lost (xdet, 16.9 us) sense is at 3.289 V, present at 0 V and absent at 3.3 V} -800 -1100 0 0 0.25 0.25 {layer=4}
T {3.3 V} -760 -950 0 0 0.2 0.2 {layer=4}
T {1.2 V} -760 -230 0 0 0.2 0.2 {layer=4}
T {2.657 V} -375 -790 0 0 0.2 0.2 {layer=4}
T {2.623 V} -375 -650 0 0 0.2 0.2 {layer=4}
T {2.586 V} -375 -510 0 0 0.2 0.2 {layer=4}
T {2.542 V} -375 -370 0 0 0.2 0.2 {layer=4}
T {2.490 V} -375 -230 0 0 0.2 0.2 {layer=4}
T {2.419 V} -375 -90 0 0 0.2 0.2 {layer=4}
T {44 uV} -250 90 0 0 0.2 0.2 {layer=4}
T {3.3 V} 560 -270 0 0 0.2 0.2 {layer=4}
T {0 V} 560 70 0 0 0.2 0.2 {layer=4}
