v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {sfbuf: PMOS source follower from f4 to the output pin, with gate release and output park} -1000 -920 0 0 0.5 0.5 {}
T {mirror reference} -760 -800 0 0 0.3 0.3 {}
T {current source} -380 -800 0 0 0.3 0.3 {}
T {gate switches} 120 -800 0 0 0.3 0.3 {}
T {follower, output park and wire loads} 420 -800 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1000 500 0 1 {name=p2 lab=vss}
C {iopin.sym} -1000 -400 0 1 {name=p3 lab=vmid}
C {iopin.sym} -1000 -250 0 1 {name=p4 lab=vgn}
C {iopin.sym} -1000 200 0 1 {name=p5 lab=pd}
C {iopin.sym} -1000 260 0 1 {name=p6 lab=rel}
C {iopin.sym} -1000 320 0 1 {name=p7 lab=relb}
C {iopin.sym} -1000 100 0 1 {name=p8 lab=in}
C {iopin.sym} 900 -300 0 0 {name=p9 lab=out}
N -1000 -700 800 -700 {lab=vdd}
N -1000 500 800 500 {lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} -620 -600 0 0 {name=Md model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1}
N -600 -630 -600 -700 {lab=vdd}
N -600 -600 -590 -600 {lab=vdd}
N -590 -600 -590 -630 {lab=vdd}
N -590 -630 -600 -630 {lab=vdd}
N -640 -600 -660 -600 {lab=pg}
N -660 -600 -660 -540 {lab=pg}
N -660 -540 -600 -540 {lab=pg}
N -600 -570 -600 -430 {lab=pg}
N -600 -480 -500 -480 {lab=pg}
N -500 -480 -500 -640 {lab=pg}
C {lab_wire.sym} -550 -480 0 0 {name=l1 sig_type=std_logic lab=pg}
C {sg13g2_pr/cap_cpara.sym} -630 -480 1 0 {name=Cpg model=cparasitic C=5f spiceprefix=X hide_texts=true}
C {lab_pin.sym} -660 -480 0 0 {name=l2 sig_type=std_logic lab=vss}
T {XMd: mirror input, long for output
resistance and supply rejection} -900 -660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -620 -400 0 0 {name=Mrc model=sg13_hv_nmos spiceprefix=X w=20u l=1u ng=1}
N -1000 -400 -640 -400 {lab=vmid}
N -600 -400 -530 -400 {lab=vss}
C {lab_pin.sym} -530 -400 0 1 {name=l3 sig_type=std_logic lab=vss}
N -600 -370 -600 -280 {lab=pr}
C {lab_wire.sym} -600 -345 3 0 {name=l4 sig_type=std_logic lab=pr}
C {sg13g2_pr/cap_cpara.sym} -630 -325 1 0 {name=Cpr model=cparasitic C=2f spiceprefix=X hide_texts=true}
C {lab_pin.sym} -660 -325 0 0 {name=l5 sig_type=std_logic lab=vss}
T {XMrc: cascode from vmid. It holds the drain of XMr
a gate-source voltage below vmid, so vdd ripple on pg
no longer moves the mirror current (the follower alone
has 59 dB of 100 kHz supply rejection, 35 dB without)} -500 -380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -620 -250 0 0 {name=Mr model=sg13_hv_nmos spiceprefix=X w=20u l=1u ng=1}
N -1000 -250 -640 -250 {lab=vgn}
N -600 -220 -600 500 {lab=vss}
N -600 -250 -590 -250 {lab=vss}
N -590 -250 -590 -220 {lab=vss}
N -590 -220 -600 -220 {lab=vss}
T {XMr: twice the core's XM1, 3.7 uA at typical.
It sits on the core's gate line rather than nb,
so the servo's tail ripple cannot move the
follower's level shift} -560 -200 0 0 0.2 0.2 {}
T {XCpg: 5 fF on the mirror
gate line, XCpr: 2 fF on pr} -900 -180 0 0 0.2 0.2 {}

N -500 -640 200 -640 {lab=pg}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -550 0 0 {name=Ms1 model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1}
N -400 -580 -400 -700 {lab=vdd}
N -400 -550 -390 -550 {lab=vdd}
N -390 -550 -390 -580 {lab=vdd}
N -390 -580 -400 -580 {lab=vdd}
N -440 -550 -460 -550 {lab=pg}
N -460 -550 -460 -640 {lab=pg}
N -400 -520 -400 -460 {lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 -550 0 0 {name=Ms2 model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1}
N -240 -580 -240 -700 {lab=vdd}
N -240 -550 -230 -550 {lab=vdd}
N -230 -550 -230 -580 {lab=vdd}
N -230 -580 -240 -580 {lab=vdd}
N -280 -550 -300 -550 {lab=pg}
N -300 -550 -300 -640 {lab=pg}
N -240 -520 -240 -460 {lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -550 0 0 {name=Ms3 model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1}
N -80 -580 -80 -700 {lab=vdd}
N -80 -550 -70 -550 {lab=vdd}
N -70 -550 -70 -580 {lab=vdd}
N -70 -580 -80 -580 {lab=vdd}
N -120 -550 -140 -550 {lab=pg}
N -140 -550 -140 -640 {lab=pg}
N -80 -520 -80 -460 {lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -550 0 0 {name=Ms4 model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1}
N 80 -580 80 -700 {lab=vdd}
N 80 -550 90 -550 {lab=vdd}
N 90 -550 90 -580 {lab=vdd}
N 90 -580 80 -580 {lab=vdd}
N 40 -550 20 -550 {lab=pg}
N 20 -550 20 -640 {lab=pg}
N 80 -520 80 -460 {lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -550 0 0 {name=Ms5 model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1}
N 240 -580 240 -700 {lab=vdd}
N 240 -550 250 -550 {lab=vdd}
N 250 -550 250 -580 {lab=vdd}
N 250 -580 240 -580 {lab=vdd}
N 200 -550 180 -550 {lab=pg}
N 180 -550 180 -640 {lab=pg}
N 240 -520 240 -460 {lab=out}
N -400 -460 440 -460 {lab=out}
T {XMs1-XMs5: five units
give 18.75 uA at typical} -380 -430 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 230 -120 1 0 {name=Mh model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 200 -100 170 -100 {lab=vmid}
C {lab_pin.sym} 170 -100 0 0 {name=l6 sig_type=std_logic lab=vmid}
N 230 -140 230 -170 {lab=relb}
C {lab_pin.sym} 230 -170 0 0 {name=l7 sig_type=std_logic lab=relb}
N 230 -100 230 -30 {lab=vss}
C {lab_pin.sym} 230 -30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {XMh: holds the gate at
vmid until release} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 230 80 1 0 {name=Mg model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N -1000 100 200 100 {lab=in}
N 230 60 230 30 {lab=rel}
C {lab_pin.sym} 230 30 0 0 {name=l9 sig_type=std_logic lab=rel}
N 230 100 230 170 {lab=vss}
C {lab_pin.sym} 230 170 0 1 {name=l10 sig_type=std_logic lab=vss}
T {XMg: connects f4 to the
follower gate, 3.6 kOhm on} 60 200 0 0 0.2 0.2 {}
N 260 -100 400 -100 {lab=g}
N 260 100 340 100 {lab=g}
N 340 100 340 -100 {lab=g}
C {lab_wire.sym} 370 -100 0 0 {name=l11 sig_type=std_logic lab=g}
C {sg13g2_pr/cap_cpara.sym} 300 130 0 0 {name=Cg model=cparasitic C=5f spiceprefix=X}
N 300 160 300 180 {lab=vss}
C {lab_pin.sym} 300 180 0 1 {name=l12 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 420 -100 0 0 {name=Mf model=sg13_hv_pmos spiceprefix=X w=24u l=1u ng=4}
N 440 -460 440 -130 {lab=out}
N 440 -100 450 -100 {lab=out}
N 450 -100 450 -130 {lab=out}
N 450 -130 440 -130 {lab=out}
N 440 -70 440 500 {lab=vss}
T {XMf: in its own n-well on out, so no
body effect, and wide for a low gate
drive and headroom} 460 -20 0 0 0.2 0.2 {}
N 440 -300 900 -300 {lab=out}

C {sg13g2_pr/sg13_hv_nmos.sym} 560 160 0 0 {name=Mp model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1}
N 580 130 580 -300 {lab=out}
N 540 160 510 160 {lab=pd}
C {lab_pin.sym} 510 160 0 0 {name=l13 sig_type=std_logic lab=pd}
N 580 190 580 220 {lab=vmid}
C {lab_pin.sym} 580 220 0 1 {name=l14 sig_type=std_logic lab=vmid}
N 580 160 650 160 {lab=vss}
C {lab_pin.sym} 650 160 0 1 {name=l15 sig_type=std_logic lab=vss}
T {XMp: 1.8 kOhm on, parks
5 pF in tens of ns} 600 260 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 660 -270 0 0 {name=Co model=cparasitic C=10f spiceprefix=X}
N 660 -240 660 -220 {lab=vss}
C {lab_pin.sym} 660 -220 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 -270 0 0 {name=Cw model=cparasitic C=20f spiceprefix=X}
N 780 -240 780 -220 {lab=vss}
C {lab_pin.sym} 780 -220 0 1 {name=l17 sig_type=std_logic lab=vss}
T {XCo: output net to the pin
XCw: n-well of XMf to substrate} 640 -400 0 0 0.2 0.2 {}
T {Operating point in green: operating point of the released follower (xon) in the sfbuf_dev bench at tt, 27 C, vdd = 3.3 V,
design run of 5c427b7, in and vmid at 1.65 V. The follower draws 22.83 uA from vdd and shifts the output up by 0.855 V} -1000 -870 0 0 0.25 0.25 {layer=4}
T {3.3 V} -960 -730 0 0 0.2 0.2 {layer=4}
T {1.650 V} -960 -430 0 0 0.2 0.2 {layer=4}
T {0.633 V} -960 -280 0 0 0.2 0.2 {layer=4}
T {1.650 V} -960 70 0 0 0.2 0.2 {layer=4}
T {2.289 V} -490 -570 0 0 0.2 0.2 {layer=4}
T {3.81 uA} -760 -560 0 0 0.2 0.2 {layer=4}
T {0.816 V} -590 -300 0 0 0.2 0.2 {layer=4}
T {3.81 uA} -760 -230 0 0 0.2 0.2 {layer=4}
T {3.80 uA each} 300 -500 0 0 0.2 0.2 {layer=4}
T {1.650 V} 350 -130 0 0 0.2 0.2 {layer=4}
T {19.02 uA} 455 -170 0 0 0.2 0.2 {layer=4}
T {2.505 V} 470 -330 0 0 0.2 0.2 {layer=4}
