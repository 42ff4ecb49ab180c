v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pipe8 bias: beta multiplier with rppd, start-up, VBN reference, replicas for VCMI, VBNC, VBPC, VBP and the VOCM buffer} -400 -700 0 0 0.4 0.4 {}
T {The tail reference adds a Vgs/R current to the constant-gm current, so the tails keep 53 uA at ss and -40 C} -400 -660 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -560 0 0 {name=p3 lab=VBN}
C {opin.sym} -400 -540 0 0 {name=p4 lab=VBNC}
C {opin.sym} -400 -520 0 0 {name=p5 lab=VBPC}
C {opin.sym} -400 -500 0 0 {name=p6 lab=VBP}
C {opin.sym} -400 -480 0 0 {name=p7 lab=VCMI}
C {opin.sym} -400 -460 0 0 {name=p8 lab=VOCM}

T {beta multiplier: K = 8, 72 kOhm, about 1.3 uA; long devices for matching} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PG}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=NC}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=PG}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=NC}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=SB}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=NC}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=NC}
C {lab_pin.sym} 220 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=0.5e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l17 lab=SB}
C {lab_pin.sym} 0 430 0 1 {name=l18 lab=VSS}

T {start-up: a weak pull-up turns on M5 until the core conducts; M7 then holds SU low} 400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l19 lab=PG}
C {lab_pin.sym} 380 200 0 0 {name=l20 lab=SU}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l22 lab=VSS}
T {20 um long: tens of nA} 600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l25 lab=SU}
C {lab_pin.sym} 620 0 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l27 lab=SU}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=NC}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l30 lab=VSS}

T {Vgs/R source fed by the core: M9 at the core current sets CG, 154 kOhm turns it into about 1.9 uA} 1000 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l32 lab=PG}
C {lab_pin.sym} 1020 30 0 1 {name=l33 lab=CD}
C {lab_pin.sym} 1020 0 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l35 lab=CD}
C {lab_pin.sym} 980 200 0 0 {name=l36 lab=CG}
C {lab_pin.sym} 1020 230 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l39 lab=CE}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=CD}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=CG}
C {lab_pin.sym} 1220 200 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R2 w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=l43 lab=CG}
C {lab_pin.sym} 1200 430 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=CE}
C {lab_pin.sym} 1220 30 0 1 {name=l47 lab=CE}
C {lab_pin.sym} 1220 0 0 1 {name=l48 lab=VDD}

T {tail reference: one 5 um finger of the OTA tail, with a replica of its switch below it} 1600 -120 0 0 0.2 0.2 {}
T {M15 on VCMI holds DU at the tail drain level of the OTAs} 1600 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l50 lab=PG}
C {lab_pin.sym} 1620 30 0 1 {name=l51 lab=VBN}
C {lab_pin.sym} 1620 0 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l54 lab=CE}
C {lab_pin.sym} 1820 30 0 1 {name=l55 lab=VBN}
C {lab_pin.sym} 1820 0 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l57 lab=VBN}
C {lab_pin.sym} 1580 200 0 0 {name=l58 lab=VCMI}
C {lab_pin.sym} 1620 230 0 1 {name=l59 lab=DU}
C {lab_pin.sym} 1620 200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M15 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l61 lab=DU}
C {lab_pin.sym} 1580 400 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 1620 430 0 1 {name=l63 lab=SW}
C {lab_pin.sym} 1620 400 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l65 lab=SW}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1620 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=VSS}

T {VCMI: input-device replica at the OTA's current density over 23 kOhm, the tail's drain drop} 2200 -120 0 0 0.2 0.2 {}
T {twice the unit current, to restore the reset charge of three stages within a phase} 2200 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M17 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l70 lab=PG}
C {lab_pin.sym} 2220 30 0 1 {name=l71 lab=VCMI}
C {lab_pin.sym} 2220 0 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M18 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l74 lab=CE}
C {lab_pin.sym} 2420 30 0 1 {name=l75 lab=VCMI}
C {lab_pin.sym} 2420 0 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l77 lab=VCMI}
C {lab_pin.sym} 2180 200 0 0 {name=l78 lab=VCMI}
C {lab_pin.sym} 2220 230 0 1 {name=l79 lab=CR}
C {lab_pin.sym} 2220 200 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/rppd.sym} 2200 400 0 0 {name=R3 w=0.5e-6 l=44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 370 0 1 {name=l81 lab=CR}
C {lab_pin.sym} 2200 430 0 1 {name=l82 lab=VSS}

T {VBNC: cascode replica over 93 kOhm; biases the mirror cascodes here and in the OTAs} 2800 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M20 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l84 lab=PG}
C {lab_pin.sym} 2820 30 0 1 {name=l85 lab=VBNC}
C {lab_pin.sym} 2820 0 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M21 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l88 lab=CE}
C {lab_pin.sym} 3020 30 0 1 {name=l89 lab=VBNC}
C {lab_pin.sym} 3020 0 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=M22 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l91 lab=VBNC}
C {lab_pin.sym} 2780 200 0 0 {name=l92 lab=VBNC}
C {lab_pin.sym} 2820 230 0 1 {name=l93 lab=XR}
C {lab_pin.sym} 2820 200 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/rppd.sym} 2800 400 0 0 {name=R4 w=0.5e-6 l=180e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 370 0 1 {name=l95 lab=XR}
C {lab_pin.sym} 2800 430 0 1 {name=l96 lab=VSS}

T {VBPC: PMOS cascode replica below 41 kOhm, so the loads keep about 0.15 V} 3400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 0 0 0 {name=R5 w=0.5e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -30 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 3400 30 0 1 {name=l98 lab=YR}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 200 0 0 {name=M23 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 170 0 1 {name=l99 lab=YR}
C {lab_pin.sym} 3380 200 0 0 {name=l100 lab=VBPC}
C {lab_pin.sym} 3420 230 0 1 {name=l101 lab=VBPC}
C {lab_pin.sym} 3420 200 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 400 0 0 {name=M24 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 1 {name=l103 lab=VBPC}
C {lab_pin.sym} 3380 400 0 0 {name=l104 lab=VBNC}
C {lab_pin.sym} 3420 430 0 1 {name=l105 lab=N24}
C {lab_pin.sym} 3420 400 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 600 0 0 {name=M25 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 570 0 1 {name=l107 lab=N24}
C {lab_pin.sym} 3380 600 0 0 {name=l108 lab=VBN}
C {lab_pin.sym} 3420 630 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 3420 600 0 1 {name=l110 lab=VSS}

T {VBP: two 4 um fingers of the PMOS load at its current density; 1 pF holds it against the boosters} 3800 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 200 0 0 {name=M26 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 170 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 3780 200 0 0 {name=l112 lab=VBP}
C {lab_pin.sym} 3820 230 0 1 {name=l113 lab=VBP}
C {lab_pin.sym} 3820 200 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 400 0 0 {name=M27 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 370 0 1 {name=l115 lab=VBP}
C {lab_pin.sym} 3780 400 0 0 {name=l116 lab=VBNC}
C {lab_pin.sym} 3820 430 0 1 {name=l117 lab=N27}
C {lab_pin.sym} 3820 400 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 600 0 0 {name=M28 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 570 0 1 {name=l119 lab=N27}
C {lab_pin.sym} 3780 600 0 0 {name=l120 lab=VBN}
C {lab_pin.sym} 3820 630 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 3820 600 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4000 400 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 370 0 1 {name=l123 lab=VBP}
C {lab_pin.sym} 4000 430 0 1 {name=l124 lab=VSS}

T {VOCM: 0.525 VDD from a 480 kOhm divider, buffered by a unity-gain follower that sources the boosters' charge} 4400 -120 0 0 0.2 0.2 {}
T {2 pF at the output is the buffer's dominant pole} 4400 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4400 0 0 0 {name=R6 w=0.5e-6 l=440e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 -30 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 4400 30 0 1 {name=l126 lab=DV}
C {sg13g2_pr/rppd.sym} 4400 200 0 0 {name=R7 w=0.5e-6 l=486e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 170 0 1 {name=l127 lab=DV}
C {lab_pin.sym} 4400 230 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=M29 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 4580 0 0 0 {name=l130 lab=OA}
C {lab_pin.sym} 4620 30 0 1 {name=l131 lab=OA}
C {lab_pin.sym} 4620 0 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=M30 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 4780 0 0 0 {name=l134 lab=OA}
C {lab_pin.sym} 4820 30 0 1 {name=l135 lab=VOCM}
C {lab_pin.sym} 4820 0 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 200 0 0 {name=M31 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 170 0 1 {name=l137 lab=OA}
C {lab_pin.sym} 4580 200 0 0 {name=l138 lab=DV}
C {lab_pin.sym} 4620 230 0 1 {name=l139 lab=OT}
C {lab_pin.sym} 4620 200 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 200 0 0 {name=M32 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 170 0 1 {name=l141 lab=VOCM}
C {lab_pin.sym} 4780 200 0 0 {name=l142 lab=VOCM}
C {lab_pin.sym} 4820 230 0 1 {name=l143 lab=OT}
C {lab_pin.sym} 4820 200 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 400 0 0 {name=M33 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 370 0 1 {name=l145 lab=OT}
C {lab_pin.sym} 4680 400 0 0 {name=l146 lab=VBNC}
C {lab_pin.sym} 4720 430 0 1 {name=l147 lab=N33}
C {lab_pin.sym} 4720 400 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 600 0 0 {name=M34 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 570 0 1 {name=l149 lab=N33}
C {lab_pin.sym} 4680 600 0 0 {name=l150 lab=VBN}
C {lab_pin.sym} 4720 630 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 4720 600 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5000 200 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 170 0 1 {name=l153 lab=VOCM}
C {lab_pin.sym} 5000 230 0 1 {name=l154 lab=VSS}
