v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dual-pair StrongARM, NMOS inputs, NOR SR latch behind inverters} -200 -300 0 0 0.5 0.5 {}
T {NMOS inputs: at a 0.6 V common mode and ss_cold they keep about 0.26 V over threshold, PMOS would keep 0.1 V} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=REFP}
C {ipin.sym} -200 -100 0 0 {name=p6 lab=REFN}
C {ipin.sym} -200 -80 0 0 {name=p7 lab=CK}
C {opin.sym} -200 -60 0 0 {name=p8 lab=Q}
C {opin.sym} -200 -40 0 0 {name=p9 lab=QB}

T {reset, small: precharge needs about 1 ns of the reset} -60 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=OA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}

T {latch PMOS, 0.8 um2 for offset} 160 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M7 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=OB}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=OA}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M8 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=OA}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=OB}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=OB}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=X}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VDD}

T {latch NMOS, 0.8 um2 for offset} 160 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=OA}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=OB}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=X}
C {lab_pin.sym} 220 200 0 1 {name=l24 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=OB}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=OA}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=Y}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=Y}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=VDD}

T {input pair, 1 um2 each: offset against 12 fF of input load} 160 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M1 l=0.4u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l33 lab=X}
C {lab_pin.sym} 180 400 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 220 430 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 220 400 0 1 {name=l36 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M2 l=0.4u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=VSS}

T {reference pair: the signal pair's device, so the threshold is exact at} 560 620 0 0 0.25 0.25 {}
T {equal common modes, on a tail of its own, so each pair's source follows} 560 640 0 0 0.25 0.25 {}
T {its own gates when the OTA output sits 45 mV above the ladder} 560 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M3 l=0.4u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l41 lab=X}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=REFN}
C {lab_pin.sym} 620 430 0 1 {name=l43 lab=TAILR}
C {lab_pin.sym} 620 400 0 1 {name=l44 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M13 l=0.4u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l49 lab=Y}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=REFP}
C {lab_pin.sym} 820 430 0 1 {name=l51 lab=TAILR}
C {lab_pin.sym} 820 400 0 1 {name=l52 lab=VSS}

T {tails, narrow: limit the current so the pairs run at higher gm/Id} 160 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l57 lab=TAIL}
C {lab_pin.sym} 180 700 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 220 730 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l60 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l45 lab=TAILR}
C {lab_pin.sym} 580 700 0 0 {name=l46 lab=CK}
C {lab_pin.sym} 620 730 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 700 0 1 {name=l48 lab=VSS}

T {equal inverter loads on OA and OB, whatever the latch state} 1060 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l62 lab=OA}
C {lab_pin.sym} 1120 30 0 1 {name=l63 lab=SET}
C {lab_pin.sym} 1120 0 0 1 {name=l64 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l65 lab=SET}
C {lab_pin.sym} 1080 150 0 0 {name=l66 lab=OA}
C {lab_pin.sym} 1120 180 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1120 150 0 1 {name=l68 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l70 lab=OB}
C {lab_pin.sym} 1320 30 0 1 {name=l71 lab=RST}
C {lab_pin.sym} 1320 0 0 1 {name=l72 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l73 lab=RST}
C {lab_pin.sym} 1280 150 0 0 {name=l74 lab=OB}
C {lab_pin.sym} 1320 180 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1320 150 0 1 {name=l76 lab=VSS}

T {NOR latch, Q = NOR(RST, QB), drives 20 fF} 1460 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l78 lab=RST}
C {lab_pin.sym} 1520 30 0 1 {name=l79 lab=PQ}
C {lab_pin.sym} 1520 0 0 1 {name=l80 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 150 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l81 lab=PQ}
C {lab_pin.sym} 1480 150 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 1520 180 0 1 {name=l83 lab=Q}
C {lab_pin.sym} 1520 150 0 1 {name=l84 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 1480 300 0 0 {name=l86 lab=RST}
C {lab_pin.sym} 1520 330 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l88 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l89 lab=Q}
C {lab_pin.sym} 1680 300 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 1720 330 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1720 300 0 1 {name=l92 lab=VSS}

T {QB = NOR(SET, Q)} 1860 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1880 0 0 0 {name=l94 lab=SET}
C {lab_pin.sym} 1920 30 0 1 {name=l95 lab=PQB}
C {lab_pin.sym} 1920 0 0 1 {name=l96 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1900 150 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 120 0 1 {name=l97 lab=PQB}
C {lab_pin.sym} 1880 150 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 1920 180 0 1 {name=l99 lab=QB}
C {lab_pin.sym} 1920 150 0 1 {name=l100 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l101 lab=QB}
C {lab_pin.sym} 1880 300 0 0 {name=l102 lab=SET}
C {lab_pin.sym} 1920 330 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1920 300 0 1 {name=l104 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l105 lab=QB}
C {lab_pin.sym} 2080 300 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 2120 330 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2120 300 0 1 {name=l108 lab=VSS}
