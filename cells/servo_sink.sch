v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {servo_sink: the gate line of the servo's current sinks, kept apart from the core's vgn} -100 -440 0 0 0.4 0.4 {}
C {iopin.sym} -100 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 300 0 1 {name=p2 lab=vss}
C {iopin.sym} -100 -150 0 1 {name=p3 lab=vpb}
C {iopin.sym} -100 160 0 1 {name=p4 lab=pd}
C {iopin.sym} 900 -100 0 0 {name=p5 lab=vgs}
N -100 -300 820 -300 {lab=vdd}
N -100 300 820 300 {lab=vss}
N -100 -150 640 -150 {lab=vpb}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MpA model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 220 -230 220 -300 {lab=vdd}
N 220 -200 230 -200 {lab=vdd}
N 230 -200 230 -230 {lab=vdd}
N 230 -230 220 -230 {lab=vdd}
N 180 -200 160 -200 {lab=vpb}
N 160 -200 160 -150 {lab=vpb}
N 220 -170 220 -100 {lab=vgs}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -200 0 0 {name=MpB model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 380 -230 380 -300 {lab=vdd}
N 380 -200 390 -200 {lab=vdd}
N 390 -200 390 -230 {lab=vdd}
N 390 -230 380 -230 {lab=vdd}
N 340 -200 320 -200 {lab=vpb}
N 320 -200 320 -150 {lab=vpb}
N 380 -170 380 -100 {lab=vgs}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -200 0 0 {name=MpC model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 540 -230 540 -300 {lab=vdd}
N 540 -200 550 -200 {lab=vdd}
N 550 -200 550 -230 {lab=vdd}
N 550 -230 540 -230 {lab=vdd}
N 500 -200 480 -200 {lab=vpb}
N 480 -200 480 -150 {lab=vpb}
N 540 -170 540 -100 {lab=vgs}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -200 0 0 {name=MpD model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 700 -230 700 -300 {lab=vdd}
N 700 -200 710 -200 {lab=vdd}
N 710 -200 710 -230 {lab=vdd}
N 710 -230 700 -230 {lab=vdd}
N 660 -200 640 -200 {lab=vpb}
N 640 -200 640 -150 {lab=vpb}
N 700 -170 700 -100 {lab=vgs}
T {XMpA-D: four units of the core's
PMOS mirror, 2u/2u each} 720 -280 0 0 0.2 0.2 {}
N 220 -100 900 -100 {lab=vgs}
C {lab_wire.sym} 620 -100 0 0 {name=l1 sig_type=std_logic lab=vgs}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=Md model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1}
N 220 -100 220 30 {lab=vgs}
N 180 60 150 60 {lab=vgs}
N 150 60 150 0 {lab=vgs}
N 150 0 220 0 {lab=vgs}
N 220 60 230 60 {lab=vss}
N 230 60 230 90 {lab=vss}
N 230 90 220 90 {lab=vss}
N 220 90 220 300 {lab=vss}
T {XMd: the core's 10u/1u diode at the
core's current, so vgs = vgn; four units
charge the sinks' gates within 0.2 us of start} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 60 0 0 {name=Mz model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 500 30 500 -100 {lab=vgs}
N 500 60 510 60 {lab=vss}
N 510 60 510 90 {lab=vss}
N 510 90 500 90 {lab=vss}
N 500 90 500 300 {lab=vss}
N -100 160 20 160 {lab=pd}
C {lab_pin.sym} 20 160 0 1 {name=l2 sig_type=std_logic lab=pd}
N 460 60 420 60 {lab=pd}
C {lab_pin.sym} 420 60 0 0 {name=l3 sig_type=std_logic lab=pd}
T {XMz: clamps the line
in power-down} 520 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=Cg model=cparasitic C=10f spiceprefix=X}
N 800 -30 800 -100 {lab=vgs}
N 800 30 800 300 {lab=vss}
T {XCg: line to the integrator
and the replica} 820 10 0 0 0.2 0.2 {}
T {The chopper swaps the error amplifier's reference between the ladder's ends at every clock edge, and the
integrator's tail sinks carried that common-mode step onto their gate line. On the core's vgn it moved the
output follower's current, and the output by 0.9 mV for 150 ns. The sinks now take their gate from this branch.} -100 360 0 0 0.22 0.22 {}
T {Operating point in green: whole-filter transient at tt, 27 C, vdd = 3.3 V, input at vmid, 14 to 16 us after release (design run of 4d583ef).
The sinks' steps at the clock edges stay on vgs (3.2 mVpp) while vgn moves 0.11 mVpp.} -100 480 0 0 0.25 0.25 {layer=4}
T {0.632 V, 0 V in power-down} 560 -90 0 0 0.2 0.2 {layer=4}
T {1.85 uA, as the core's diode} 240 -20 0 0 0.2 0.2 {layer=4}
