v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock input} 0 -200 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -120 0 0 {name=xinclkb VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -120 0 0 {name=p1 lab=CLK}
C {lab_pin.sym} 40 -120 0 1 {name=p2 lab=CLKB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -120 0 0 {name=xinclkd VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 160 -120 0 0 {name=p3 lab=CLKB}
C {lab_pin.sym} 240 -120 0 1 {name=p4 lab=CLKD}
T {phase 1, CLK high} 0 0 0 0 0.4 0.4 {}
T {starts only once P2 has fallen} -60 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 100 0 0 {name=xstart1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 80 0 0 {name=p5 lab=CLKB}
C {lab_pin.sym} -60 120 0 0 {name=p6 lab=P2}
C {lab_pin.sym} 60 100 0 1 {name=p7 lab=A1}
T {0.5 ns early-edge lead} 160 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 100 0 0 {name=xdelay1a VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 160 100 0 0 {name=p8 lab=A1}
C {lab_pin.sym} 240 100 0 1 {name=p9 lab=A1M}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 400 100 0 0 {name=xdelay1b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 100 0 0 {name=p10 lab=A1M}
C {lab_pin.sym} 440 100 0 1 {name=p11 lab=A1D}
T {early phase: falls with A1,
rises with A1D} -60 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 300 0 0 {name=xgate1e VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 280 0 0 {name=p12 lab=A1}
C {lab_pin.sym} -60 320 0 0 {name=p13 lab=A1D}
C {lab_pin.sym} 60 300 0 1 {name=p14 lab=N1E}
T {main phase: same gate, so that
both rising edges match} 160 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 200 300 0 0 {name=xgate1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 280 0 0 {name=p15 lab=VDD}
C {lab_pin.sym} 140 320 0 0 {name=p16 lab=A1D}
C {lab_pin.sym} 260 300 0 1 {name=p17 lab=N1}
T {three stages to P1 and two to P1B, the shorter
chain at higher fan-out: skew about 20 ps} -60 400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 500 0 0 {name=xbuf1a VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 500 0 0 {name=p18 lab=N1}
C {lab_pin.sym} 40 500 0 1 {name=p19 lab=Q1}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 200 500 0 0 {name=xbuf1b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 160 500 0 0 {name=p20 lab=Q1}
C {lab_pin.sym} 240 500 0 1 {name=p21 lab=R1}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 400 500 0 0 {name=xbuf1c VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 500 0 0 {name=p22 lab=N1}
C {lab_pin.sym} 440 500 0 1 {name=p23 lab=S1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 650 0 0 {name=xbuf1ea VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 650 0 0 {name=p24 lab=N1E}
C {lab_pin.sym} 40 650 0 1 {name=p25 lab=Q1E}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 200 650 0 0 {name=xbuf1eb VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 160 650 0 0 {name=p26 lab=Q1E}
C {lab_pin.sym} 240 650 0 1 {name=p27 lab=R1E}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 400 650 0 0 {name=xbuf1ec VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 650 0 0 {name=p28 lab=N1E}
C {lab_pin.sym} 440 650 0 1 {name=p29 lab=S1E}
T {line drivers: 24u/48u switch 1.5 pF
in 0.3 ns at ss_cold} 700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MDRV1N l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=p30 lab=P1}
C {lab_pin.sym} 780 200 0 0 {name=p31 lab=R1}
C {lab_pin.sym} 820 230 0 1 {name=p32 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=p33 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MDRV1P l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=p34 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=p35 lab=R1}
C {lab_pin.sym} 1020 230 0 1 {name=p36 lab=P1}
C {lab_pin.sym} 1020 200 0 1 {name=p37 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=MDRV1BN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=p38 lab=P1B}
C {lab_pin.sym} 780 350 0 0 {name=p39 lab=S1}
C {lab_pin.sym} 820 380 0 1 {name=p40 lab=VSS}
C {lab_pin.sym} 820 350 0 1 {name=p41 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=MDRV1BP l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=p42 lab=VDD}
C {lab_pin.sym} 980 350 0 0 {name=p43 lab=S1}
C {lab_pin.sym} 1020 380 0 1 {name=p44 lab=P1B}
C {lab_pin.sym} 1020 350 0 1 {name=p45 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MDRV1EN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=p46 lab=P1E}
C {lab_pin.sym} 780 500 0 0 {name=p47 lab=R1E}
C {lab_pin.sym} 820 530 0 1 {name=p48 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=p49 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MDRV1EP l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=p50 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=p51 lab=R1E}
C {lab_pin.sym} 1020 530 0 1 {name=p52 lab=P1E}
C {lab_pin.sym} 1020 500 0 1 {name=p53 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 650 0 0 {name=MDRV1EBN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 620 0 1 {name=p54 lab=P1EB}
C {lab_pin.sym} 780 650 0 0 {name=p55 lab=S1E}
C {lab_pin.sym} 820 680 0 1 {name=p56 lab=VSS}
C {lab_pin.sym} 820 650 0 1 {name=p57 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 650 0 0 {name=MDRV1EBP l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 620 0 1 {name=p58 lab=VDD}
C {lab_pin.sym} 980 650 0 0 {name=p59 lab=S1E}
C {lab_pin.sym} 1020 680 0 1 {name=p60 lab=P1EB}
C {lab_pin.sym} 1020 650 0 1 {name=p61 lab=VDD}
T {phase 2, CLK low} 0 900 0 0 0.4 0.4 {}
T {starts only once P1 has fallen} -60 940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 1000 0 0 {name=xstart2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 980 0 0 {name=p62 lab=CLKD}
C {lab_pin.sym} -60 1020 0 0 {name=p63 lab=P1}
C {lab_pin.sym} 60 1000 0 1 {name=p64 lab=A2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 1000 0 0 {name=xdelay2a VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 160 1000 0 0 {name=p65 lab=A2}
C {lab_pin.sym} 240 1000 0 1 {name=p66 lab=A2M}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 400 1000 0 0 {name=xdelay2b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 1000 0 0 {name=p67 lab=A2M}
C {lab_pin.sym} 440 1000 0 1 {name=p68 lab=A2D}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 1200 0 0 {name=xgate2e VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 1180 0 0 {name=p69 lab=A2}
C {lab_pin.sym} -60 1220 0 0 {name=p70 lab=A2D}
C {lab_pin.sym} 60 1200 0 1 {name=p71 lab=N2E}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 200 1200 0 0 {name=xgate2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 1180 0 0 {name=p72 lab=VDD}
C {lab_pin.sym} 140 1220 0 0 {name=p73 lab=A2D}
C {lab_pin.sym} 260 1200 0 1 {name=p74 lab=N2}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 1400 0 0 {name=xbuf2a VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 1400 0 0 {name=p75 lab=N2}
C {lab_pin.sym} 40 1400 0 1 {name=p76 lab=Q2}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 200 1400 0 0 {name=xbuf2b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 160 1400 0 0 {name=p77 lab=Q2}
C {lab_pin.sym} 240 1400 0 1 {name=p78 lab=R2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 400 1400 0 0 {name=xbuf2c VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 1400 0 0 {name=p79 lab=N2}
C {lab_pin.sym} 440 1400 0 1 {name=p80 lab=S2}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 1550 0 0 {name=xbuf2ea VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 1550 0 0 {name=p81 lab=N2E}
C {lab_pin.sym} 40 1550 0 1 {name=p82 lab=Q2E}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 200 1550 0 0 {name=xbuf2eb VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 160 1550 0 0 {name=p83 lab=Q2E}
C {lab_pin.sym} 240 1550 0 1 {name=p84 lab=R2E}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 400 1550 0 0 {name=xbuf2ec VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 1550 0 0 {name=p85 lab=N2E}
C {lab_pin.sym} 440 1550 0 1 {name=p86 lab=S2E}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MDRV2N l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=p87 lab=P2}
C {lab_pin.sym} 780 1100 0 0 {name=p88 lab=R2}
C {lab_pin.sym} 820 1130 0 1 {name=p89 lab=VSS}
C {lab_pin.sym} 820 1100 0 1 {name=p90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=MDRV2P l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=p91 lab=VDD}
C {lab_pin.sym} 980 1100 0 0 {name=p92 lab=R2}
C {lab_pin.sym} 1020 1130 0 1 {name=p93 lab=P2}
C {lab_pin.sym} 1020 1100 0 1 {name=p94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=MDRV2BN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1220 0 1 {name=p95 lab=P2B}
C {lab_pin.sym} 780 1250 0 0 {name=p96 lab=S2}
C {lab_pin.sym} 820 1280 0 1 {name=p97 lab=VSS}
C {lab_pin.sym} 820 1250 0 1 {name=p98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1250 0 0 {name=MDRV2BP l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 1 {name=p99 lab=VDD}
C {lab_pin.sym} 980 1250 0 0 {name=p100 lab=S2}
C {lab_pin.sym} 1020 1280 0 1 {name=p101 lab=P2B}
C {lab_pin.sym} 1020 1250 0 1 {name=p102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MDRV2EN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=p103 lab=P2E}
C {lab_pin.sym} 780 1400 0 0 {name=p104 lab=R2E}
C {lab_pin.sym} 820 1430 0 1 {name=p105 lab=VSS}
C {lab_pin.sym} 820 1400 0 1 {name=p106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MDRV2EP l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=p107 lab=VDD}
C {lab_pin.sym} 980 1400 0 0 {name=p108 lab=R2E}
C {lab_pin.sym} 1020 1430 0 1 {name=p109 lab=P2E}
C {lab_pin.sym} 1020 1400 0 1 {name=p110 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1550 0 0 {name=MDRV2EBN l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1520 0 1 {name=p111 lab=P2EB}
C {lab_pin.sym} 780 1550 0 0 {name=p112 lab=S2E}
C {lab_pin.sym} 820 1580 0 1 {name=p113 lab=VSS}
C {lab_pin.sym} 820 1550 0 1 {name=p114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1550 0 0 {name=MDRV2EBP l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1520 0 1 {name=p115 lab=VDD}
C {lab_pin.sym} 980 1550 0 0 {name=p116 lab=S2E}
C {lab_pin.sym} 1020 1580 0 1 {name=p117 lab=P2EB}
C {lab_pin.sym} 1020 1550 0 1 {name=p118 lab=VDD}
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
