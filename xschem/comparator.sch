v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dual-pair StrongARM, NMOS inputs, NOR SR latch behind inverters} -400 -300 0 0 0.5 0.5 {}
T {NMOS inputs: at a 0.6 V common mode and ss_cold they keep about 0.26 V over threshold, PMOS would keep 0.1 V} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=REFP}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=REFN}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=CK}
C {opin.sym} -400 -60 0 0 {name=p8 lab=Q}
C {opin.sym} -400 -40 0 0 {name=p9 lab=QB}
T {reset, small: precharge
needs about 1 ns of the reset} -140 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch PMOS and NMOS,
0.8 um2 for offset} 260 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M7 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 1 {name=M8 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 1 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 130 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 1 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 130 0 1 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, 1 um2 each: offset against 12 fF of input load} 60 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=M1 l=0.4u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 1 {name=M2 l=0.4u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference pair: the signal pair's device, so the threshold is exact at
equal common modes, on a tail of its own, so each pair's source follows
its own gates when the OTA output sits 45 mV above the ladder} 60 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 220 0 0 {name=M3 l=0.4u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 220 0 1 {name=M13 l=0.4u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tails, narrow: limit the current
so the pairs run at higher gm/Id} 520 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 330 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 370 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {equal inverter loads on OA and OB,
whatever the latch state} 820 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR latch, Q = NOR(RST, QB),
drives 20 fF} 1060 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 60 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {QB = NOR(SET, Q)} 1360 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 100 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 60 0 0 0 {name=l3 lab=CK}
N 100 30 220 30 {lab=OA}
C {lab_pin.sym} 220 -30 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 480 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 600 -30 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 600 0 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 640 0 0 1 {name=l10 lab=CK}
N 480 30 600 30 {lab=OB}
N 220 30 220 40 {lab=OA}
N 220 40 220 70 {lab=OA}
N 480 30 480 60 {lab=OB}
N 480 60 480 70 {lab=OB}
N 220 40 540 40 {lab=OA}
N 540 0 540 40 {lab=OA}
N 540 40 540 100 {lab=OA}
N 520 0 540 0 {lab=OA}
N 520 100 540 100 {lab=OA}
N 160 60 480 60 {lab=OB}
N 160 0 160 60 {lab=OB}
N 160 60 160 100 {lab=OB}
N 160 0 180 0 {lab=OB}
N 160 100 180 100 {lab=OB}
C {lab_pin.sym} 340 40 0 1 {name=l11 lab=OA}
C {lab_pin.sym} 340 60 0 0 {name=l12 lab=OB}
C {lab_pin.sym} 220 100 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 100 100 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 100 130 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 60 130 0 0 {name=l17 lab=CK}
C {lab_pin.sym} 680 100 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 680 130 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 720 130 0 1 {name=l20 lab=CK}
N 220 130 220 160 {lab=X}
N 220 160 220 190 {lab=X}
N 100 160 220 160 {lab=X}
N 220 160 360 160 {lab=X}
N 360 160 360 190 {lab=X}
C {lab_pin.sym} 290 160 0 1 {name=l21 lab=X}
N 480 130 480 160 {lab=Y}
N 480 160 480 190 {lab=Y}
N 480 160 600 160 {lab=Y}
N 600 160 680 160 {lab=Y}
N 600 160 600 190 {lab=Y}
C {lab_pin.sym} 540 160 0 1 {name=l22 lab=Y}
C {lab_pin.sym} 180 220 0 0 {name=l23 lab=INP}
C {lab_pin.sym} 220 220 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 320 220 0 0 {name=l25 lab=REFN}
C {lab_pin.sym} 360 220 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 520 220 0 1 {name=l27 lab=INN}
C {lab_pin.sym} 480 220 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 640 220 0 1 {name=l29 lab=REFP}
C {lab_pin.sym} 600 220 0 0 {name=l30 lab=VSS}
N 220 250 220 280 {lab=TAIL}
N 220 280 320 280 {lab=TAIL}
N 320 280 480 280 {lab=TAIL}
N 480 250 480 280 {lab=TAIL}
N 320 280 320 300 {lab=TAIL}
C {lab_pin.sym} 260 280 0 1 {name=l31 lab=TAIL}
N 360 250 360 320 {lab=TAILR}
N 360 320 480 320 {lab=TAILR}
N 480 320 600 320 {lab=TAILR}
N 600 250 600 320 {lab=TAILR}
N 480 320 480 340 {lab=TAILR}
C {lab_pin.sym} 540 320 0 1 {name=l32 lab=TAILR}
C {lab_pin.sym} 280 330 0 0 {name=l33 lab=CK}
C {lab_pin.sym} 320 330 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 320 360 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 440 370 0 0 {name=l36 lab=CK}
C {lab_pin.sym} 480 370 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 480 400 0 1 {name=l38 lab=VSS}
N 860 0 880 0 {lab=OA}
N 860 0 860 30 {lab=OA}
N 860 30 860 60 {lab=OA}
N 860 60 880 60 {lab=OA}
C {lab_pin.sym} 860 30 0 0 {name=l39 lab=OA}
C {lab_pin.sym} 920 -30 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 920 60 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 920 90 0 1 {name=l43 lab=VSS}
N 920 30 980 30 {lab=SET}
C {lab_pin.sym} 980 30 0 1 {name=l44 lab=SET}
N 860 200 880 200 {lab=OB}
N 860 200 860 230 {lab=OB}
N 860 230 860 260 {lab=OB}
N 860 260 880 260 {lab=OB}
C {lab_pin.sym} 860 230 0 0 {name=l45 lab=OB}
C {lab_pin.sym} 920 170 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 920 200 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 920 260 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 920 290 0 1 {name=l49 lab=VSS}
N 920 230 980 230 {lab=RST}
C {lab_pin.sym} 980 230 0 1 {name=l50 lab=RST}
C {lab_pin.sym} 1120 -30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1120 0 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1120 60 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1140 30 0 1 {name=l54 lab=PQ}
N 1120 30 1140 30 {lab=PQ}
N 1060 0 1080 0 {lab=RST}
N 1060 0 1060 75 {lab=RST}
N 1060 75 1060 150 {lab=RST}
N 1060 150 1080 150 {lab=RST}
C {lab_pin.sym} 1060 75 0 0 {name=l55 lab=RST}
C {lab_pin.sym} 1080 60 0 0 {name=l56 lab=QB}
C {lab_pin.sym} 1180 150 0 0 {name=l57 lab=QB}
N 1120 90 1120 105 {lab=Q}
N 1120 105 1120 120 {lab=Q}
N 1120 105 1220 105 {lab=Q}
N 1220 105 1220 120 {lab=Q}
N 1220 105 1280 105 {lab=Q}
C {lab_pin.sym} 1280 105 0 1 {name=l58 lab=Q}
C {lab_pin.sym} 1120 150 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1120 180 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1220 150 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1220 180 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1420 -30 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1420 60 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1440 30 0 1 {name=l66 lab=PQB}
N 1420 30 1440 30 {lab=PQB}
N 1360 0 1380 0 {lab=SET}
N 1360 0 1360 75 {lab=SET}
N 1360 75 1360 150 {lab=SET}
N 1360 150 1380 150 {lab=SET}
C {lab_pin.sym} 1360 75 0 0 {name=l67 lab=SET}
C {lab_pin.sym} 1380 60 0 0 {name=l68 lab=Q}
C {lab_pin.sym} 1480 150 0 0 {name=l69 lab=Q}
N 1420 90 1420 105 {lab=QB}
N 1420 105 1420 120 {lab=QB}
N 1420 105 1520 105 {lab=QB}
N 1520 105 1520 120 {lab=QB}
N 1520 105 1580 105 {lab=QB}
C {lab_pin.sym} 1580 105 0 1 {name=l70 lab=QB}
C {lab_pin.sym} 1420 150 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1420 180 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1520 150 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1520 180 0 1 {name=l74 lab=VSS}
