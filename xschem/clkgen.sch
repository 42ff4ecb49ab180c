v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock input} -80 -200 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -120 0 0 {name=xinclkb VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -120 0 0 {name=xinclkd VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -120 0 0 {name=l1 lab=CLK}
N 40 -120 100 -120 {lab=CLKB}
N 100 -120 160 -120 {lab=CLKB}
C {lab_pin.sym} 100 -120 0 1 {name=l2 lab=CLKB}
C {lab_pin.sym} 240 -120 0 1 {name=l3 lab=CLKD}
T {phase 1, CLK high} -80 0 0 0 0.4 0.4 {}
T {starts only once P2 has fallen} -140 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 100 0 0 {name=xstart1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 80 0 0 {name=l4 lab=CLKB}
C {lab_pin.sym} -60 120 0 0 {name=l5 lab=P2}
T {0.5 ns early-edge lead} 160 130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 100 0 0 {name=xdelay1a VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 340 100 0 0 {name=xdelay1b VDD=VDD VSS=VSS prefix=sg13g2_}
N 60 100 100 100 {lab=A1}
N 100 100 160 100 {lab=A1}
N 100 100 100 60 {lab=A1}
N 100 60 420 60 {lab=A1}
N 420 60 420 200 {lab=A1}
N 420 200 440 200 {lab=A1}
C {lab_pin.sym} 100 60 0 0 {name=l6 lab=A1}
N 240 100 300 100 {lab=A1M}
C {lab_pin.sym} 270 100 0 1 {name=l7 lab=A1M}
N 380 100 400 100 {lab=A1D}
N 400 100 400 240 {lab=A1D}
N 400 240 440 240 {lab=A1D}
N 400 240 400 400 {lab=A1D}
N 400 400 440 400 {lab=A1D}
C {lab_pin.sym} 400 320 0 0 {name=l8 lab=A1D}
T {early phase: falls with A1,
rises with A1D} 460 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 500 220 0 0 {name=xgate1e VDD=VDD VSS=VSS prefix=sg13g2_}
T {main phase: same gate, so that
both rising edges match} 460 420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 500 380 0 0 {name=xgate1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 440 360 0 0 {name=l9 lab=VDD}
T {three stages to P1 and two to P1B, the shorter
chain at higher fan-out: skew about 20 ps} 620 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 680 540 0 0 {name=xbuf1a VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 840 540 0 0 {name=xbuf1b VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 680 620 0 0 {name=xbuf1c VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 680 220 0 0 {name=xbuf1ea VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 840 220 0 0 {name=xbuf1eb VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 680 300 0 0 {name=xbuf1ec VDD=VDD VSS=VSS prefix=sg13g2_}
N 560 220 600 220 {lab=N1E}
N 600 220 640 220 {lab=N1E}
N 600 220 600 300 {lab=N1E}
N 600 300 640 300 {lab=N1E}
C {lab_pin.sym} 600 260 0 0 {name=l10 lab=N1E}
N 720 220 800 220 {lab=Q1E}
C {lab_pin.sym} 760 220 0 1 {name=l11 lab=Q1E}
N 560 380 580 380 {lab=N1}
N 580 380 580 540 {lab=N1}
N 580 540 640 540 {lab=N1}
N 580 540 580 620 {lab=N1}
N 580 620 640 620 {lab=N1}
C {lab_pin.sym} 580 460 0 0 {name=l12 lab=N1}
N 720 540 800 540 {lab=Q1}
C {lab_pin.sym} 760 540 0 1 {name=l13 lab=Q1}
T {line drivers: 24u/48u switch 1.5 pF
in 0.3 ns at ss_cold} 940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 570 0 0 {name=MDRV1N l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 510 0 0 {name=MDRV1P l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 730 0 0 {name=MDRV1BN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 670 0 0 {name=MDRV1BP l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MDRV1EN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 190 0 0 {name=MDRV1EP l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 410 0 0 {name=MDRV1EBN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=MDRV1EBP l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 220 960 220 {lab=R1E}
N 960 190 960 220 {lab=R1E}
N 960 220 960 250 {lab=R1E}
N 960 190 980 190 {lab=R1E}
N 960 250 980 250 {lab=R1E}
C {lab_pin.sym} 920 220 0 1 {name=l14 lab=R1E}
C {lab_pin.sym} 1020 160 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1020 190 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1020 250 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1020 280 0 1 {name=l18 lab=VSS}
N 1020 220 1080 220 {lab=P1E}
C {lab_pin.sym} 1080 220 0 1 {name=l19 lab=P1E}
N 720 300 940 300 {lab=S1E}
N 940 300 940 380 {lab=S1E}
N 940 380 960 380 {lab=S1E}
N 960 350 960 380 {lab=S1E}
N 960 380 960 410 {lab=S1E}
N 960 350 980 350 {lab=S1E}
N 960 410 980 410 {lab=S1E}
C {lab_pin.sym} 840 300 0 1 {name=l20 lab=S1E}
C {lab_pin.sym} 1020 320 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1020 350 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1020 410 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 440 0 1 {name=l24 lab=VSS}
N 1020 380 1080 380 {lab=P1EB}
C {lab_pin.sym} 1080 380 0 1 {name=l25 lab=P1EB}
N 880 540 960 540 {lab=R1}
N 960 510 960 540 {lab=R1}
N 960 540 960 570 {lab=R1}
N 960 510 980 510 {lab=R1}
N 960 570 980 570 {lab=R1}
C {lab_pin.sym} 920 540 0 1 {name=l26 lab=R1}
C {lab_pin.sym} 1020 480 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 510 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1020 570 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l30 lab=VSS}
N 1020 540 1080 540 {lab=P1}
C {lab_pin.sym} 1080 540 0 1 {name=l31 lab=P1}
N 720 620 940 620 {lab=S1}
N 940 620 940 700 {lab=S1}
N 940 700 960 700 {lab=S1}
N 960 670 960 700 {lab=S1}
N 960 700 960 730 {lab=S1}
N 960 670 980 670 {lab=S1}
N 960 730 980 730 {lab=S1}
C {lab_pin.sym} 840 620 0 1 {name=l32 lab=S1}
C {lab_pin.sym} 1020 640 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 670 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1020 730 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 760 0 1 {name=l36 lab=VSS}
N 1020 700 1080 700 {lab=P1B}
C {lab_pin.sym} 1080 700 0 1 {name=l37 lab=P1B}
T {phase 2, CLK low} -80 900 0 0 0.4 0.4 {}
T {starts only once P1 has fallen} -140 1040 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 1000 0 0 {name=xstart2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 980 0 0 {name=m4 lab=CLKD}
C {lab_pin.sym} -60 1020 0 0 {name=m5 lab=P1}
T {0.5 ns early-edge lead} 160 1030 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 1000 0 0 {name=xdelay2a VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 340 1000 0 0 {name=xdelay2b VDD=VDD VSS=VSS prefix=sg13g2_}
N 60 1000 100 1000 {lab=A2}
N 100 1000 160 1000 {lab=A2}
N 100 1000 100 960 {lab=A2}
N 100 960 420 960 {lab=A2}
N 420 960 420 1100 {lab=A2}
N 420 1100 440 1100 {lab=A2}
C {lab_pin.sym} 100 960 0 0 {name=m6 lab=A2}
N 240 1000 300 1000 {lab=A2M}
C {lab_pin.sym} 270 1000 0 1 {name=m7 lab=A2M}
N 380 1000 400 1000 {lab=A2D}
N 400 1000 400 1140 {lab=A2D}
N 400 1140 440 1140 {lab=A2D}
N 400 1140 400 1300 {lab=A2D}
N 400 1300 440 1300 {lab=A2D}
C {lab_pin.sym} 400 1220 0 0 {name=m8 lab=A2D}
T {early phase: falls with A2,
rises with A2D} 460 1060 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 500 1120 0 0 {name=xgate2e VDD=VDD VSS=VSS prefix=sg13g2_}
T {main phase: same gate, so that
both rising edges match} 460 1320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 500 1280 0 0 {name=xgate2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 440 1260 0 0 {name=m9 lab=VDD}
T {three stages to P2 and two to P2B, the shorter
chain at higher fan-out: skew about 20 ps} 620 1640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 680 1440 0 0 {name=xbuf2a VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 840 1440 0 0 {name=xbuf2b VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 680 1520 0 0 {name=xbuf2c VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 680 1120 0 0 {name=xbuf2ea VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 840 1120 0 0 {name=xbuf2eb VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 680 1200 0 0 {name=xbuf2ec VDD=VDD VSS=VSS prefix=sg13g2_}
N 560 1120 600 1120 {lab=N2E}
N 600 1120 640 1120 {lab=N2E}
N 600 1120 600 1200 {lab=N2E}
N 600 1200 640 1200 {lab=N2E}
C {lab_pin.sym} 600 1160 0 0 {name=m10 lab=N2E}
N 720 1120 800 1120 {lab=Q2E}
C {lab_pin.sym} 760 1120 0 1 {name=m11 lab=Q2E}
N 560 1280 580 1280 {lab=N2}
N 580 1280 580 1440 {lab=N2}
N 580 1440 640 1440 {lab=N2}
N 580 1440 580 1520 {lab=N2}
N 580 1520 640 1520 {lab=N2}
C {lab_pin.sym} 580 1360 0 0 {name=m12 lab=N2}
N 720 1440 800 1440 {lab=Q2}
C {lab_pin.sym} 760 1440 0 1 {name=m13 lab=Q2}
T {line drivers: 24u/48u switch 1.5 pF
in 0.3 ns at ss_cold} 940 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1470 0 0 {name=MDRV2N l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1410 0 0 {name=MDRV2P l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1630 0 0 {name=MDRV2BN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1570 0 0 {name=MDRV2BP l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1150 0 0 {name=MDRV2EN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1090 0 0 {name=MDRV2EP l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1310 0 0 {name=MDRV2EBN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1250 0 0 {name=MDRV2EBP l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 1120 960 1120 {lab=R2E}
N 960 1090 960 1120 {lab=R2E}
N 960 1120 960 1150 {lab=R2E}
N 960 1090 980 1090 {lab=R2E}
N 960 1150 980 1150 {lab=R2E}
C {lab_pin.sym} 920 1120 0 1 {name=m14 lab=R2E}
C {lab_pin.sym} 1020 1060 0 1 {name=m15 lab=VDD}
C {lab_pin.sym} 1020 1090 0 1 {name=m16 lab=VDD}
C {lab_pin.sym} 1020 1150 0 1 {name=m17 lab=VSS}
C {lab_pin.sym} 1020 1180 0 1 {name=m18 lab=VSS}
N 1020 1120 1080 1120 {lab=P2E}
C {lab_pin.sym} 1080 1120 0 1 {name=m19 lab=P2E}
N 720 1200 940 1200 {lab=S2E}
N 940 1200 940 1280 {lab=S2E}
N 940 1280 960 1280 {lab=S2E}
N 960 1250 960 1280 {lab=S2E}
N 960 1280 960 1310 {lab=S2E}
N 960 1250 980 1250 {lab=S2E}
N 960 1310 980 1310 {lab=S2E}
C {lab_pin.sym} 840 1200 0 1 {name=m20 lab=S2E}
C {lab_pin.sym} 1020 1220 0 1 {name=m21 lab=VDD}
C {lab_pin.sym} 1020 1250 0 1 {name=m22 lab=VDD}
C {lab_pin.sym} 1020 1310 0 1 {name=m23 lab=VSS}
C {lab_pin.sym} 1020 1340 0 1 {name=m24 lab=VSS}
N 1020 1280 1080 1280 {lab=P2EB}
C {lab_pin.sym} 1080 1280 0 1 {name=m25 lab=P2EB}
N 880 1440 960 1440 {lab=R2}
N 960 1410 960 1440 {lab=R2}
N 960 1440 960 1470 {lab=R2}
N 960 1410 980 1410 {lab=R2}
N 960 1470 980 1470 {lab=R2}
C {lab_pin.sym} 920 1440 0 1 {name=m26 lab=R2}
C {lab_pin.sym} 1020 1380 0 1 {name=m27 lab=VDD}
C {lab_pin.sym} 1020 1410 0 1 {name=m28 lab=VDD}
C {lab_pin.sym} 1020 1470 0 1 {name=m29 lab=VSS}
C {lab_pin.sym} 1020 1500 0 1 {name=m30 lab=VSS}
N 1020 1440 1080 1440 {lab=P2}
C {lab_pin.sym} 1080 1440 0 1 {name=m31 lab=P2}
N 720 1520 940 1520 {lab=S2}
N 940 1520 940 1600 {lab=S2}
N 940 1600 960 1600 {lab=S2}
N 960 1570 960 1600 {lab=S2}
N 960 1600 960 1630 {lab=S2}
N 960 1570 980 1570 {lab=S2}
N 960 1630 980 1630 {lab=S2}
C {lab_pin.sym} 840 1520 0 1 {name=m32 lab=S2}
C {lab_pin.sym} 1020 1540 0 1 {name=m33 lab=VDD}
C {lab_pin.sym} 1020 1570 0 1 {name=m34 lab=VDD}
C {lab_pin.sym} 1020 1630 0 1 {name=m35 lab=VSS}
C {lab_pin.sym} 1020 1660 0 1 {name=m36 lab=VSS}
N 1020 1600 1080 1600 {lab=P2B}
C {lab_pin.sym} 1080 1600 0 1 {name=m37 lab=P2B}
C {iopin.sym} -400 -200 0 0 {name=p119 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p120 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p121 lab=CLK}
C {opin.sym} -400 -140 0 0 {name=p122 lab=P1}
C {opin.sym} -400 -120 0 0 {name=p123 lab=P1B}
C {opin.sym} -400 -100 0 0 {name=p124 lab=P1E}
C {opin.sym} -400 -80 0 0 {name=p125 lab=P1EB}
C {opin.sym} -400 -60 0 0 {name=p126 lab=P2}
C {opin.sym} -400 -40 0 0 {name=p127 lab=P2B}
C {opin.sym} -400 -20 0 0 {name=p128 lab=P2E}
C {opin.sym} -400 0 0 0 {name=p129 lab=P2EB}
