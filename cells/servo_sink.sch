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
C {iopin.sym} -100 -200 0 1 {name=p3 lab=vpb}
C {iopin.sym} -100 160 0 1 {name=p4 lab=pd}
C {iopin.sym} 700 -60 0 0 {name=p5 lab=vgs}
N -100 -300 600 -300 {lab=vdd}
N -100 300 600 300 {lab=vss}
N -100 -200 180 -200 {lab=vpb}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=Mp model=sg13_hv_pmos spiceprefix=X w=2u l=2u ng=1}
N 220 -230 220 -300 {lab=vdd}
N 220 -200 230 -200 {lab=vdd}
N 230 -200 230 -230 {lab=vdd}
N 230 -230 220 -230 {lab=vdd}
N 220 -170 220 30 {lab=vgs}
T {XMp: one unit of the core's
PMOS mirror, 2u/2u} 240 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=Md model=sg13_hv_nmos spiceprefix=X w=2.5u l=1u ng=1}
N 180 60 150 60 {lab=vgs}
N 150 60 150 0 {lab=vgs}
N 150 0 220 0 {lab=vgs}
N 220 60 230 60 {lab=vss}
N 230 60 230 90 {lab=vss}
N 230 90 220 90 {lab=vss}
N 220 90 220 300 {lab=vss}
T {XMd: a quarter of the core's
10u/1u diode for a quarter of
its current, so vgs = vgn} 240 110 0 0 0.2 0.2 {}
N 220 -60 700 -60 {lab=vgs}
C {lab_wire.sym} 320 -60 0 0 {name=l1 sig_type=std_logic lab=vgs}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 60 0 0 {name=Mz model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
N 440 30 440 -60 {lab=vgs}
N 440 60 450 60 {lab=vss}
N 450 60 450 90 {lab=vss}
N 450 90 440 90 {lab=vss}
N 440 90 440 300 {lab=vss}
N -100 160 20 160 {lab=pd}
C {lab_pin.sym} 20 160 0 1 {name=l2 sig_type=std_logic lab=pd}
N 400 60 360 60 {lab=pd}
C {lab_pin.sym} 360 60 0 0 {name=l3 sig_type=std_logic lab=pd}
T {XMz: clamps the line
in power-down} 460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=Cg model=cparasitic C=10f spiceprefix=X}
N 600 -30 600 -60 {lab=vgs}
N 600 30 600 300 {lab=vss}
T {XCg: line to the integrator
and the replica} 620 10 0 0 0.2 0.2 {}
T {The chopper swaps the error amplifier's reference between the ladder's ends at every clock edge, and the
integrator's tail sinks carried that common-mode step onto their gate line. On the core's vgn it moved the
output follower's current, and the output by 0.9 mV for 150 ns. The sinks now take their gate from this branch.} -100 360 0 0 0.22 0.22 {}
