v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {positive side} 0 -120 0 0 0.4 0.4 {}
T {Cs half A, 2 x 50 fF: kT/C budget with Cf} -40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=5.75u l=5.75u m=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=SUMP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BAP}
T {Cs half B, 2 x 50 fF} 160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=5.75u l=5.75u m=2 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=SUMP}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=BBP}
T {Cf, 4 x 50 fF: gain of 2 against Cs} 360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim w=5.75u l=5.75u m=4 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=SUMP}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=BFP}
T {summing-node wiring} 560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=SUMP}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=VSS}
T {reset to VCMI: at ss_cold both devices sit near
threshold with VCMI at 0.6 V, and 2u/4u let the summing
node move 30 mV with the input (sampler THD -47 dBc).
8u/16u bring the pair near 3.5 kOhm} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=SUMP}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=VCMI}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=VCMI}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=RSTB}
C {lab_pin.sym} 220 230 0 1 {name=l15 lab=SUMP}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=VDD}
T {DAC up, PMOS to VREFP: 2u measured 3.7 kOhm
at ss_cold, so 4u for under 2 kOhm, 0.2 ns on 100 fF} 400 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=VREFP}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=UAPB}
C {lab_pin.sym} 420 230 0 1 {name=l19 lab=BAP}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=VREFP}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=UBPB}
C {lab_pin.sym} 620 230 0 1 {name=l23 lab=BBP}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=VDD}
T {DAC down, NMOS to VREFN: 1u measured 7 kOhm
at ss_cold, so 4u for under 2 kOhm} 800 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=BAP}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=DAP}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=VREFN}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l29 lab=BBP}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=DBP}
C {lab_pin.sym} 1020 230 0 1 {name=l31 lab=VREFN}
C {lab_pin.sym} 1020 200 0 1 {name=l32 lab=VSS}
T {negative side, a copy of the positive side} 0 380 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C5 model=cap_cmim w=5.75u l=5.75u m=2 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l33 lab=SUMN}
C {lab_pin.sym} 0 530 0 0 {name=l34 lab=BAN}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=C6 model=cap_cmim w=5.75u l=5.75u m=2 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l35 lab=SUMN}
C {lab_pin.sym} 200 530 0 0 {name=l36 lab=BBN}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C7 model=cap_cmim w=5.75u l=5.75u m=4 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l37 lab=SUMN}
C {lab_pin.sym} 400 530 0 0 {name=l38 lab=BFN}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l39 lab=SUMN}
C {lab_pin.sym} 600 530 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l41 lab=SUMN}
C {lab_pin.sym} -20 700 0 0 {name=l42 lab=RST}
C {lab_pin.sym} 20 730 0 1 {name=l43 lab=VCMI}
C {lab_pin.sym} 20 700 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l45 lab=VCMI}
C {lab_pin.sym} 180 700 0 0 {name=l46 lab=RSTB}
C {lab_pin.sym} 220 730 0 1 {name=l47 lab=SUMN}
C {lab_pin.sym} 220 700 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l49 lab=VREFP}
C {lab_pin.sym} 380 700 0 0 {name=l50 lab=UANB}
C {lab_pin.sym} 420 730 0 1 {name=l51 lab=BAN}
C {lab_pin.sym} 420 700 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l53 lab=VREFP}
C {lab_pin.sym} 580 700 0 0 {name=l54 lab=UBNB}
C {lab_pin.sym} 620 730 0 1 {name=l55 lab=BBN}
C {lab_pin.sym} 620 700 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l57 lab=BAN}
C {lab_pin.sym} 780 700 0 0 {name=l58 lab=DAN}
C {lab_pin.sym} 820 730 0 1 {name=l59 lab=VREFN}
C {lab_pin.sym} 820 700 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l61 lab=BBN}
C {lab_pin.sym} 980 700 0 0 {name=l62 lab=DBN}
C {lab_pin.sym} 1020 730 0 1 {name=l63 lab=VREFN}
C {lab_pin.sym} 1020 700 0 1 {name=l64 lab=VSS}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=SUMN}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=BAP}
C {iopin.sym} -300 0 0 0 {name=p6 lab=BBP}
C {iopin.sym} -300 20 0 0 {name=p7 lab=BFP}
C {iopin.sym} -300 40 0 0 {name=p8 lab=BAN}
C {iopin.sym} -300 60 0 0 {name=p9 lab=BBN}
C {iopin.sym} -300 80 0 0 {name=p10 lab=BFN}
C {iopin.sym} -300 100 0 0 {name=p11 lab=VREFP}
C {iopin.sym} -300 120 0 0 {name=p12 lab=VREFN}
C {iopin.sym} -300 140 0 0 {name=p13 lab=VCMI}
C {ipin.sym} -300 160 0 0 {name=p14 lab=RST}
C {ipin.sym} -300 180 0 0 {name=p15 lab=RSTB}
C {ipin.sym} -300 200 0 0 {name=p16 lab=UAPB}
C {ipin.sym} -300 220 0 0 {name=p17 lab=DAP}
C {ipin.sym} -300 240 0 0 {name=p18 lab=UBPB}
C {ipin.sym} -300 260 0 0 {name=p19 lab=DBP}
C {ipin.sym} -300 280 0 0 {name=p20 lab=UANB}
C {ipin.sym} -300 300 0 0 {name=p21 lab=DAN}
C {ipin.sym} -300 320 0 0 {name=p22 lab=UBNB}
C {ipin.sym} -300 340 0 0 {name=p23 lab=DBN}
