v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switches from IN, gate G boosted to IN + 0.9 to 1.0 V} 540 -200 0 0 0.4 0.4 {}
T {Cs half, 100 fF: about 0.45 kOhm at ss_cold
and IN = 0.85 V, 45 ps} 540 60 0 0 0.2 0.2 {}
T {Cs half, 100 fF} 760 60 0 0 0.2 0.2 {}
T {Cf, 200 fF: twice the width
for the same time constant} 960 60 0 0 0.2 0.2 {}
T {boost capacitor, about 200 fF, 4 to 5 times the load
on G and T: bounds the boost to 1.0 V at 1.26 V} -120 160 0 0 0.2 0.2 {}
T {MCHG: recharge to VDD while off,
well on T because T rises above VDD} 340 80 0 0 0.2 0.2 {}
T {MPASS: T onto G, about 75 ps
on the 40 fF of G} 560 230 0 0 0.2 0.2 {}
T {MXUP: holds MPASS off while G is low,
weak against MXON} 220 200 0 0 0.2 0.2 {}
T {MBIN: charges Cb's bottom plate
to IN within 0.2 ns} -120 390 0 0 0.2 0.2 {}
T {MXON: starts turn-on, pulls MPASS
gate to B, beats MXUP} 420 430 0 0 0.2 0.2 {}
T {MXKEEP: keeps X at B while on} 660 430 0 0 0.2 0.2 {}
T {MBOFF: B to VSS at turn-off, ahead of G,
so that MCHG never sees T boosted over a low gate} 220 600 0 0 0.2 0.2 {}
T {G pull-down, cascode at VDD
keeps MGOFF's drain below VDD} 820 280 0 0 0.2 0.2 {}
T {MBHOLD: B stays at VSS for about 0.2 ns after CK rises, while G
charges from T. Released at once, the floating capacitor
would drive B below VSS and stress MXON's gate to 1.6 V.} 420 660 0 0 0.2 0.2 {}
T {slow inverter: long, narrow NMOS
sets the hold, fast PMOS rearms it} -120 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSW0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MSW1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MSW2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CBOOT model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=MCHG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MPASS l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 300 0 0 {name=MXUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 450 0 0 {name=MBIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 450 0 0 {name=MXON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 450 0 0 {name=MXKEEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 600 0 0 {name=MBOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 0 {name=MGCAS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 390 0 0 {name=MGOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 600 0 0 {name=MBHOLD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 760 0 0 {name=MDLYP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 850 0 0 {name=MDLYN l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -60 0 0 {name=l1 lab=IN}
N 540 -60 620 -60 {lab=IN}
N 620 -60 820 -60 {lab=IN}
N 820 -60 1020 -60 {lab=IN}
N 620 -60 620 -30 {lab=IN}
N 820 -60 820 -30 {lab=IN}
N 1020 -60 1020 -30 {lab=IN}
C {lab_pin.sym} 580 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 780 0 0 0 {name=l3 lab=G}
C {lab_pin.sym} 980 0 0 0 {name=l4 lab=G}
C {lab_pin.sym} 620 0 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l8 lab=OUT0}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=OUT1}
C {lab_pin.sym} 1020 30 0 1 {name=l10 lab=OUT2}
C {lab_pin.sym} 320 120 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 280 150 0 0 {name=l12 lab=G}
N 320 150 320 180 {lab=T}
N 320 180 320 240 {lab=T}
C {lab_pin.sym} 120 240 0 0 {name=l13 lab=T}
N 120 240 200 240 {lab=T}
N 200 240 320 240 {lab=T}
N 320 240 400 240 {lab=T}
N 400 240 520 240 {lab=T}
N 200 240 200 270 {lab=T}
N 400 240 400 270 {lab=T}
N 400 270 400 300 {lab=T}
N 520 240 520 270 {lab=T}
N 520 270 520 300 {lab=T}
C {lab_pin.sym} 360 300 0 0 {name=l14 lab=G}
C {lab_pin.sym} 520 330 0 1 {name=l15 lab=G}
N 400 330 400 380 {lab=X}
N 400 380 400 420 {lab=X}
N 400 380 460 380 {lab=X}
N 460 380 640 380 {lab=X}
N 460 300 460 380 {lab=X}
N 460 300 480 300 {lab=X}
N 640 380 640 420 {lab=X}
C {lab_pin.sym} 460 340 0 0 {name=l16 lab=X}
C {lab_pin.sym} 100 420 0 1 {name=l17 lab=IN}
C {lab_pin.sym} 60 450 0 0 {name=l18 lab=G}
C {lab_pin.sym} 100 450 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 360 450 0 0 {name=l20 lab=CK}
C {lab_pin.sym} 400 450 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 600 450 0 0 {name=l22 lab=G}
C {lab_pin.sym} 640 450 0 1 {name=l23 lab=VSS}
N 200 330 200 520 {lab=B}
N 100 480 100 520 {lab=B}
N 100 520 200 520 {lab=B}
N 200 520 400 520 {lab=B}
N 400 520 640 520 {lab=B}
N 400 480 400 520 {lab=B}
N 640 480 640 520 {lab=B}
N 200 520 200 570 {lab=B}
N 400 520 400 570 {lab=B}
C {lab_pin.sym} 300 520 0 1 {name=l24 lab=B}
C {lab_pin.sym} 160 600 0 0 {name=l25 lab=CKB}
C {lab_pin.sym} 200 630 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 200 600 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 780 270 0 1 {name=l28 lab=G}
C {lab_pin.sym} 740 300 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 780 300 0 1 {name=l30 lab=VSS}
N 780 330 780 345 {lab=Y}
N 780 345 780 360 {lab=Y}
C {lab_pin.sym} 780 345 0 1 {name=l31 lab=Y}
C {lab_pin.sym} 740 390 0 0 {name=l32 lab=CKB}
C {lab_pin.sym} 780 420 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 780 390 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 400 630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 400 600 0 1 {name=l36 lab=VSS}
N 340 600 360 600 {lab=CKD}
N 340 805 340 600 {lab=CKD}
N 100 805 340 805 {lab=CKD}
N 100 790 100 805 {lab=CKD}
N 100 805 100 820 {lab=CKD}
C {lab_pin.sym} 220 805 0 1 {name=l37 lab=CKD}
C {lab_pin.sym} 100 730 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 100 760 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 100 880 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 100 850 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 20 805 0 0 {name=l42 lab=CK}
N 20 805 40 805 {lab=CK}
N 40 760 40 805 {lab=CK}
N 40 805 40 850 {lab=CK}
N 40 760 60 760 {lab=CK}
N 40 850 60 850 {lab=CK}
C {iopin.sym} -300 -100 0 0 {name=p63 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p64 lab=VSS}
C {iopin.sym} -300 -60 0 0 {name=p65 lab=IN}
C {iopin.sym} -300 -40 0 0 {name=p66 lab=OUT0}
C {iopin.sym} -300 -20 0 0 {name=p67 lab=OUT1}
C {iopin.sym} -300 0 0 0 {name=p68 lab=OUT2}
C {ipin.sym} -300 20 0 0 {name=p69 lab=CK}
C {ipin.sym} -300 40 0 0 {name=p70 lab=CKB}
