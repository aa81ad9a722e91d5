v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=PDB}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=VF}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=FB}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=IBIAS}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=bias_switch}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {bias diode, 5 uA} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=bias_switch}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=PDB}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {switches at 10 uA/um, so the mirror drops match} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=PD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {holds IBIAS low in power-down} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=2u w=110u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=tail_switch}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {tail 105 uA: GBW for 28 dB supply rejection at ss, 85 C} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=11u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=tail_switch}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=PDB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=fold_left}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=FB}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {48 um2, gate leakage drops across Rf} 1440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=fold_right}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=VF}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=VSS}
T {gm1 0.58 mS} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=M8 l=0.3u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 280 260 0 0 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 320 290 0 1 {name=l31 lab=fold_left}
C {devices/lab_pin.sym} 320 260 0 1 {name=l32 lab=VDD}
T {folded mirror, 71 uA; L 0.3u keeps the mirror pole high} 240 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=M9 l=0.3u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 260 0 0 {name=l34 lab=mirror}
C {devices/lab_pin.sym} 620 290 0 1 {name=l35 lab=fold_right}
C {devices/lab_pin.sym} 620 260 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M16 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l37 lab=fold_left}
C {devices/lab_pin.sym} 880 260 0 0 {name=l38 lab=pcas}
C {devices/lab_pin.sym} 920 290 0 1 {name=l39 lab=mirror}
C {devices/lab_pin.sym} 920 260 0 1 {name=l40 lab=VDD}
T {cascode, 19 uA} 840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M17 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l41 lab=fold_right}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l42 lab=pcas}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l43 lab=stage1}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l44 lab=VDD}
T {both cascode drains follow VDD, so the sinks cancel} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=M20 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l45 lab=mirror}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l46 lab=ncas}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l47 lab=sink_left}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l48 lab=VSS}
T {cascode, 19 uA} 1440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M21 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l49 lab=stage1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 lab=ncas}
C {devices/lab_pin.sym} 20 550 0 1 {name=l51 lab=sink_right}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 lab=VSS}
T {cascoded sink sets the stage-1 gain} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=M22 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l53 lab=sink_left}
C {devices/lab_pin.sym} 280 520 0 0 {name=l54 lab=IBIAS}
C {devices/lab_pin.sym} 320 550 0 1 {name=l55 lab=sink_left_switch}
C {devices/lab_pin.sym} 320 520 0 1 {name=l56 lab=VSS}
T {sink 19 uA} 240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M25 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l57 lab=sink_right}
C {devices/lab_pin.sym} 580 520 0 0 {name=l58 lab=IBIAS}
C {devices/lab_pin.sym} 620 550 0 1 {name=l59 lab=sink_right_switch}
C {devices/lab_pin.sym} 620 520 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 1 {name=l61 lab=sink_left_switch}
C {devices/lab_pin.sym} 880 520 0 0 {name=l62 lab=PDB}
C {devices/lab_pin.sym} 920 550 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 520 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l65 lab=sink_right_switch}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l66 lab=PDB}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l70 lab=PDB}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l71 lab=stage1}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l72 lab=VDD}
T {output gate to VDD in power-down} 1440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} -20 780 0 0 {name=l74 lab=PDB}
C {devices/lab_pin.sym} 20 810 0 1 {name=l75 lab=mirror}
C {devices/lab_pin.sym} 20 780 0 1 {name=l76 lab=VDD}
T {mirror gate to VDD in power-down} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=M11 l=0.2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 280 780 0 0 {name=l78 lab=PD}
C {devices/lab_pin.sym} 320 810 0 1 {name=l79 lab=output_source}
C {devices/lab_pin.sym} 320 780 0 1 {name=l80 lab=VDD}
T {header, 100u at L 0.2u for low leakage} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=M12 l=0.16u w=56u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l81 lab=output_source}
C {devices/lab_pin.sym} 580 780 0 0 {name=l82 lab=stage1}
C {devices/lab_pin.sym} 620 810 0 1 {name=l83 lab=VREF}
C {devices/lab_pin.sym} 620 780 0 1 {name=l84 lab=VDD}
T {gm2 4.3 mS; L 0.16u cuts the VDD pull on Vsg for little headroom} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=M13 l=2u w=400u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l85 lab=VREF}
C {devices/lab_pin.sym} 880 780 0 0 {name=l86 lab=IBIAS}
C {devices/lab_pin.sym} 920 810 0 1 {name=l87 lab=sink_switch}
C {devices/lab_pin.sym} 920 780 0 1 {name=l88 lab=VSS}
T {sink 445 uA} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M14 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l89 lab=sink_switch}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l90 lab=PDB}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=M15 l=1u w=9.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l93 lab=stage1}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l94 lab=rz_gate}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l95 lab=zero}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l96 lab=VSS}
T {Rz 11.8 kohm in triode, fingers as M18} 1440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M18 l=1u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l97 lab=rz_gate}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l98 lab=rz_gate}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l99 lab=stage1}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l100 lab=VSS}
T {diode on the output gate, 1.1 uA} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1040 0 0 {name=M19 l=0.3u w=0.47u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l102 lab=mirror}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l103 lab=rz_gate}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l104 lab=VDD}
T {1/77 of M8, small because its Vsd shrinks as VDD rises} 240 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=M23 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l105 lab=stage1}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l106 lab=ncas}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l107 lab=return_cascode}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l108 lab=VSS}
T {cascoded, so the return does not follow VDD} 540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=M29 l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l109 lab=return_cascode}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l110 lab=IBIAS}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l111 lab=return_switch}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l112 lab=VSS}
T {takes the diode current back out} 840 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l113 lab=return_switch}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l114 lab=PDB}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1040 0 0 {name=M30 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l118 lab=pcas_top}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l119 lab=pcas_top}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l120 lab=VDD}
T {replica of the cascode Vsg} 1440 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M31 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l121 lab=pcas}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l122 lab=IBIAS}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l123 lab=pcas_switch}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l125 lab=pcas_switch}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l126 lab=PDB}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=M33 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l130 lab=mirror}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l131 lab=ncas}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l132 lab=VDD}
T {cascode bias, 3 uA} 540 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=M34 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l133 lab=ncas}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l134 lab=ncas}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l136 lab=VSS}
T {ncas near 0.58 V} 840 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M35 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l137 lab=startup_supply}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l138 lab=mirror}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l139 lab=ncas}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l140 lab=VSS}
T {start-up: lifts ncas while the mirror carries no current} 1140 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l142 lab=PD}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l143 lab=startup_supply}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l144 lab=VDD}
T {no start-up current in power-down} 1440 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=C1 model=cap_cmim w=34.6u l=34.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l145 lab=zero}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l146 lab=VREF}
T {Cc 1.8 pF} -60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1560 0 0 {name=R1 w=0.5u l=90u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l147 lab=pcas_top}
C {devices/lab_pin.sym} 300 1590 0 1 {name=l148 lab=pcas}
T {0.24 V at 5 uA keeps M8 and M9 saturated} 240 1620 0 0 0.2 0.2 {}
