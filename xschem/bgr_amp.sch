v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=VR}
C {devices/iopin.sym} -600 -520 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=VG}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=TA}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=TB}
C {devices/opin.sym} -600 -320 0 0 {name=p8 lab=OUT}
C {devices/opin.sym} -600 -280 0 0 {name=p9 lab=NB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=2u w=17u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VG}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=NB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {tail reference at 0.31 of M1, L 2u sets its supply dependence; the tail sets the core loop bandwidth} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNB l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=NB}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=NB}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {L 4u tail mirror} 290 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNBPD l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=NB}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=PD}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {bias off in power-down} 550 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MT l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=NT}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MIA l=10u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=TA}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=NT}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
T {400 um2, L 10u for offset and gain} 1070 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MIB l=10u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=ND}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=TB}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=NT}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
T {400 um2, L 10u for offset and gain} 1330 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MLA l=4u w=17u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=VR}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=ND}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l27 lab=LA}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=VDD}
T {M1 and MC1 scaled to the half tail, so OUT sits at ND} 1590 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MLB l=4u w=17u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=VR}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=ND}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l31 lab=LB}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CC model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=l33 lab=VR}
C {devices/lab_pin.sym} 0 250 0 0 {name=l34 lab=OUT}
T {dominant pole, returned to VR for supply rejection} 30 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MLAC l=1u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 190 0 0 {name=l35 lab=LA}
C {devices/lab_pin.sym} 240 220 0 0 {name=l36 lab=ND}
C {devices/lab_pin.sym} 280 250 0 0 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 280 220 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MLBC l=1u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 0 {name=l39 lab=LB}
C {devices/lab_pin.sym} 500 220 0 0 {name=l40 lab=ND}
C {devices/lab_pin.sym} 540 250 0 0 {name=l41 lab=ND}
C {devices/lab_pin.sym} 540 220 0 0 {name=l42 lab=VDD}
