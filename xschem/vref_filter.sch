v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=VBG}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=VF}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=SH}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=SHB}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=PD}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=485.8u model=rppd body=VSS spiceprefix=X b=11 m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=VBG}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=VF}
T {Rf 3 Mohm, 12 legs} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=VF}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=VSS}
T {Cf 5 pF} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=VBG}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=SH}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VF}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {long channel, Vth low at 0.6 V} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M2 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l9 lab=VBG}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=SHB}
C {devices/lab_pin.sym} 920 30 0 1 {name=l11 lab=VF}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 lab=VDD}
T {wider to balance injected charge} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VBG}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=PD}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {empties Cf through the closed short in power-down} 1140 60 0 0 0.2 0.2 {}
T {on VBG its 1 nA leak at ff, 85 C meets R3, not Rf} 1140 80 0 0 0.2 0.2 {}
