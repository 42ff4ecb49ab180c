v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pipe8 ota_dual: telescopic OTA with two NMOS input pairs, shared PMOS loads and cascodes} -400 -700 0 0 0.4 0.4 {}
T {NMOS cascodes are gain-boosted: the inputs alone give about 50 dB in this kit} -400 -660 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=INAP}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=INAN}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=INBP}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=INBN}
C {opin.sym} -400 -480 0 0 {name=p7 lab=OUTP}
C {opin.sym} -400 -460 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=ENA}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=ENB}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=VBN}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=VBNC}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=VBPC}
C {ipin.sym} -400 -340 0 0 {name=p14 lab=VCTRL}

T {shared PMOS loads: 30 uA each at gm/Id near 18, 4 um fingers to match the VBP replica} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VCTRL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=YP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VCTRL}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=YN}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}

T {shared PMOS cascodes: weak inversion, so 0.13 V keeps them saturated at 105 C} 0 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3 l=0.3u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=YP}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=VBPC}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M4 l=0.3u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=YN}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=VBPC}
C {lab_pin.sym} 220 230 0 1 {name=l15 lab=OUTN}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=VDD}

T {pair A, active while ENA is high; INAP drives OUTN} 600 300 0 0 0.3 0.3 {}
T {NMOS cascodes: short L keeps the gate charge small; the booster supplies the gain} 600 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M5 l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 580 400 0 0 {name=l18 lab=GAP}
C {lab_pin.sym} 620 430 0 1 {name=l19 lab=XAP}
C {lab_pin.sym} 620 400 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M6 l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l21 lab=OUTN}
C {lab_pin.sym} 780 400 0 0 {name=l22 lab=GAN}
C {lab_pin.sym} 820 430 0 1 {name=l23 lab=XAN}
C {lab_pin.sym} 820 400 0 1 {name=l24 lab=VSS}
T {inputs: minimum L lifts VCMI above 0.55 V; gm 0.55 mS at 29 uA} 600 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l25 lab=XAP}
C {lab_pin.sym} 580 600 0 0 {name=l26 lab=INAN}
C {lab_pin.sym} 620 630 0 1 {name=l27 lab=CSA}
C {lab_pin.sym} 620 600 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M8 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l29 lab=XAN}
C {lab_pin.sym} 780 600 0 0 {name=l30 lab=INAP}
C {lab_pin.sym} 820 630 0 1 {name=l31 lab=CSA}
C {lab_pin.sym} 820 600 0 1 {name=l32 lab=VSS}
T {tail: 19 fingers of the 5 um VBN unit, 60 uA at 0.13 V drain} 700 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=M9 l=0.5u w=95u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l33 lab=CSA}
C {lab_pin.sym} 680 800 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 720 830 0 1 {name=l35 lab=SA}
C {lab_pin.sym} 720 800 0 1 {name=l36 lab=VSS}
T {tail switch: about 5 mV drop, matched by the switch in the VBN reference} 700 930 0 0 0.2 0.2 {}
T {tail A also runs through both gaps, so the tail current never stops} 700 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=M10 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l37 lab=SA}
C {lab_pin.sym} 680 1000 0 0 {name=l38 lab=ENBN}
C {lab_pin.sym} 720 1030 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 1000 0 1 {name=l40 lab=VSS}

T {pair B, active while ENB is high; INBP drives OUTN} 1200 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M11 l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 1180 400 0 0 {name=l42 lab=GBP}
C {lab_pin.sym} 1220 430 0 1 {name=l43 lab=XBP}
C {lab_pin.sym} 1220 400 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M12 l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l45 lab=OUTN}
C {lab_pin.sym} 1380 400 0 0 {name=l46 lab=GBN}
C {lab_pin.sym} 1420 430 0 1 {name=l47 lab=XBN}
C {lab_pin.sym} 1420 400 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M13 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l49 lab=XBP}
C {lab_pin.sym} 1180 600 0 0 {name=l50 lab=INBN}
C {lab_pin.sym} 1220 630 0 1 {name=l51 lab=CSB}
C {lab_pin.sym} 1220 600 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M14 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l53 lab=XBN}
C {lab_pin.sym} 1380 600 0 0 {name=l54 lab=INBP}
C {lab_pin.sym} 1420 630 0 1 {name=l55 lab=CSB}
C {lab_pin.sym} 1420 600 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=M15 l=0.5u w=95u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l57 lab=CSB}
C {lab_pin.sym} 1280 800 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 1320 830 0 1 {name=l59 lab=SB}
C {lab_pin.sym} 1320 800 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=M16 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l61 lab=SB}
C {lab_pin.sym} 1280 1000 0 0 {name=l62 lab=ENBD}
C {lab_pin.sym} 1320 1030 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1320 1000 0 1 {name=l64 lab=VSS}

T {boosters of pair A: each holds its input drain at REFA by driving the cascode gate} 2000 -220 0 0 0.3 0.3 {}
T {PMOS input pairs at 3.2 uA per side; 2.4/1.2 um for low flicker noise, W/L = 2 keeps the Vsg that lets the gate reach X + Vgs} 2000 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M17 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l65 lab=VA}
C {lab_pin.sym} 1980 0 0 0 {name=l66 lab=VBT}
C {lab_pin.sym} 2020 30 0 1 {name=l67 lab=TAP}
C {lab_pin.sym} 2020 0 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M18 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l69 lab=TAP}
C {lab_pin.sym} 1980 200 0 0 {name=l70 lab=XAP}
C {lab_pin.sym} 2020 230 0 1 {name=l71 lab=GAP}
C {lab_pin.sym} 2020 200 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=M19 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l73 lab=TAP}
C {lab_pin.sym} 2180 200 0 0 {name=l74 lab=REFA}
C {lab_pin.sym} 2220 230 0 1 {name=l75 lab=DAP}
C {lab_pin.sym} 2220 200 0 1 {name=l76 lab=VDD}
T {mirror: 4 um L for the booster's gain and a low gm against the input pair} 2000 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M20 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l77 lab=GAP}
C {lab_pin.sym} 1980 400 0 0 {name=l78 lab=DAP}
C {lab_pin.sym} 2020 430 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2020 400 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=M21 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l81 lab=DAP}
C {lab_pin.sym} 2180 400 0 0 {name=l82 lab=DAP}
C {lab_pin.sym} 2220 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2220 400 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=M22 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l85 lab=VA}
C {lab_pin.sym} 2480 0 0 0 {name=l86 lab=VBT}
C {lab_pin.sym} 2520 30 0 1 {name=l87 lab=TAN}
C {lab_pin.sym} 2520 0 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 200 0 0 {name=M23 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l89 lab=TAN}
C {lab_pin.sym} 2480 200 0 0 {name=l90 lab=XAN}
C {lab_pin.sym} 2520 230 0 1 {name=l91 lab=GAN}
C {lab_pin.sym} 2520 200 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=M24 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l93 lab=TAN}
C {lab_pin.sym} 2680 200 0 0 {name=l94 lab=REFA}
C {lab_pin.sym} 2720 230 0 1 {name=l95 lab=DAN}
C {lab_pin.sym} 2720 200 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=M25 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l97 lab=GAN}
C {lab_pin.sym} 2480 400 0 0 {name=l98 lab=DAN}
C {lab_pin.sym} 2520 430 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2520 400 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=M26 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l101 lab=DAN}
C {lab_pin.sym} 2680 400 0 0 {name=l102 lab=DAN}
C {lab_pin.sym} 2720 430 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2720 400 0 1 {name=l104 lab=VSS}

T {REFA sits 1.9 uA x 93 kOhm above the tail node: about 5 Ut, so the inputs stay saturated hot and cold} 3000 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M27 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l105 lab=VA}
C {lab_pin.sym} 2980 0 0 0 {name=l106 lab=VBT}
C {lab_pin.sym} 3020 30 0 1 {name=l107 lab=REFA}
C {lab_pin.sym} 3020 0 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/rppd.sym} 3000 200 0 0 {name=R1 w=0.5e-6 l=180e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 170 0 1 {name=l109 lab=REFA}
C {lab_pin.sym} 3000 230 0 1 {name=l110 lab=CSA}
T {booster supply switch, on with ENA} 3000 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -250 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -280 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2980 -250 0 0 {name=l112 lab=ENAN}
C {lab_pin.sym} 3020 -220 0 1 {name=l113 lab=VA}
C {lab_pin.sym} 3020 -250 0 1 {name=l114 lab=VDD}

T {while pair B is active the cascode gates of pair A sit at VSS} 2000 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l115 lab=GAP}
C {lab_pin.sym} 1980 600 0 0 {name=l116 lab=ENBD}
C {lab_pin.sym} 2020 630 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l119 lab=GAN}
C {lab_pin.sym} 2480 600 0 0 {name=l120 lab=ENBD}
C {lab_pin.sym} 2520 630 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2520 600 0 1 {name=l122 lab=VSS}

T {precharge: 40 fF charged to VDD while pair A is idle lands the gate near 0.63 V in the gap} 2000 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=C1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l123 lab=QAP}
C {lab_pin.sym} 2000 830 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 800 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2180 800 0 0 {name=l126 lab=ENBN}
C {lab_pin.sym} 2220 830 0 1 {name=l127 lab=QAP}
C {lab_pin.sym} 2220 800 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l129 lab=QAP}
C {lab_pin.sym} 1980 1000 0 0 {name=l130 lab=NOVN}
C {lab_pin.sym} 2020 1030 0 1 {name=l131 lab=GAP}
C {lab_pin.sym} 2020 1000 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=l133 lab=GAP}
C {lab_pin.sym} 2180 1000 0 0 {name=l134 lab=NOV}
C {lab_pin.sym} 2220 1030 0 1 {name=l135 lab=QAP}
C {lab_pin.sym} 2220 1000 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2500 800 0 0 {name=C2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 770 0 1 {name=l137 lab=QAN}
C {lab_pin.sym} 2500 830 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 800 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 2680 800 0 0 {name=l140 lab=ENBN}
C {lab_pin.sym} 2720 830 0 1 {name=l141 lab=QAN}
C {lab_pin.sym} 2720 800 0 1 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1000 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 970 0 1 {name=l143 lab=QAN}
C {lab_pin.sym} 2480 1000 0 0 {name=l144 lab=NOVN}
C {lab_pin.sym} 2520 1030 0 1 {name=l145 lab=GAN}
C {lab_pin.sym} 2520 1000 0 1 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=l147 lab=GAN}
C {lab_pin.sym} 2680 1000 0 0 {name=l148 lab=NOV}
C {lab_pin.sym} 2720 1030 0 1 {name=l149 lab=QAN}
C {lab_pin.sym} 2720 1000 0 1 {name=l150 lab=VSS}

T {boosters of pair B, same sizes as pair A} 3500 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=M37 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l151 lab=VB}
C {lab_pin.sym} 3480 0 0 0 {name=l152 lab=VBT}
C {lab_pin.sym} 3520 30 0 1 {name=l153 lab=TBP}
C {lab_pin.sym} 3520 0 0 1 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 200 0 0 {name=M38 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 170 0 1 {name=l155 lab=TBP}
C {lab_pin.sym} 3480 200 0 0 {name=l156 lab=XBP}
C {lab_pin.sym} 3520 230 0 1 {name=l157 lab=GBP}
C {lab_pin.sym} 3520 200 0 1 {name=l158 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 200 0 0 {name=M39 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 170 0 1 {name=l159 lab=TBP}
C {lab_pin.sym} 3680 200 0 0 {name=l160 lab=REFB}
C {lab_pin.sym} 3720 230 0 1 {name=l161 lab=DBP}
C {lab_pin.sym} 3720 200 0 1 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 400 0 0 {name=M40 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 370 0 1 {name=l163 lab=GBP}
C {lab_pin.sym} 3480 400 0 0 {name=l164 lab=DBP}
C {lab_pin.sym} 3520 430 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 3520 400 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 400 0 0 {name=M41 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 370 0 1 {name=l167 lab=DBP}
C {lab_pin.sym} 3680 400 0 0 {name=l168 lab=DBP}
C {lab_pin.sym} 3720 430 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 3720 400 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=M42 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l171 lab=VB}
C {lab_pin.sym} 3980 0 0 0 {name=l172 lab=VBT}
C {lab_pin.sym} 4020 30 0 1 {name=l173 lab=TBN}
C {lab_pin.sym} 4020 0 0 1 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 200 0 0 {name=M43 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 170 0 1 {name=l175 lab=TBN}
C {lab_pin.sym} 3980 200 0 0 {name=l176 lab=XBN}
C {lab_pin.sym} 4020 230 0 1 {name=l177 lab=GBN}
C {lab_pin.sym} 4020 200 0 1 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 200 0 0 {name=M44 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l179 lab=TBN}
C {lab_pin.sym} 4180 200 0 0 {name=l180 lab=REFB}
C {lab_pin.sym} 4220 230 0 1 {name=l181 lab=DBN}
C {lab_pin.sym} 4220 200 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 400 0 0 {name=M45 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l183 lab=GBN}
C {lab_pin.sym} 3980 400 0 0 {name=l184 lab=DBN}
C {lab_pin.sym} 4020 430 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 4020 400 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 400 0 0 {name=M46 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l187 lab=DBN}
C {lab_pin.sym} 4180 400 0 0 {name=l188 lab=DBN}
C {lab_pin.sym} 4220 430 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 4220 400 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=M47 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l191 lab=VB}
C {lab_pin.sym} 4480 0 0 0 {name=l192 lab=VBT}
C {lab_pin.sym} 4520 30 0 1 {name=l193 lab=REFB}
C {lab_pin.sym} 4520 0 0 1 {name=l194 lab=VDD}
C {sg13g2_pr/rppd.sym} 4500 200 0 0 {name=R2 w=0.5e-6 l=180e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 170 0 1 {name=l195 lab=REFB}
C {lab_pin.sym} 4500 230 0 1 {name=l196 lab=CSB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -250 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -280 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 4480 -250 0 0 {name=l198 lab=ENBN}
C {lab_pin.sym} 4520 -220 0 1 {name=l199 lab=VB}
C {lab_pin.sym} 4520 -250 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l201 lab=GBP}
C {lab_pin.sym} 3480 600 0 0 {name=l202 lab=ENAD}
C {lab_pin.sym} 3520 630 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 3520 600 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 600 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 570 0 1 {name=l205 lab=GBN}
C {lab_pin.sym} 3980 600 0 0 {name=l206 lab=ENAD}
C {lab_pin.sym} 4020 630 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 4020 600 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3500 800 0 0 {name=C3 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 770 0 1 {name=l209 lab=QBP}
C {lab_pin.sym} 3500 830 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 800 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 770 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 3680 800 0 0 {name=l212 lab=ENAN}
C {lab_pin.sym} 3720 830 0 1 {name=l213 lab=QBP}
C {lab_pin.sym} 3720 800 0 1 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1000 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 970 0 1 {name=l215 lab=QBP}
C {lab_pin.sym} 3480 1000 0 0 {name=l216 lab=NOVN}
C {lab_pin.sym} 3520 1030 0 1 {name=l217 lab=GBP}
C {lab_pin.sym} 3520 1000 0 1 {name=l218 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1000 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 970 0 1 {name=l219 lab=GBP}
C {lab_pin.sym} 3680 1000 0 0 {name=l220 lab=NOV}
C {lab_pin.sym} 3720 1030 0 1 {name=l221 lab=QBP}
C {lab_pin.sym} 3720 1000 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4000 800 0 0 {name=C4 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 770 0 1 {name=l223 lab=QBN}
C {lab_pin.sym} 4000 830 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 800 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 770 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 4180 800 0 0 {name=l226 lab=ENAN}
C {lab_pin.sym} 4220 830 0 1 {name=l227 lab=QBN}
C {lab_pin.sym} 4220 800 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1000 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 970 0 1 {name=l229 lab=QBN}
C {lab_pin.sym} 3980 1000 0 0 {name=l230 lab=NOVN}
C {lab_pin.sym} 4020 1030 0 1 {name=l231 lab=GBN}
C {lab_pin.sym} 4020 1000 0 1 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1000 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 970 0 1 {name=l233 lab=GBN}
C {lab_pin.sym} 4180 1000 0 0 {name=l234 lab=NOV}
C {lab_pin.sym} 4220 1030 0 1 {name=l235 lab=QBN}
C {lab_pin.sym} 4220 1000 0 1 {name=l236 lab=VSS}

T {enable buffers; ENAD and ENBD drive the 16 um tail switches and the gate pull-downs} 0 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l238 lab=ENA}
C {lab_pin.sym} 20 1230 0 1 {name=l239 lab=ENAN}
C {lab_pin.sym} 20 1200 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l241 lab=ENAN}
C {lab_pin.sym} -20 1400 0 0 {name=l242 lab=ENA}
C {lab_pin.sym} 20 1430 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M59 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l246 lab=ENAN}
C {lab_pin.sym} 220 1230 0 1 {name=l247 lab=ENAD}
C {lab_pin.sym} 220 1200 0 1 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l249 lab=ENAD}
C {lab_pin.sym} 180 1400 0 0 {name=l250 lab=ENAN}
C {lab_pin.sym} 220 1430 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 220 1400 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 380 1200 0 0 {name=l254 lab=ENB}
C {lab_pin.sym} 420 1230 0 1 {name=l255 lab=ENBN}
C {lab_pin.sym} 420 1200 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l257 lab=ENBN}
C {lab_pin.sym} 380 1400 0 0 {name=l258 lab=ENB}
C {lab_pin.sym} 420 1430 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M63 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l262 lab=ENBN}
C {lab_pin.sym} 620 1230 0 1 {name=l263 lab=ENBD}
C {lab_pin.sym} 620 1200 0 1 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l265 lab=ENBD}
C {lab_pin.sym} 580 1400 0 0 {name=l266 lab=ENBN}
C {lab_pin.sym} 620 1430 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 620 1400 0 1 {name=l268 lab=VSS}

T {NOV is high in the gap between the phases, when both enables are low} 800 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=M65 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 780 1100 0 0 {name=l270 lab=ENA}
C {lab_pin.sym} 820 1130 0 1 {name=l271 lab=NG}
C {lab_pin.sym} 820 1100 0 1 {name=l272 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1250 0 0 {name=M66 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1220 0 1 {name=l273 lab=NG}
C {lab_pin.sym} 780 1250 0 0 {name=l274 lab=ENB}
C {lab_pin.sym} 820 1280 0 1 {name=l275 lab=NOV}
C {lab_pin.sym} 820 1250 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l277 lab=NOV}
C {lab_pin.sym} 780 1400 0 0 {name=l278 lab=ENA}
C {lab_pin.sym} 820 1430 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 820 1400 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l281 lab=NOV}
C {lab_pin.sym} 980 1400 0 0 {name=l282 lab=ENB}
C {lab_pin.sym} 1020 1430 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 1020 1400 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l286 lab=NOV}
C {lab_pin.sym} 1220 1230 0 1 {name=l287 lab=NOVN}
C {lab_pin.sym} 1220 1200 0 1 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l289 lab=NOVN}
C {lab_pin.sym} 1180 1400 0 0 {name=l290 lab=NOV}
C {lab_pin.sym} 1220 1430 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 1220 1400 0 1 {name=l292 lab=VSS}

T {booster bias: one VBN unit, its drain held near the reference's by the VBNC cascode} 1600 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M71 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=l294 lab=VBT}
C {lab_pin.sym} 1620 1230 0 1 {name=l295 lab=VBT}
C {lab_pin.sym} 1620 1200 0 1 {name=l296 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=M72 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l297 lab=VBT}
C {lab_pin.sym} 1580 1400 0 0 {name=l298 lab=VBNC}
C {lab_pin.sym} 1620 1430 0 1 {name=l299 lab=VBX}
C {lab_pin.sym} 1620 1400 0 1 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=M73 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l301 lab=VBX}
C {lab_pin.sym} 1580 1600 0 0 {name=l302 lab=VBN}
C {lab_pin.sym} 1620 1630 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 1620 1600 0 1 {name=l304 lab=VSS}
