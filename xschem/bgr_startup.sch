v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=PDB}
C {devices/iopin.sym} -600 -440 0 0 {name=p5 lab=VR}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=VG}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=VA}
C {devices/ipin.sym} -600 -320 0 0 {name=p8 lab=VBG}
C {devices/ipin.sym} -600 -280 0 0 {name=p9 lab=NB}
C {devices/opin.sym} -600 -240 0 0 {name=p10 lab=CORE_OK}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M6 l=4u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VG}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=DET}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {1/85 of a branch, half of one Q1 unit} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=DET}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=VA}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {one Q1 unit, base on VA} 290 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CDET model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=VR}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 lab=DET}
T {lifts DET on a supply ramp} 550 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MDH l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 760 0 0 0 {name=l12 lab=PDB}
C {devices/lab_pin.sym} 800 30 0 0 {name=l13 lab=DET}
C {devices/lab_pin.sym} 800 0 0 0 {name=l14 lab=VDD}
T {DET high in power-down} 810 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MST1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l15 lab=VG}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16 lab=DET}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l17 lab=NT}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l18 lab=VSS}
T {stacked; L 2u limits the overshoot at wake-up} 1070 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MST2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l19 lab=NT}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l20 lab=DET}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l21 lab=NS}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MSW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l23 lab=NS}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l24 lab=PDB}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l26 lab=VSS}
T {leg off in power-down} 1590 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MBP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l28 lab=DET}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l29 lab=DETB}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l30 lab=VDD}
T {buffer keeps logic edges off DET} 1850 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l31 lab=DETB}
C {devices/lab_pin.sym} -20 220 0 0 {name=l32 lab=DET}
C {devices/lab_pin.sym} 20 250 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 20 220 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MBP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 190 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 240 220 0 0 {name=l36 lab=DETB}
C {devices/lab_pin.sym} 280 250 0 0 {name=l37 lab=DETD}
C {devices/lab_pin.sym} 280 220 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 0 {name=l39 lab=DETD}
C {devices/lab_pin.sym} 500 220 0 0 {name=l40 lab=DETB}
C {devices/lab_pin.sym} 540 250 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 540 220 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MDT l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 190 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 760 220 0 0 {name=l44 lab=PD}
C {devices/lab_pin.sym} 800 250 0 0 {name=l45 lab=DT}
C {devices/lab_pin.sym} 800 220 0 0 {name=l46 lab=VDD}
T {divider off in power-down} 810 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 220 0 0 {name=RT w=1u l=50u model=rppd body=VSS spiceprefix=X b=17 m=1}
C {devices/lab_pin.sym} 1040 190 0 0 {name=l47 lab=DT}
C {devices/lab_pin.sym} 1040 250 0 0 {name=l48 lab=X}
T {18 unit segments, trip 1.83 x VBG} 1070 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 220 0 0 {name=RB w=1u l=50u model=rppd body=VSS spiceprefix=X b=21 m=1}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l49 lab=X}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l50 lab=H}
T {22 unit segments} 1330 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 220 0 0 {name=RH w=1u l=50u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 190 0 0 {name=l51 lab=H}
C {devices/lab_pin.sym} 1560 250 0 0 {name=l52 lab=VSS}
T {one segment of hysteresis} 1590 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=MHS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 190 0 0 {name=l53 lab=H}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l54 lab=SUPB}
C {devices/lab_pin.sym} 1840 250 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1840 220 0 0 {name=l56 lab=VSS}
T {shorts RH while the supply is low} 1850 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MCT l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l57 lab=CT}
C {devices/lab_pin.sym} -20 440 0 0 {name=l58 lab=NB}
C {devices/lab_pin.sym} 20 470 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 0 {name=l60 lab=VSS}
T {tail 0.5 uA from the amplifier bias} 30 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MCA l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 0 {name=l61 lab=CO}
C {devices/lab_pin.sym} 240 440 0 0 {name=l62 lab=X}
C {devices/lab_pin.sym} 280 470 0 0 {name=l63 lab=CT}
C {devices/lab_pin.sym} 280 440 0 0 {name=l64 lab=VSS}
T {32 um2 pair for offset} 290 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MCB l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 410 0 0 {name=l65 lab=CD}
C {devices/lab_pin.sym} 500 440 0 0 {name=l66 lab=VBGC}
C {devices/lab_pin.sym} 540 470 0 0 {name=l67 lab=CT}
C {devices/lab_pin.sym} 540 440 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/rppd.sym} 780 440 0 0 {name=RBF w=1u l=50u model=rppd body=VSS spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 780 410 0 0 {name=l69 lab=VBG}
C {devices/lab_pin.sym} 780 470 0 0 {name=l70 lab=VBGC}
T {place at the core, so the comparator and its wiring kick VBGC, not VBG} 810 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 440 0 0 {name=CBF model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 410 0 0 {name=l71 lab=VBGC}
C {devices/lab_pin.sym} 1040 470 0 0 {name=l72 lab=VSS}
T {2 pF} 1070 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 440 0 0 {name=MCLA l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 410 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l74 lab=CD}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l75 lab=CO}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 440 0 0 {name=MCLB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 410 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l78 lab=CD}
C {devices/lab_pin.sym} 1580 470 0 0 {name=l79 lab=CD}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 440 0 0 {name=MCP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 410 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1800 440 0 0 {name=l82 lab=PDB}
C {devices/lab_pin.sym} 1840 470 0 0 {name=l83 lab=CO}
C {devices/lab_pin.sym} 1840 440 0 0 {name=l84 lab=VDD}
T {CO high in power-down} 1850 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MIP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} -20 660 0 0 {name=l86 lab=CO}
C {devices/lab_pin.sym} 20 690 0 0 {name=l87 lab=SUP}
C {devices/lab_pin.sym} 20 660 0 0 {name=l88 lab=VDD}
T {copy of MCLB, so the trip is at CO = CD} 30 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=MIN l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 630 0 0 {name=l89 lab=SUP}
C {devices/lab_pin.sym} 240 660 0 0 {name=l90 lab=NB}
C {devices/lab_pin.sym} 280 690 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 280 660 0 0 {name=l92 lab=VSS}
T {half the tail} 290 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MSP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 0 {name=l93 lab=SUP}
C {devices/lab_pin.sym} 500 660 0 0 {name=l94 lab=PD}
C {devices/lab_pin.sym} 540 690 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 540 660 0 0 {name=l96 lab=VSS}
T {SUP low in power-down} 550 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=MSQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 630 0 0 {name=l97 lab=SUP}
C {devices/lab_pin.sym} 760 660 0 0 {name=l98 lab=DETD}
C {devices/lab_pin.sym} 800 690 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 800 660 0 0 {name=l100 lab=VSS}
T {SUP low until the core is up, so the comparator starts on its rising trip} 810 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=MJP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l102 lab=SUP}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l103 lab=SUPB}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=MJN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l105 lab=SUPB}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l106 lab=SUP}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1320 660 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 660 0 0 {name=MNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l110 lab=PD}
C {devices/lab_pin.sym} 1580 690 0 0 {name=l111 lab=N1}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 660 0 0 {name=MNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l113 lab=N1}
C {devices/lab_pin.sym} 1800 660 0 0 {name=l114 lab=SUPB}
C {devices/lab_pin.sym} 1840 690 0 0 {name=l115 lab=N2}
C {devices/lab_pin.sym} 1840 660 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MNP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l117 lab=N2}
C {devices/lab_pin.sym} -20 880 0 0 {name=l118 lab=DETD}
C {devices/lab_pin.sym} 20 910 0 0 {name=l119 lab=CORE_OK}
C {devices/lab_pin.sym} 20 880 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=MNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 850 0 0 {name=l121 lab=CORE_OK}
C {devices/lab_pin.sym} 240 880 0 0 {name=l122 lab=PD}
C {devices/lab_pin.sym} 280 910 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 280 880 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 850 0 0 {name=l125 lab=CORE_OK}
C {devices/lab_pin.sym} 500 880 0 0 {name=l126 lab=SUPB}
C {devices/lab_pin.sym} 540 910 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 540 880 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 880 0 0 {name=MNN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 850 0 0 {name=l129 lab=CORE_OK}
C {devices/lab_pin.sym} 760 880 0 0 {name=l130 lab=DETD}
C {devices/lab_pin.sym} 800 910 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 800 880 0 0 {name=l132 lab=VSS}
