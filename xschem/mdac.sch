v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {positive side} -300 -220 0 0 0.4 0.4 {}
T {reset to VCMI: at ss_cold both devices sit near
threshold with VCMI at 0.6 V, and 2u/4u let the summing
node move 30 mV with the input (sampler THD -47 dBc).
8u/16u bring the pair near 3.5 kOhm} -480 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1[1:0] model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} -180 -120 0 1 {name=l1 lab=VCMI}
C {lab_pin.sym} -220 -90 0 0 {name=l2 lab=RSTB}
C {lab_pin.sym} -180 -90 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2[1:0] model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} -80 0 0 1 {name=l4 lab=VCMI}
C {lab_pin.sym} -120 -30 0 0 {name=l5 lab=RST}
C {lab_pin.sym} -80 -30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 900 -60 0 1 {name=l7 lab=SUMP}
N -180 -60 -80 -60 {lab=SUMP}
N -80 -60 0 -60 {lab=SUMP}
N 0 -60 300 -60 {lab=SUMP}
N 300 -60 600 -60 {lab=SUMP}
N 600 -60 800 -60 {lab=SUMP}
N 800 -60 900 -60 {lab=SUMP}
T {Cs half A, 2 x 50 fF: kT/C budget with Cf} -40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3[3:0] model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
N 0 -60 0 -30 {lab=SUMP}
T {Cs half B, 2 x 50 fF} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
N 300 -60 300 -30 {lab=SUMP}
T {Cf, 4 x 50 fF: gain of 2 against Cs. One instance a unit, as drawn, so each unit mismatches on its own} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -30 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 -60 600 -30 {lab=SUMP}
C {lab_pin.sym} 600 80 0 1 {name=l8 lab=BFP}
N 600 30 600 80 {lab=BFP}
T {summing-node wiring} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -90 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 800 -60 800 -30 {lab=SUMP}
C {lab_pin.sym} 800 30 0 1 {name=l9 lab=VSS}
T {DAC up, PMOS to VREFP: 2u measured 3.7 kOhm
at ss_cold, so 4u for under 2 kOhm, 0.2 ns on 100 fF.
DAC down, NMOS to VREFN: 1u measured 7 kOhm, so 4u} -40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 120 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 90 0 1 {name=l10 lab=VREFP}
C {lab_pin.sym} 120 120 0 0 {name=l11 lab=UAPB}
C {lab_pin.sym} 160 120 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 120 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 210 0 1 {name=l13 lab=VREFN}
C {lab_pin.sym} 120 180 0 0 {name=l14 lab=DAP}
C {lab_pin.sym} 160 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 0 240 0 0 {name=l16 lab=BAP}
N 0 30 0 150 {lab=BAP}
N 0 150 160 150 {lab=BAP}
N 0 150 0 240 {lab=BAP}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 180 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 90 0 1 {name=l17 lab=VREFP}
C {lab_pin.sym} 420 120 0 0 {name=l18 lab=UBPB}
C {lab_pin.sym} 460 120 0 1 {name=l19 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 180 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 210 0 1 {name=l20 lab=VREFN}
C {lab_pin.sym} 420 180 0 0 {name=l21 lab=DBP}
C {lab_pin.sym} 460 180 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 300 240 0 0 {name=l23 lab=BBP}
N 300 30 300 150 {lab=BBP}
N 300 150 460 150 {lab=BBP}
N 300 150 300 240 {lab=BBP}
T {negative side, a copy of the positive side} -300 380 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C5[1:0] model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} -180 480 0 1 {name=l24 lab=VCMI}
C {lab_pin.sym} -220 510 0 0 {name=l25 lab=RSTB}
C {lab_pin.sym} -180 510 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C6[1:0] model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} -80 600 0 1 {name=l27 lab=VCMI}
C {lab_pin.sym} -120 570 0 0 {name=l28 lab=RST}
C {lab_pin.sym} -80 570 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 900 540 0 1 {name=l30 lab=SUMN}
N -180 540 -80 540 {lab=SUMN}
N -80 540 0 540 {lab=SUMN}
N 0 540 300 540 {lab=SUMN}
N 300 540 600 540 {lab=SUMN}
N 600 540 800 540 {lab=SUMN}
N 800 540 900 540 {lab=SUMN}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C7[3:0] model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
N 0 540 0 570 {lab=SUMN}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
N 300 540 300 570 {lab=SUMN}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 570 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 540 600 570 {lab=SUMN}
C {lab_pin.sym} 600 680 0 1 {name=l31 lab=BFN}
N 600 630 600 680 {lab=BFN}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 510 0 0 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 800 540 800 570 {lab=SUMN}
C {lab_pin.sym} 800 630 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 720 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 690 0 1 {name=l33 lab=VREFP}
C {lab_pin.sym} 120 720 0 0 {name=l34 lab=UANB}
C {lab_pin.sym} 160 720 0 1 {name=l35 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 720 0 0 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 810 0 1 {name=l36 lab=VREFN}
C {lab_pin.sym} 120 780 0 0 {name=l37 lab=DAN}
C {lab_pin.sym} 160 780 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 0 840 0 0 {name=l39 lab=BAN}
N 0 630 0 750 {lab=BAN}
N 0 750 160 750 {lab=BAN}
N 0 750 0 840 {lab=BAN}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 780 0 0 {name=M11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 690 0 1 {name=l40 lab=VREFP}
C {lab_pin.sym} 420 720 0 0 {name=l41 lab=UBNB}
C {lab_pin.sym} 460 720 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 780 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 810 0 1 {name=l43 lab=VREFN}
C {lab_pin.sym} 420 780 0 0 {name=l44 lab=DBN}
C {lab_pin.sym} 460 780 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 300 840 0 0 {name=l46 lab=BBN}
N 300 630 300 750 {lab=BBN}
N 300 750 460 750 {lab=BBN}
N 300 750 300 840 {lab=BBN}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=SUMN}
C {iopin.sym} -600 -20 0 0 {name=p5 lab=BAP}
C {iopin.sym} -600 0 0 0 {name=p6 lab=BBP}
C {iopin.sym} -600 20 0 0 {name=p7 lab=BFP}
C {iopin.sym} -600 40 0 0 {name=p8 lab=BAN}
C {iopin.sym} -600 60 0 0 {name=p9 lab=BBN}
C {iopin.sym} -600 80 0 0 {name=p10 lab=BFN}
C {iopin.sym} -600 100 0 0 {name=p11 lab=VREFP}
C {iopin.sym} -600 120 0 0 {name=p12 lab=VREFN}
C {iopin.sym} -600 140 0 0 {name=p13 lab=VCMI}
C {ipin.sym} -600 160 0 0 {name=p14 lab=RST}
C {ipin.sym} -600 180 0 0 {name=p15 lab=RSTB}
C {ipin.sym} -600 200 0 0 {name=p16 lab=UAPB}
C {ipin.sym} -600 220 0 0 {name=p17 lab=DAP}
C {ipin.sym} -600 240 0 0 {name=p18 lab=UBPB}
C {ipin.sym} -600 260 0 0 {name=p19 lab=DBP}
C {ipin.sym} -600 280 0 0 {name=p20 lab=UANB}
C {ipin.sym} -600 300 0 0 {name=p21 lab=DAN}
C {ipin.sym} -600 320 0 0 {name=p22 lab=UBNB}
C {ipin.sym} -600 340 0 0 {name=p23 lab=DBN}
