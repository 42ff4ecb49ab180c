v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd string, eight 5 kOhm segments, 10 uA from VREFP to VREFN} -200 -300 0 0 0.5 0.5 {}
T {segments 2 um wide: 0.2 % mismatch a segment, under 0.2 mV at any tap} -200 -260 0 0 0.3 0.3 {}
T {taps: 1 pF cap_cmim each, the string recovers as an RC line with tau near 40 ns} -200 -230 0 0 0.3 0.3 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VREFN}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VSS}
C {opin.sym} -200 -120 0 0 {name=p4 lab=T1}
C {opin.sym} -200 -100 0 0 {name=p5 lab=T2}
C {opin.sym} -200 -80 0 0 {name=p6 lab=T3}
C {opin.sym} -200 -60 0 0 {name=p7 lab=T4}
C {opin.sym} -200 -40 0 0 {name=p8 lab=T5}
C {opin.sym} -200 -20 0 0 {name=p9 lab=T6}
C {opin.sym} -200 0 0 0 {name=p10 lab=T7}

C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R8 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l1 lab=VREFP}
C {lab_pin.sym} 0 130 0 1 {name=l2 lab=T7}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R7 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l3 lab=T7}
C {lab_pin.sym} 0 230 0 1 {name=l4 lab=T6}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R6 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l5 lab=T6}
C {lab_pin.sym} 0 330 0 1 {name=l6 lab=T5}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R5 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l7 lab=T5}
C {lab_pin.sym} 0 430 0 1 {name=l8 lab=T4}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R4 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l9 lab=T4}
C {lab_pin.sym} 0 530 0 1 {name=l10 lab=T3}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R3 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l11 lab=T3}
C {lab_pin.sym} 0 630 0 1 {name=l12 lab=T2}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R2 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 1 {name=l13 lab=T2}
C {lab_pin.sym} 0 730 0 1 {name=l14 lab=T1}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R1 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l15 lab=T1}
C {lab_pin.sym} 0 830 0 1 {name=l16 lab=VREFN}

C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C7 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l17 lab=T7}
C {lab_pin.sym} 200 230 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C6 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l19 lab=T6}
C {lab_pin.sym} 300 330 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C5 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l21 lab=T5}
C {lab_pin.sym} 400 430 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=C4 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 500 470 0 1 {name=l23 lab=T4}
C {lab_pin.sym} 500 530 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C3 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l25 lab=T3}
C {lab_pin.sym} 600 630 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=C2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 1 {name=l27 lab=T2}
C {lab_pin.sym} 700 730 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=C1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l29 lab=T1}
C {lab_pin.sym} 800 830 0 1 {name=l30 lab=VSS}
T {1 pF: 25.8 um square at 1.5 fF/um2} 820 800 0 0 0.25 0.25 {}
