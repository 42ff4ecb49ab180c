v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pipe8 cmfb: switched-capacitor common-mode feedback onto the shared PMOS loads} -400 -700 0 0 0.4 0.4 {}
T {VCTRL has no DC path. Every switch on it is boosted from VBP, never from VCTRL, so no bootstrap charge leaves it.} -400 -660 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=OUTN}
C {opin.sym} -400 -520 0 0 {name=p5 lab=VCTRL}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=VOCM}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=VBP}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=CK1}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=CK1B}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=CK2}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=CK2B}

T {sense capacitors, 30 fF each: with one refresh set they load each output with about 60 fF} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VCTRL}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=VCTRL}

T {refresh set X: at (VOCM, VBP) in CK1, across (output, VCTRL) in CK2; 30 fF like the sense capacitors} 600 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=TXP}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=BXP}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C4 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l7 lab=TXN}
C {lab_pin.sym} 800 30 0 1 {name=l8 lab=BXN}
T {refresh set Y: the same with the phases swapped, so the outputs see one set in either phase} 1200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C5 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l9 lab=TYP}
C {lab_pin.sym} 1200 30 0 1 {name=l10 lab=BYP}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C6 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l11 lab=TYN}
C {lab_pin.sym} 1400 30 0 1 {name=l12 lab=BYN}

T {refresh switches: minimum-length NMOS, 0.3 um wide so that the channel charge they leave is below 0.2 fC} 600 130 0 0 0.2 0.2 {}
T {output-side gates GO1, GO2 come from the VOCM booster, control-side gates GC1, GC2 from the VBP booster} 600 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l13 lab=TXP}
C {lab_pin.sym} 580 300 0 0 {name=l14 lab=GO1}
C {lab_pin.sym} 620 330 0 1 {name=l15 lab=VOCM}
C {lab_pin.sym} 620 300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l17 lab=TXP}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=GO2}
C {lab_pin.sym} 820 330 0 1 {name=l19 lab=OUTP}
C {lab_pin.sym} 820 300 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l21 lab=BXP}
C {lab_pin.sym} 580 500 0 0 {name=l22 lab=GC1}
C {lab_pin.sym} 620 530 0 1 {name=l23 lab=VBP}
C {lab_pin.sym} 620 500 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l25 lab=BXP}
C {lab_pin.sym} 780 500 0 0 {name=l26 lab=GC2}
C {lab_pin.sym} 820 530 0 1 {name=l27 lab=VCTRL}
C {lab_pin.sym} 820 500 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l29 lab=TXN}
C {lab_pin.sym} 580 700 0 0 {name=l30 lab=GO1}
C {lab_pin.sym} 620 730 0 1 {name=l31 lab=VOCM}
C {lab_pin.sym} 620 700 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l33 lab=TXN}
C {lab_pin.sym} 780 700 0 0 {name=l34 lab=GO2}
C {lab_pin.sym} 820 730 0 1 {name=l35 lab=OUTN}
C {lab_pin.sym} 820 700 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l37 lab=BXN}
C {lab_pin.sym} 580 900 0 0 {name=l38 lab=GC1}
C {lab_pin.sym} 620 930 0 1 {name=l39 lab=VBP}
C {lab_pin.sym} 620 900 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l41 lab=BXN}
C {lab_pin.sym} 780 900 0 0 {name=l42 lab=GC2}
C {lab_pin.sym} 820 930 0 1 {name=l43 lab=VCTRL}
C {lab_pin.sym} 820 900 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=TYP}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=GO2}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=VOCM}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l49 lab=TYP}
C {lab_pin.sym} 1380 300 0 0 {name=l50 lab=GO1}
C {lab_pin.sym} 1420 330 0 1 {name=l51 lab=OUTP}
C {lab_pin.sym} 1420 300 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l53 lab=BYP}
C {lab_pin.sym} 1180 500 0 0 {name=l54 lab=GC2}
C {lab_pin.sym} 1220 530 0 1 {name=l55 lab=VBP}
C {lab_pin.sym} 1220 500 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l57 lab=BYP}
C {lab_pin.sym} 1380 500 0 0 {name=l58 lab=GC1}
C {lab_pin.sym} 1420 530 0 1 {name=l59 lab=VCTRL}
C {lab_pin.sym} 1420 500 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l61 lab=TYN}
C {lab_pin.sym} 1180 700 0 0 {name=l62 lab=GO2}
C {lab_pin.sym} 1220 730 0 1 {name=l63 lab=VOCM}
C {lab_pin.sym} 1220 700 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l65 lab=TYN}
C {lab_pin.sym} 1380 700 0 0 {name=l66 lab=GO1}
C {lab_pin.sym} 1420 730 0 1 {name=l67 lab=OUTN}
C {lab_pin.sym} 1420 700 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l69 lab=BYN}
C {lab_pin.sym} 1180 900 0 0 {name=l70 lab=GC2}
C {lab_pin.sym} 1220 930 0 1 {name=l71 lab=VBP}
C {lab_pin.sym} 1220 900 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l73 lab=BYN}
C {lab_pin.sym} 1380 900 0 0 {name=l74 lab=GC1}
C {lab_pin.sym} 1420 930 0 1 {name=l75 lab=VCTRL}
C {lab_pin.sym} 1420 900 0 1 {name=l76 lab=VSS}

T {plate drivers: BOT1 follows CK1, BOT2 follows CK2, and lift the booster capacitors by VDD} 0 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l78 lab=CK1B}
C {lab_pin.sym} 20 1230 0 1 {name=l79 lab=BOT1}
C {lab_pin.sym} 20 1200 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l81 lab=BOT1}
C {lab_pin.sym} -20 1400 0 0 {name=l82 lab=CK1B}
C {lab_pin.sym} 20 1430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l86 lab=CK2B}
C {lab_pin.sym} 220 1230 0 1 {name=l87 lab=BOT2}
C {lab_pin.sym} 220 1200 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l89 lab=BOT2}
C {lab_pin.sym} 180 1400 0 0 {name=l90 lab=CK2B}
C {lab_pin.sym} 220 1430 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 220 1400 0 1 {name=l92 lab=VSS}

T {booster referenced to VOCM: TO1 and TO2 rest at VOCM and rise by about 0.9 VDD in their phase} 2000 -220 0 0 0.3 0.3 {}
T {38 fF lifts the four switch gates and the well of the pass device with 85 percent efficiency} 2000 -190 0 0 0.2 0.2 {}
T {cross-coupled NMOS restore each top plate to VOCM while the other one is high, so only the gate charge is drawn} 2000 -165 0 0 0.2 0.2 {}
T {PMOS pass and cascode keep every gate-to-terminal voltage near VDD; their wells sit on the top plate} 2000 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C7 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l93 lab=TO1}
C {lab_pin.sym} 2000 30 0 1 {name=l94 lab=BOT1}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=C8 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=l95 lab=TO2}
C {lab_pin.sym} 2500 30 0 1 {name=l96 lab=BOT2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l97 lab=TO1}
C {lab_pin.sym} 1980 200 0 0 {name=l98 lab=TO2}
C {lab_pin.sym} 2020 230 0 1 {name=l99 lab=VOCM}
C {lab_pin.sym} 2020 200 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l101 lab=TO2}
C {lab_pin.sym} 2480 200 0 0 {name=l102 lab=TO1}
C {lab_pin.sym} 2520 230 0 1 {name=l103 lab=VOCM}
C {lab_pin.sym} 2520 200 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l105 lab=TO1}
C {lab_pin.sym} 1980 400 0 0 {name=l106 lab=TO2}
C {lab_pin.sym} 2020 430 0 1 {name=l107 lab=QO1}
C {lab_pin.sym} 2020 400 0 1 {name=l108 lab=TO1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l109 lab=TO2}
C {lab_pin.sym} 2480 400 0 0 {name=l110 lab=TO1}
C {lab_pin.sym} 2520 430 0 1 {name=l111 lab=QO2}
C {lab_pin.sym} 2520 400 0 1 {name=l112 lab=TO2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l113 lab=QO1}
C {lab_pin.sym} 1980 600 0 0 {name=l114 lab=VOCM}
C {lab_pin.sym} 2020 630 0 1 {name=l115 lab=GO1}
C {lab_pin.sym} 2020 600 0 1 {name=l116 lab=TO1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 600 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l117 lab=QO2}
C {lab_pin.sym} 2480 600 0 0 {name=l118 lab=VOCM}
C {lab_pin.sym} 2520 630 0 1 {name=l119 lab=GO2}
C {lab_pin.sym} 2520 600 0 1 {name=l120 lab=TO2}
T {gate pull-down, cascoded by a VDD-gated device against the boosted level} 2000 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l121 lab=GO1}
C {lab_pin.sym} 1980 800 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 2020 830 0 1 {name=l123 lab=MO1}
C {lab_pin.sym} 2020 800 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 800 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 770 0 1 {name=l125 lab=GO2}
C {lab_pin.sym} 2480 800 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 2520 830 0 1 {name=l127 lab=MO2}
C {lab_pin.sym} 2520 800 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l129 lab=MO1}
C {lab_pin.sym} 1980 1000 0 0 {name=l130 lab=CK1B}
C {lab_pin.sym} 2020 1030 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2020 1000 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1000 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 970 0 1 {name=l133 lab=MO2}
C {lab_pin.sym} 2480 1000 0 0 {name=l134 lab=CK2B}
C {lab_pin.sym} 2520 1030 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2520 1000 0 1 {name=l136 lab=VSS}

T {booster referenced to VBP, same sizes: it feeds the control-side gates} 3000 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=C9 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l137 lab=TC1}
C {lab_pin.sym} 3000 30 0 1 {name=l138 lab=BOT1}
C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=C10 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 1 {name=l139 lab=TC2}
C {lab_pin.sym} 3500 30 0 1 {name=l140 lab=BOT2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l141 lab=TC1}
C {lab_pin.sym} 2980 200 0 0 {name=l142 lab=TC2}
C {lab_pin.sym} 3020 230 0 1 {name=l143 lab=VBP}
C {lab_pin.sym} 3020 200 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 200 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 170 0 1 {name=l145 lab=TC2}
C {lab_pin.sym} 3480 200 0 0 {name=l146 lab=TC1}
C {lab_pin.sym} 3520 230 0 1 {name=l147 lab=VBP}
C {lab_pin.sym} 3520 200 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l149 lab=TC1}
C {lab_pin.sym} 2980 400 0 0 {name=l150 lab=TC2}
C {lab_pin.sym} 3020 430 0 1 {name=l151 lab=QC1}
C {lab_pin.sym} 3020 400 0 1 {name=l152 lab=TC1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 400 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 370 0 1 {name=l153 lab=TC2}
C {lab_pin.sym} 3480 400 0 0 {name=l154 lab=TC1}
C {lab_pin.sym} 3520 430 0 1 {name=l155 lab=QC2}
C {lab_pin.sym} 3520 400 0 1 {name=l156 lab=TC2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l157 lab=QC1}
C {lab_pin.sym} 2980 600 0 0 {name=l158 lab=VBP}
C {lab_pin.sym} 3020 630 0 1 {name=l159 lab=GC1}
C {lab_pin.sym} 3020 600 0 1 {name=l160 lab=TC1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 600 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l161 lab=QC2}
C {lab_pin.sym} 3480 600 0 0 {name=l162 lab=VBP}
C {lab_pin.sym} 3520 630 0 1 {name=l163 lab=GC2}
C {lab_pin.sym} 3520 600 0 1 {name=l164 lab=TC2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l165 lab=GC1}
C {lab_pin.sym} 2980 800 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 3020 830 0 1 {name=l167 lab=MC1}
C {lab_pin.sym} 3020 800 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 800 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 770 0 1 {name=l169 lab=GC2}
C {lab_pin.sym} 3480 800 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 3520 830 0 1 {name=l171 lab=MC2}
C {lab_pin.sym} 3520 800 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1000 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l173 lab=MC1}
C {lab_pin.sym} 2980 1000 0 0 {name=l174 lab=CK1B}
C {lab_pin.sym} 3020 1030 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 3020 1000 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1000 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 970 0 1 {name=l177 lab=MC2}
C {lab_pin.sym} 3480 1000 0 0 {name=l178 lab=CK2B}
C {lab_pin.sym} 3520 1030 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 3520 1000 0 1 {name=l180 lab=VSS}
