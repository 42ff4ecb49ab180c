v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pipe8 bias: beta multiplier with rppd, start-up, VBN reference, replicas for VCMI, VBNC, VBPC, VBP and the VOCM buffer} -400 -700 0 0 0.4 0.4 {}
T {The tail reference adds a Vgs/R current to the constant-gm current, so the tails keep 53 uA at ss and -40 C} -400 -660 0 0 0.3 0.3 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -580 0 0 {name=p2 lab=VSS}
C {opin.sym} -800 -560 0 0 {name=p3 lab=VBN}
C {opin.sym} -800 -540 0 0 {name=p4 lab=VBNC}
C {opin.sym} -800 -520 0 0 {name=p5 lab=VBPC}
C {opin.sym} -800 -500 0 0 {name=p6 lab=VBP}
C {opin.sym} -800 -480 0 0 {name=p7 lab=VCMI}
C {opin.sym} -800 -460 0 0 {name=p8 lab=VOCM}
T {beta multiplier: K = 8, 72 kOhm, about 1.3 uA; long devices for matching} -60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=M3 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 110 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=R1 w=0.5e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=PG}
N -20 0 -40 0 {lab=PG}
N -40 0 -40 50 {lab=PG}
N -40 50 20 50 {lab=PG}
N 20 30 20 50 {lab=PG}
N 20 50 20 80 {lab=PG}
C {lab_pin.sym} -40 25 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=VSS}
N 20 140 20 170 {lab=SB}
C {lab_pin.sym} 20 155 0 1 {name=l8 lab=SB}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=VSS}
N 220 30 220 60 {lab=NC}
N 220 60 220 80 {lab=NC}
N 160 60 220 60 {lab=NC}
N 160 60 160 110 {lab=NC}
N 160 110 180 110 {lab=NC}
N 160 110 160 260 {lab=NC}
N -60 260 160 260 {lab=NC}
N -60 110 -60 260 {lab=NC}
N -60 110 -20 110 {lab=NC}
C {lab_pin.sym} 60 260 0 1 {name=l10 lab=NC}
C {lab_pin.sym} 220 110 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 140 0 1 {name=l12 lab=VSS}
T {start-up: a weak pull-up turns on M5
until the core conducts; M7 then holds SU low} 420 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 110 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 um long: tens of nA} 540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M6 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 110 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l15 lab=VSS}
N 520 30 520 55 {lab=SU}
N 520 55 520 80 {lab=SU}
N 520 55 600 55 {lab=SU}
N 600 55 600 110 {lab=SU}
N 600 110 620 110 {lab=SU}
C {lab_pin.sym} 560 55 0 1 {name=l16 lab=SU}
C {lab_pin.sym} 480 110 0 0 {name=l17 lab=NC}
C {lab_pin.sym} 520 110 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 520 140 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 660 80 0 1 {name=l20 lab=PG}
C {lab_pin.sym} 660 110 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 660 140 0 1 {name=l22 lab=VSS}
T {Vgs/R source fed by the core: M9 at the core current
sets CG, 154 kOhm turns it into about 1.9 uA} 940 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 110 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 110 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1220 200 0 0 {name=R2 w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l25 lab=PG}
N 1020 30 1020 55 {lab=CD}
N 1020 55 1020 80 {lab=CD}
N 1020 55 1160 55 {lab=CD}
N 1160 55 1160 110 {lab=CD}
N 1160 110 1180 110 {lab=CD}
C {lab_pin.sym} 1090 55 0 1 {name=l26 lab=CD}
C {lab_pin.sym} 1020 110 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 140 0 1 {name=l28 lab=VSS}
N 1220 140 1220 160 {lab=CG}
N 1220 160 1220 170 {lab=CG}
N 960 160 1220 160 {lab=CG}
N 960 110 960 160 {lab=CG}
N 960 110 980 110 {lab=CG}
C {lab_pin.sym} 1090 160 0 1 {name=l29 lab=CG}
C {lab_pin.sym} 1220 110 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 -30 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l33 lab=VDD}
N 1180 0 1140 0 {lab=CE}
N 1140 0 1140 40 {lab=CE}
N 1140 40 1220 40 {lab=CE}
N 1220 30 1220 40 {lab=CE}
N 1220 40 1220 80 {lab=CE}
N 1220 40 1300 40 {lab=CE}
C {lab_pin.sym} 1300 40 0 1 {name=l34 lab=CE}
T {tail reference: one 5 um finger of the OTA tail, with a replica of its switch below it.
M15 on VCMI holds DU at the tail drain level of the OTAs} 1540 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 110 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M15 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 290 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l37 lab=PG}
C {lab_pin.sym} 1720 -30 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1720 0 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1680 0 0 0 {name=l40 lab=CE}
N 1620 30 1620 60 {lab=VBN}
N 1720 30 1720 60 {lab=VBN}
N 1620 60 1720 60 {lab=VBN}
N 1720 60 1780 60 {lab=VBN}
N 1620 60 1620 80 {lab=VBN}
N 1560 60 1620 60 {lab=VBN}
N 1560 60 1560 200 {lab=VBN}
N 1560 200 1580 200 {lab=VBN}
C {lab_pin.sym} 1780 60 0 1 {name=l41 lab=VBN}
C {lab_pin.sym} 1580 110 0 0 {name=l42 lab=VCMI}
C {lab_pin.sym} 1620 110 0 1 {name=l43 lab=VSS}
N 1620 140 1620 170 {lab=DU}
C {lab_pin.sym} 1620 155 0 1 {name=l44 lab=DU}
C {lab_pin.sym} 1620 200 0 1 {name=l45 lab=VSS}
N 1620 230 1620 260 {lab=SW}
C {lab_pin.sym} 1620 245 0 1 {name=l46 lab=SW}
C {lab_pin.sym} 1580 290 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1620 290 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1620 320 0 1 {name=l49 lab=VSS}
T {VCMI: input-device replica at the OTA's current density over 23 kOhm,
the tail's drain drop. Twice the unit current, to restore the reset
charge of three stages within a phase} 2140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M17 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M18 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 110 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2220 200 0 0 {name=R3 w=0.5e-6 l=44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 -30 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l52 lab=PG}
C {lab_pin.sym} 2320 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2320 0 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 2280 0 0 0 {name=l55 lab=CE}
N 2220 30 2220 60 {lab=VCMI}
N 2320 30 2320 60 {lab=VCMI}
N 2220 60 2320 60 {lab=VCMI}
N 2320 60 2380 60 {lab=VCMI}
N 2220 60 2220 80 {lab=VCMI}
N 2160 60 2220 60 {lab=VCMI}
N 2160 60 2160 110 {lab=VCMI}
N 2160 110 2180 110 {lab=VCMI}
C {lab_pin.sym} 2380 60 0 1 {name=l56 lab=VCMI}
C {lab_pin.sym} 2220 110 0 1 {name=l57 lab=VSS}
N 2220 140 2220 170 {lab=CR}
C {lab_pin.sym} 2220 155 0 1 {name=l58 lab=CR}
C {lab_pin.sym} 2220 230 0 1 {name=l59 lab=VSS}
T {VBNC: cascode replica over 93 kOhm; biases
the mirror cascodes here and in the OTAs} 2740 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M20 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=M21 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 110 0 0 {name=M22 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2820 200 0 0 {name=R4 w=0.5e-6 l=180e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2820 -30 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l62 lab=PG}
C {lab_pin.sym} 2920 -30 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2920 0 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 2880 0 0 0 {name=l65 lab=CE}
N 2820 30 2820 60 {lab=VBNC}
N 2920 30 2920 60 {lab=VBNC}
N 2820 60 2920 60 {lab=VBNC}
N 2920 60 2980 60 {lab=VBNC}
N 2820 60 2820 80 {lab=VBNC}
N 2760 60 2820 60 {lab=VBNC}
N 2760 60 2760 110 {lab=VBNC}
N 2760 110 2780 110 {lab=VBNC}
C {lab_pin.sym} 2980 60 0 1 {name=l66 lab=VBNC}
C {lab_pin.sym} 2820 110 0 1 {name=l67 lab=VSS}
N 2820 140 2820 170 {lab=XR}
C {lab_pin.sym} 2820 155 0 1 {name=l68 lab=XR}
C {lab_pin.sym} 2820 230 0 1 {name=l69 lab=VSS}
T {VBPC: PMOS cascode replica below
41 kOhm, so the loads keep about 0.15 V} 3340 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3420 -100 0 0 {name=R5 w=0.5e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=M23 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 110 0 0 {name=M24 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 200 0 0 {name=M25 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -130 0 1 {name=l70 lab=VDD}
N 3420 -70 3420 -30 {lab=YR}
C {lab_pin.sym} 3420 -50 0 1 {name=l71 lab=YR}
C {lab_pin.sym} 3420 0 0 1 {name=l72 lab=VDD}
N 3380 0 3360 0 {lab=VBPC}
N 3360 0 3360 50 {lab=VBPC}
N 3360 50 3420 50 {lab=VBPC}
N 3420 30 3420 50 {lab=VBPC}
N 3420 50 3420 80 {lab=VBPC}
N 3420 50 3480 50 {lab=VBPC}
C {lab_pin.sym} 3480 50 0 1 {name=l73 lab=VBPC}
C {lab_pin.sym} 3380 110 0 0 {name=l74 lab=VBNC}
C {lab_pin.sym} 3420 110 0 1 {name=l75 lab=VSS}
N 3420 140 3420 170 {lab=N24}
C {lab_pin.sym} 3420 155 0 1 {name=l76 lab=N24}
C {lab_pin.sym} 3380 200 0 0 {name=l77 lab=VBN}
C {lab_pin.sym} 3420 200 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 3420 230 0 1 {name=l79 lab=VSS}
T {VBP: two 4 um fingers of the PMOS load at its current
density; 1 pF holds it against the boosters} 3740 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=M26 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 110 0 0 {name=M27 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 200 0 0 {name=M28 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3920 110 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 3820 0 0 1 {name=l81 lab=VDD}
N 3780 0 3760 0 {lab=VBP}
N 3760 0 3760 50 {lab=VBP}
N 3760 50 3820 50 {lab=VBP}
N 3820 30 3820 50 {lab=VBP}
N 3820 50 3820 80 {lab=VBP}
N 3820 50 3920 50 {lab=VBP}
N 3920 50 3920 80 {lab=VBP}
N 3920 50 3980 50 {lab=VBP}
C {lab_pin.sym} 3980 50 0 1 {name=l82 lab=VBP}
C {lab_pin.sym} 3920 140 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 3780 110 0 0 {name=l84 lab=VBNC}
C {lab_pin.sym} 3820 110 0 1 {name=l85 lab=VSS}
N 3820 140 3820 170 {lab=N27}
C {lab_pin.sym} 3820 155 0 1 {name=l86 lab=N27}
C {lab_pin.sym} 3780 200 0 0 {name=l87 lab=VBN}
C {lab_pin.sym} 3820 200 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 3820 230 0 1 {name=l89 lab=VSS}
T {VOCM: 0.529 VDD (5 mV above 0.525, which centres the flash's outer thresholds over the corners) from a 480 kOhm divider, buffered by a
unity-gain follower that sources the boosters' charge.
2 pF at the output is the buffer's dominant pole} 4340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4420 0 0 0 {name=R6 w=0.5e-6 l=436e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4420 120 0 0 {name=R7 w=0.5e-6 l=490e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=M29 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 0 0 0 {name=M30 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 110 0 0 {name=M31 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 110 0 0 {name=M32 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 230 0 0 {name=M33 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 320 0 0 {name=M34 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4900 90 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l90 lab=VDD}
N 4420 30 4420 60 {lab=DV}
N 4420 60 4420 90 {lab=DV}
N 4420 60 4540 60 {lab=DV}
N 4540 60 4540 110 {lab=DV}
N 4540 110 4580 110 {lab=DV}
C {lab_pin.sym} 4480 60 0 1 {name=l91 lab=DV}
C {lab_pin.sym} 4420 150 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 4620 -30 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 4620 0 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 4780 -30 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 4780 0 0 1 {name=l96 lab=VDD}
N 4580 0 4560 0 {lab=OA}
N 4560 0 4560 50 {lab=OA}
N 4560 50 4620 50 {lab=OA}
N 4620 30 4620 50 {lab=OA}
N 4620 50 4620 80 {lab=OA}
N 4620 50 4700 50 {lab=OA}
N 4700 0 4700 50 {lab=OA}
N 4700 0 4740 0 {lab=OA}
C {lab_pin.sym} 4660 50 0 1 {name=l97 lab=OA}
N 4780 30 4780 60 {lab=VOCM}
N 4780 60 4780 80 {lab=VOCM}
N 4720 60 4780 60 {lab=VOCM}
N 4720 60 4720 110 {lab=VOCM}
N 4720 110 4740 110 {lab=VOCM}
N 4780 60 4900 60 {lab=VOCM}
N 4900 60 4960 60 {lab=VOCM}
C {lab_pin.sym} 4960 60 0 1 {name=l98 lab=VOCM}
C {lab_pin.sym} 4900 120 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 4620 110 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 4780 110 0 1 {name=l101 lab=VSS}
N 4620 140 4620 170 {lab=OT}
N 4780 140 4780 170 {lab=OT}
N 4620 170 4700 170 {lab=OT}
N 4700 170 4780 170 {lab=OT}
N 4700 170 4700 200 {lab=OT}
C {lab_pin.sym} 4660 170 0 1 {name=l102 lab=OT}
C {lab_pin.sym} 4660 230 0 0 {name=l103 lab=VBNC}
C {lab_pin.sym} 4700 230 0 1 {name=l104 lab=VSS}
N 4700 260 4700 290 {lab=N33}
C {lab_pin.sym} 4700 275 0 1 {name=l105 lab=N33}
C {lab_pin.sym} 4660 320 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 4700 320 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 4700 350 0 1 {name=l108 lab=VSS}
