v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switches from IN, gate G boosted to IN + 0.9 to 1.0 V} 0 -160 0 0 0.4 0.4 {}
T {Cs half, 100 fF: about 0.45 kOhm at ss_cold
and IN = 0.85 V, 45 ps} -40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSW0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=OUT0}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=VSS}
T {Cs half, 100 fF} 160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MSW1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p5 lab=IN}
C {lab_pin.sym} 180 0 0 0 {name=p6 lab=G}
C {lab_pin.sym} 220 30 0 1 {name=p7 lab=OUT1}
C {lab_pin.sym} 220 0 0 1 {name=p8 lab=VSS}
T {Cf, 200 fF: twice the width
for the same time constant} 360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MSW2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p9 lab=IN}
C {lab_pin.sym} 380 0 0 0 {name=p10 lab=G}
C {lab_pin.sym} 420 30 0 1 {name=p11 lab=OUT2}
C {lab_pin.sym} 420 0 0 1 {name=p12 lab=VSS}
T {boost capacitor} 0 180 0 0 0.4 0.4 {}
T {about 200 fF, 4 to 5 times the load on G and T:
bounds the boost to 1.0 V at 1.26 V} -40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CBOOT model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=p13 lab=T}
C {lab_pin.sym} 0 350 0 1 {name=p14 lab=B}
T {recharge to VDD while off,
well on T because T rises above VDD} 160 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MCHG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=p15 lab=VDD}
C {lab_pin.sym} 180 320 0 0 {name=p16 lab=G}
C {lab_pin.sym} 220 350 0 1 {name=p17 lab=T}
C {lab_pin.sym} 220 320 0 1 {name=p18 lab=T}
T {T onto G: about 75 ps
on the 40 fF of G} 360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=MPASS l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=p19 lab=T}
C {lab_pin.sym} 380 320 0 0 {name=p20 lab=X}
C {lab_pin.sym} 420 350 0 1 {name=p21 lab=G}
C {lab_pin.sym} 420 320 0 1 {name=p22 lab=T}
T {holds MPASS off while G is low,
weak against MXON} 560 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MXUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=p23 lab=T}
C {lab_pin.sym} 580 320 0 0 {name=p24 lab=G}
C {lab_pin.sym} 620 350 0 1 {name=p25 lab=X}
C {lab_pin.sym} 620 320 0 1 {name=p26 lab=T}
T {bottom plate follows IN} 0 460 0 0 0.4 0.4 {}
T {charges Cb's bottom plate
to IN within 0.2 ns} -40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MBIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p27 lab=IN}
C {lab_pin.sym} -20 600 0 0 {name=p28 lab=G}
C {lab_pin.sym} 20 630 0 1 {name=p29 lab=B}
C {lab_pin.sym} 20 600 0 1 {name=p30 lab=VSS}
T {starts turn-on: pulls MPASS
gate to B, beats MXUP} 160 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MXON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=p31 lab=X}
C {lab_pin.sym} 180 600 0 0 {name=p32 lab=CK}
C {lab_pin.sym} 220 630 0 1 {name=p33 lab=B}
C {lab_pin.sym} 220 600 0 1 {name=p34 lab=VSS}
T {keeps X at B while on} 360 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MXKEEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=p35 lab=X}
C {lab_pin.sym} 380 600 0 0 {name=p36 lab=G}
C {lab_pin.sym} 420 630 0 1 {name=p37 lab=B}
C {lab_pin.sym} 420 600 0 1 {name=p38 lab=VSS}
T {turn-off and charge phase} 0 760 0 0 0.4 0.4 {}
T {B to VSS at turn-off, ahead of G,
so that MCHG never sees T boosted over a low gate} -40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MBOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=p39 lab=B}
C {lab_pin.sym} -20 900 0 0 {name=p40 lab=CKB}
C {lab_pin.sym} 20 930 0 1 {name=p41 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=p42 lab=VSS}
T {G pull-down, cascode at VDD
keeps MGOFF's drain below VDD} 260 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MGCAS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=p43 lab=G}
C {lab_pin.sym} 280 900 0 0 {name=p44 lab=VDD}
C {lab_pin.sym} 320 930 0 1 {name=p45 lab=Y}
C {lab_pin.sym} 320 900 0 1 {name=p46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1020 0 0 {name=MGOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 1 {name=p47 lab=Y}
C {lab_pin.sym} 280 1020 0 0 {name=p48 lab=CKB}
C {lab_pin.sym} 320 1050 0 1 {name=p49 lab=VSS}
C {lab_pin.sym} 320 1020 0 1 {name=p50 lab=VSS}
T {turn-on hold of B} 0 1140 0 0 0.4 0.4 {}
T {B stays at VSS for about 0.2 ns after CK rises, while G
charges from T. Released at once, the floating capacitor
would drive B below VSS and stress MXON's gate to 1.6 V.} -40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MBHOLD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=p51 lab=B}
C {lab_pin.sym} -20 1320 0 0 {name=p52 lab=CKD}
C {lab_pin.sym} 20 1350 0 1 {name=p53 lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=p54 lab=VSS}
T {slow inverter: long, narrow NMOS
sets the hold, fast PMOS rearms it} 260 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1320 0 0 {name=MDLYP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1290 0 1 {name=p55 lab=VDD}
C {lab_pin.sym} 280 1320 0 0 {name=p56 lab=CK}
C {lab_pin.sym} 320 1350 0 1 {name=p57 lab=CKD}
C {lab_pin.sym} 320 1320 0 1 {name=p58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1440 0 0 {name=MDLYN l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1410 0 1 {name=p59 lab=CKD}
C {lab_pin.sym} 280 1440 0 0 {name=p60 lab=CK}
C {lab_pin.sym} 320 1470 0 1 {name=p61 lab=VSS}
C {lab_pin.sym} 320 1440 0 1 {name=p62 lab=VSS}
C {iopin.sym} -300 -100 0 0 {name=p63 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p64 lab=VSS}
C {iopin.sym} -300 -60 0 0 {name=p65 lab=IN}
C {iopin.sym} -300 -40 0 0 {name=p66 lab=OUT0}
C {iopin.sym} -300 -20 0 0 {name=p67 lab=OUT1}
C {iopin.sym} -300 0 0 0 {name=p68 lab=OUT2}
C {ipin.sym} -300 20 0 0 {name=p69 lab=CK}
C {ipin.sym} -300 40 0 0 {name=p70 lab=CKB}
