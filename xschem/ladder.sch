v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd string, eight 5 kOhm segments, 10 uA from VREFP to VREFN} -200 -140 0 0 0.5 0.5 {}
T {segments 2 um wide: 0.2 % mismatch a segment, under 0.2 mV at any tap} -200 -100 0 0 0.3 0.3 {}
T {taps: 1 pF cap_cmim each, the string recovers as an RC line with tau near 40 ns} -200 -70 0 0 0.3 0.3 {}
T {1 pF: 25.8 um square at 1.5 fF/um2} 220 60 0 0 0.25 0.25 {}
C {iopin.sym} -200 -20 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -200 0 0 0 {name=p2 lab=VREFN}
C {iopin.sym} -200 20 0 0 {name=p3 lab=VSS}
C {opin.sym} 100 750 0 0 {name=p4 lab=T1}
C {opin.sym} 100 650 0 0 {name=p5 lab=T2}
C {opin.sym} 100 550 0 0 {name=p6 lab=T3}
C {opin.sym} 100 450 0 0 {name=p7 lab=T4}
C {opin.sym} 100 350 0 0 {name=p8 lab=T5}
C {opin.sym} 100 250 0 0 {name=p9 lab=T6}
C {opin.sym} 100 150 0 0 {name=p10 lab=T7}
C {lab_pin.sym} 0 70 0 1 {name=l1 lab=VREFP}
C {lab_pin.sym} 0 830 0 1 {name=l2 lab=VREFN}
C {lab_pin.sym} 300 820 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R8 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R7 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R6 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R5 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R4 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R3 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R2 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R1 w=2e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 180 0 0 {name=C7 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 280 0 0 {name=C6 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 380 0 0 {name=C5 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 480 0 0 {name=C4 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 580 0 0 {name=C3 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 680 0 0 {name=C2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 780 0 0 {name=C1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
N 0 130 0 170 {lab=T7}
N 0 230 0 270 {lab=T6}
N 0 330 0 370 {lab=T5}
N 0 430 0 470 {lab=T4}
N 0 530 0 570 {lab=T3}
N 0 630 0 670 {lab=T2}
N 0 730 0 770 {lab=T1}
N 0 150 200 150 {lab=T7}
N 0 250 200 250 {lab=T6}
N 0 350 200 350 {lab=T5}
N 0 450 200 450 {lab=T4}
N 0 550 200 550 {lab=T3}
N 0 650 200 650 {lab=T2}
N 0 750 200 750 {lab=T1}
N 200 210 300 210 {lab=VSS}
N 200 310 300 310 {lab=VSS}
N 200 410 300 410 {lab=VSS}
N 200 510 300 510 {lab=VSS}
N 200 610 300 610 {lab=VSS}
N 200 710 300 710 {lab=VSS}
N 200 810 300 810 {lab=VSS}
N 300 210 300 820 {lab=VSS}
