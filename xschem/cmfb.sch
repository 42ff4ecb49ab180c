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
T {sense capacitors, 30 fF each: with one refresh set they load each output with about 60 fF} -60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C2 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
T {refresh set X: at (VOCM, VBP) in CK1, across (output, VCTRL) in CK2; 30 fF like the sense capacitors} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=C3 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 100 0 0 {name=C4 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
T {refresh set Y: the same with the phases swapped, so the outputs see one set in either phase} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=C5 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 500 0 0 {name=C6 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
T {refresh switches: minimum-length NMOS, 0.3 um wide so that the channel charge they leave is below 0.2 fC.
Output-side gates GO1, GO2 come from the VOCM booster, control-side gates GC1, GC2 from the VBP booster} 560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 1 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 1 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 1 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 1 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 1 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 620 0 1 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 1 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 620 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 620 0 1 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {plate drivers: BOT1 follows CK1, BOT2 follows CK2, and lift the booster capacitors by VDD} -60 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1150 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1210 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1150 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1210 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {booster referenced to VOCM: TO1 and TO2 rest at VOCM and rise by about 0.9 VDD in their phase} 2000 -220 0 0 0.3 0.3 {}
T {150 fF (10 um square) keeps over 80 percent of the lift against about 30 fF of drawn wiring on the top plate and gate line.
Cross-coupled NMOS restore each top plate to VOCM while the other one is high, so only the gate charge is drawn.
PMOS pass and cascode keep every gate-to-terminal voltage near VDD; their wells sit on the top plate} 2000 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 30 0 0 {name=C7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2620 30 0 0 {name=C8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 60 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 60 0 1 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 60 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 60 0 1 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 150 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 150 0 1 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate pull-down, cascoded by a VDD-gated device against the boosted level} 2000 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 240 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 240 0 1 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 330 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 330 0 1 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {booster referenced to VBP, same sizes: it feeds the control-side gates} 3000 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3020 30 0 0 {name=C9 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3620 30 0 0 {name=C10 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 60 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 60 0 1 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 60 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 60 0 1 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 150 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 150 0 1 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 240 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 240 0 1 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 330 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 330 0 1 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 100 -30 0 1 {name=l2 lab=OUTN}
N 0 30 0 60 {lab=VCTRL}
N 0 60 100 60 {lab=VCTRL}
N 100 30 100 60 {lab=VCTRL}
N 100 60 160 60 {lab=VCTRL}
C {lab_pin.sym} 160 60 0 1 {name=l3 lab=VCTRL}
N 620 70 620 40 {lab=TXP}
N 620 40 700 40 {lab=TXP}
N 700 40 780 40 {lab=TXP}
N 780 40 780 70 {lab=TXP}
N 700 40 700 70 {lab=TXP}
C {lab_pin.sym} 700 40 0 1 {name=l4 lab=TXP}
N 700 130 700 160 {lab=BXP}
N 620 160 700 160 {lab=BXP}
N 700 160 780 160 {lab=BXP}
N 620 160 620 190 {lab=BXP}
N 780 160 780 190 {lab=BXP}
C {lab_pin.sym} 700 160 0 1 {name=l5 lab=BXP}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=GO1}
C {lab_pin.sym} 620 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 130 0 1 {name=l8 lab=VOCM}
C {lab_pin.sym} 820 100 0 1 {name=l9 lab=GO2}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 780 130 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 580 220 0 0 {name=l12 lab=GC1}
C {lab_pin.sym} 620 220 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l14 lab=VBP}
C {lab_pin.sym} 820 220 0 1 {name=l15 lab=GC2}
C {lab_pin.sym} 780 220 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 780 250 0 0 {name=l17 lab=VCTRL}
N 1020 70 1020 40 {lab=TXN}
N 1020 40 1100 40 {lab=TXN}
N 1100 40 1180 40 {lab=TXN}
N 1180 40 1180 70 {lab=TXN}
N 1100 40 1100 70 {lab=TXN}
C {lab_pin.sym} 1100 40 0 1 {name=l18 lab=TXN}
N 1100 130 1100 160 {lab=BXN}
N 1020 160 1100 160 {lab=BXN}
N 1100 160 1180 160 {lab=BXN}
N 1020 160 1020 190 {lab=BXN}
N 1180 160 1180 190 {lab=BXN}
C {lab_pin.sym} 1100 160 0 1 {name=l19 lab=BXN}
C {lab_pin.sym} 980 100 0 0 {name=l20 lab=GO1}
C {lab_pin.sym} 1020 100 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1020 130 0 1 {name=l22 lab=VOCM}
C {lab_pin.sym} 1220 100 0 1 {name=l23 lab=GO2}
C {lab_pin.sym} 1180 100 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1180 130 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 980 220 0 0 {name=l26 lab=GC1}
C {lab_pin.sym} 1020 220 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=l28 lab=VBP}
C {lab_pin.sym} 1220 220 0 1 {name=l29 lab=GC2}
C {lab_pin.sym} 1180 220 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1180 250 0 0 {name=l31 lab=VCTRL}
N 620 470 620 440 {lab=TYP}
N 620 440 700 440 {lab=TYP}
N 700 440 780 440 {lab=TYP}
N 780 440 780 470 {lab=TYP}
N 700 440 700 470 {lab=TYP}
C {lab_pin.sym} 700 440 0 1 {name=l32 lab=TYP}
N 700 530 700 560 {lab=BYP}
N 620 560 700 560 {lab=BYP}
N 700 560 780 560 {lab=BYP}
N 620 560 620 590 {lab=BYP}
N 780 560 780 590 {lab=BYP}
C {lab_pin.sym} 700 560 0 1 {name=l33 lab=BYP}
C {lab_pin.sym} 580 500 0 0 {name=l34 lab=GO2}
C {lab_pin.sym} 620 500 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 530 0 1 {name=l36 lab=VOCM}
C {lab_pin.sym} 820 500 0 1 {name=l37 lab=GO1}
C {lab_pin.sym} 780 500 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 780 530 0 0 {name=l39 lab=OUTP}
C {lab_pin.sym} 580 620 0 0 {name=l40 lab=GC2}
C {lab_pin.sym} 620 620 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 620 650 0 1 {name=l42 lab=VBP}
C {lab_pin.sym} 820 620 0 1 {name=l43 lab=GC1}
C {lab_pin.sym} 780 620 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 780 650 0 0 {name=l45 lab=VCTRL}
N 1020 470 1020 440 {lab=TYN}
N 1020 440 1100 440 {lab=TYN}
N 1100 440 1180 440 {lab=TYN}
N 1180 440 1180 470 {lab=TYN}
N 1100 440 1100 470 {lab=TYN}
C {lab_pin.sym} 1100 440 0 1 {name=l46 lab=TYN}
N 1100 530 1100 560 {lab=BYN}
N 1020 560 1100 560 {lab=BYN}
N 1100 560 1180 560 {lab=BYN}
N 1020 560 1020 590 {lab=BYN}
N 1180 560 1180 590 {lab=BYN}
C {lab_pin.sym} 1100 560 0 1 {name=l47 lab=BYN}
C {lab_pin.sym} 980 500 0 0 {name=l48 lab=GO2}
C {lab_pin.sym} 1020 500 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1020 530 0 1 {name=l50 lab=VOCM}
C {lab_pin.sym} 1220 500 0 1 {name=l51 lab=GO1}
C {lab_pin.sym} 1180 500 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1180 530 0 0 {name=l53 lab=OUTN}
C {lab_pin.sym} 980 620 0 0 {name=l54 lab=GC2}
C {lab_pin.sym} 1020 620 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 650 0 1 {name=l56 lab=VBP}
C {lab_pin.sym} 1220 620 0 1 {name=l57 lab=GC1}
C {lab_pin.sym} 1180 620 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1180 650 0 0 {name=l59 lab=VCTRL}
C {lab_pin.sym} 20 1120 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 20 1150 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 20 1210 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 20 1240 0 1 {name=l63 lab=VSS}
N -20 1150 -40 1150 {lab=CK1B}
N -40 1150 -40 1180 {lab=CK1B}
N -40 1180 -40 1210 {lab=CK1B}
N -40 1210 -20 1210 {lab=CK1B}
C {lab_pin.sym} -40 1180 0 0 {name=l64 lab=CK1B}
N 20 1180 80 1180 {lab=BOT1}
C {lab_pin.sym} 80 1180 0 1 {name=l65 lab=BOT1}
C {lab_pin.sym} 220 1120 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 220 1150 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 220 1210 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 220 1240 0 1 {name=l69 lab=VSS}
N 180 1150 160 1150 {lab=CK2B}
N 160 1150 160 1180 {lab=CK2B}
N 160 1180 160 1210 {lab=CK2B}
N 160 1210 180 1210 {lab=CK2B}
C {lab_pin.sym} 160 1180 0 0 {name=l70 lab=CK2B}
N 220 1180 280 1180 {lab=BOT2}
C {lab_pin.sym} 280 1180 0 1 {name=l71 lab=BOT2}
C {lab_pin.sym} 2020 60 0 1 {name=b1 lab=BOT1}
N 2020 0 2120 0 {lab=TO1}
N 2120 0 2220 0 {lab=TO1}
N 2120 0 2120 30 {lab=TO1}
N 2220 0 2220 30 {lab=TO1}
C {lab_pin.sym} 2120 0 0 1 {name=b2 lab=TO1}
C {lab_pin.sym} 2080 60 0 0 {name=b3 lab=TO2}
C {lab_pin.sym} 2120 90 0 1 {name=b4 lab=VOCM}
C {lab_pin.sym} 2120 60 0 1 {name=b5 lab=VSS}
C {lab_pin.sym} 2180 60 0 0 {name=b6 lab=TO2}
C {lab_pin.sym} 2220 60 0 1 {name=b7 lab=TO1}
N 2220 90 2220 105 {lab=QO1}
N 2220 105 2220 120 {lab=QO1}
C {lab_pin.sym} 2220 105 0 1 {name=b8 lab=QO1}
C {lab_pin.sym} 2180 150 0 0 {name=b9 lab=VOCM}
C {lab_pin.sym} 2220 150 0 1 {name=b10 lab=TO1}
N 2220 180 2220 195 {lab=GO1}
N 2220 195 2220 210 {lab=GO1}
N 2220 195 2280 195 {lab=GO1}
C {lab_pin.sym} 2280 195 0 1 {name=b11 lab=GO1}
C {lab_pin.sym} 2180 240 0 0 {name=b12 lab=VDD}
C {lab_pin.sym} 2220 240 0 1 {name=b13 lab=VSS}
N 2220 270 2220 285 {lab=MO1}
N 2220 285 2220 300 {lab=MO1}
C {lab_pin.sym} 2220 285 0 1 {name=b14 lab=MO1}
C {lab_pin.sym} 2180 330 0 0 {name=b15 lab=CK1B}
C {lab_pin.sym} 2220 330 0 1 {name=b16 lab=VSS}
C {lab_pin.sym} 2220 360 0 1 {name=b17 lab=VSS}
C {lab_pin.sym} 2620 60 0 1 {name=b18 lab=BOT2}
N 2380 0 2480 0 {lab=TO2}
N 2480 0 2620 0 {lab=TO2}
N 2380 0 2380 30 {lab=TO2}
N 2480 0 2480 30 {lab=TO2}
C {lab_pin.sym} 2480 0 0 1 {name=b19 lab=TO2}
C {lab_pin.sym} 2520 60 0 1 {name=b20 lab=TO1}
C {lab_pin.sym} 2480 90 0 0 {name=b21 lab=VOCM}
C {lab_pin.sym} 2480 60 0 0 {name=b22 lab=VSS}
C {lab_pin.sym} 2420 60 0 1 {name=b23 lab=TO1}
C {lab_pin.sym} 2380 60 0 0 {name=b24 lab=TO2}
N 2380 90 2380 105 {lab=QO2}
N 2380 105 2380 120 {lab=QO2}
C {lab_pin.sym} 2380 105 0 0 {name=b25 lab=QO2}
C {lab_pin.sym} 2420 150 0 1 {name=b26 lab=VOCM}
C {lab_pin.sym} 2380 150 0 0 {name=b27 lab=TO2}
N 2380 180 2380 195 {lab=GO2}
N 2380 195 2380 210 {lab=GO2}
N 2380 195 2320 195 {lab=GO2}
C {lab_pin.sym} 2320 195 0 0 {name=b28 lab=GO2}
C {lab_pin.sym} 2420 240 0 1 {name=b29 lab=VDD}
C {lab_pin.sym} 2380 240 0 0 {name=b30 lab=VSS}
N 2380 270 2380 285 {lab=MO2}
N 2380 285 2380 300 {lab=MO2}
C {lab_pin.sym} 2380 285 0 0 {name=b31 lab=MO2}
C {lab_pin.sym} 2420 330 0 1 {name=b32 lab=CK2B}
C {lab_pin.sym} 2380 330 0 0 {name=b33 lab=VSS}
C {lab_pin.sym} 2380 360 0 0 {name=b34 lab=VSS}
C {lab_pin.sym} 3020 60 0 1 {name=c1 lab=BOT1}
N 3020 0 3120 0 {lab=TC1}
N 3120 0 3220 0 {lab=TC1}
N 3120 0 3120 30 {lab=TC1}
N 3220 0 3220 30 {lab=TC1}
C {lab_pin.sym} 3120 0 0 1 {name=c2 lab=TC1}
C {lab_pin.sym} 3080 60 0 0 {name=c3 lab=TC2}
C {lab_pin.sym} 3120 90 0 1 {name=c4 lab=VBP}
C {lab_pin.sym} 3120 60 0 1 {name=c5 lab=VSS}
C {lab_pin.sym} 3180 60 0 0 {name=c6 lab=TC2}
C {lab_pin.sym} 3220 60 0 1 {name=c7 lab=TC1}
N 3220 90 3220 105 {lab=QC1}
N 3220 105 3220 120 {lab=QC1}
C {lab_pin.sym} 3220 105 0 1 {name=c8 lab=QC1}
C {lab_pin.sym} 3180 150 0 0 {name=c9 lab=VBP}
C {lab_pin.sym} 3220 150 0 1 {name=c10 lab=TC1}
N 3220 180 3220 195 {lab=GC1}
N 3220 195 3220 210 {lab=GC1}
N 3220 195 3280 195 {lab=GC1}
C {lab_pin.sym} 3280 195 0 1 {name=c11 lab=GC1}
C {lab_pin.sym} 3180 240 0 0 {name=c12 lab=VDD}
C {lab_pin.sym} 3220 240 0 1 {name=c13 lab=VSS}
N 3220 270 3220 285 {lab=MC1}
N 3220 285 3220 300 {lab=MC1}
C {lab_pin.sym} 3220 285 0 1 {name=c14 lab=MC1}
C {lab_pin.sym} 3180 330 0 0 {name=c15 lab=CK1B}
C {lab_pin.sym} 3220 330 0 1 {name=c16 lab=VSS}
C {lab_pin.sym} 3220 360 0 1 {name=c17 lab=VSS}
C {lab_pin.sym} 3620 60 0 1 {name=c18 lab=BOT2}
N 3380 0 3480 0 {lab=TC2}
N 3480 0 3620 0 {lab=TC2}
N 3380 0 3380 30 {lab=TC2}
N 3480 0 3480 30 {lab=TC2}
C {lab_pin.sym} 3480 0 0 1 {name=c19 lab=TC2}
C {lab_pin.sym} 3520 60 0 1 {name=c20 lab=TC1}
C {lab_pin.sym} 3480 90 0 0 {name=c21 lab=VBP}
C {lab_pin.sym} 3480 60 0 0 {name=c22 lab=VSS}
C {lab_pin.sym} 3420 60 0 1 {name=c23 lab=TC1}
C {lab_pin.sym} 3380 60 0 0 {name=c24 lab=TC2}
N 3380 90 3380 105 {lab=QC2}
N 3380 105 3380 120 {lab=QC2}
C {lab_pin.sym} 3380 105 0 0 {name=c25 lab=QC2}
C {lab_pin.sym} 3420 150 0 1 {name=c26 lab=VBP}
C {lab_pin.sym} 3380 150 0 0 {name=c27 lab=TC2}
N 3380 180 3380 195 {lab=GC2}
N 3380 195 3380 210 {lab=GC2}
N 3380 195 3320 195 {lab=GC2}
C {lab_pin.sym} 3320 195 0 0 {name=c28 lab=GC2}
C {lab_pin.sym} 3420 240 0 1 {name=c29 lab=VDD}
C {lab_pin.sym} 3380 240 0 0 {name=c30 lab=VSS}
N 3380 270 3380 285 {lab=MC2}
N 3380 285 3380 300 {lab=MC2}
C {lab_pin.sym} 3380 285 0 0 {name=c31 lab=MC2}
C {lab_pin.sym} 3420 330 0 1 {name=c32 lab=CK2B}
C {lab_pin.sym} 3380 330 0 0 {name=c33 lab=VSS}
C {lab_pin.sym} 3380 360 0 0 {name=c34 lab=VSS}
