v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pipe8 ota_dual: telescopic OTA with two NMOS input pairs, shared PMOS loads and cascodes} -400 -700 0 0 0.4 0.4 {}
T {NMOS cascodes are gain-boosted: the inputs alone give about 50 dB in this kit} -400 -660 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=INAP}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=INAN}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=INBP}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=INBN}
C {opin.sym} -400 -480 0 0 {name=p7 lab=OUTP}
C {opin.sym} -400 -460 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=ENA}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=ENB}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=VBN}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=VBNC}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=VBPC}
C {ipin.sym} -400 -340 0 0 {name=p14 lab=VCTRL}
T {shared PMOS loads: 30 uA each at gm/Id near 18, 4 um fingers to match the VBP replica} 160 -40 0 0 0.2 0.2 {}
T {shared PMOS cascodes: weak inversion, so 0.13 V keeps them saturated at 105 C} 160 90 0 0 0.2 0.2 {}
T {NMOS cascodes: short L keeps the gate charge small; the booster supplies the gain.
Pair A (outer, active while ENA is high) and pair B (inner, active while ENB is high); INAP drives OUTN} 300 190 0 0 0.2 0.2 {}
T {inputs: minimum L lifts VCMI above 0.55 V; gm 0.55 mS at 29 uA} 300 290 0 0 0.2 0.2 {}
T {tail: 19 fingers of the 5 um VBN unit, 60 uA at 0.13 V drain.
Tail switch: about 5 mV drop, matched by the switch in the VBN reference.
Tail A also runs through both gaps, so the tail current never stops} 660 440 0 0 0.2 0.2 {}
T {boosters: each holds its input drain at REFA or REFB by driving the cascode gate.
PMOS input pairs at 3.2 uA per side; 2.4/1.2 um for low flicker noise, W/L = 2 keeps the Vsg that lets the gate reach X + Vgs.
Mirror: 4 um L for the booster's gain and a low gm against the input pair} 1340 -300 0 0 0.2 0.2 {}
T {REFA sits 1.9 uA x 93 kOhm above the tail node:
about 5 Ut, so the inputs stay saturated hot and cold} 2260 60 0 0 0.2 0.2 {}
T {booster supply switch, on with ENA} 2260 -160 0 0 0.2 0.2 {}
T {while pair B is active the cascode gates of pair A sit at VSS.
Precharge: 40 fF charged to VDD while pair A is idle lands the gate near 0.63 V in the gap} 2560 -120 0 0 0.2 0.2 {}
T {enable buffers; ENAD and ENBD drive the 16 um tail switches and the gate pull-downs} -60 1200 0 0 0.2 0.2 {}
T {NOV is high in the gap between the phases, when both enables are low} 460 1220 0 0 0.2 0.2 {}
T {booster bias: one VBN unit, its drain held near the reference's by the VBNC cascode} 1040 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 1 {name=M2 l=0.3u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M3 l=0.3u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 1 {name=M4 l=0.3u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 220 0 0 {name=M5 l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 220 0 1 {name=M6 l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 310 0 0 {name=M7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 310 0 1 {name=M8 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 460 0 0 {name=M9 l=0.5u w=95u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 550 0 0 {name=M10 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 220 0 0 {name=M11 l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 1 {name=M12 l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 310 0 0 {name=M13 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 310 0 1 {name=M14 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 460 0 0 {name=M15 l=0.5u w=95u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 550 0 0 {name=M16 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M17 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 120 0 0 {name=M18 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 120 0 1 {name=M19 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 230 0 1 {name=M20 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 230 0 0 {name=M21 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=M22 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 120 0 0 {name=M23 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 120 0 1 {name=M24 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 230 0 1 {name=M25 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 230 0 0 {name=M26 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M27 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2220 100 0 0 {name=R1 w=0.5e-6 l=180e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -150 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 350 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 90 0 0 {name=C1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 120 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 120 0 1 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 340 0 0 {name=C2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 250 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 370 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 370 0 1 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M37 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=M38 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 520 0 1 {name=M39 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 630 0 1 {name=M40 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 630 0 0 {name=M41 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 400 0 0 {name=M42 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=M43 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 520 0 1 {name=M44 l=1.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 630 0 1 {name=M45 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 630 0 0 {name=M46 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=M47 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2220 500 0 0 {name=R2 w=0.5e-6 l=180e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 250 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 700 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 950 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 690 0 0 {name=C3 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 720 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 720 0 1 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 940 0 0 {name=C4 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 850 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 970 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 970 0 1 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=M59 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1360 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=M63 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1560 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1300 0 0 {name=M65 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1390 0 0 {name=M66 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1480 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1480 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1420 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1480 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1300 0 0 {name=M71 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=M72 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1490 0 0 {name=M73 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=a1 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=a2 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=a3 lab=VCTRL}
N 120 30 120 50 {lab=YP}
N 120 50 120 70 {lab=YP}
C {lab_pin.sym} 120 50 0 1 {name=a4 lab=YP}
C {lab_pin.sym} 120 100 0 1 {name=a5 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=a6 lab=VBPC}
N 120 130 120 160 {lab=OUTP}
N 0 160 120 160 {lab=OUTP}
N 120 160 240 160 {lab=OUTP}
N 0 160 0 190 {lab=OUTP}
N 240 160 240 190 {lab=OUTP}
C {lab_pin.sym} 0 160 0 0 {name=a7 lab=OUTP}
C {lab_pin.sym} -40 220 0 0 {name=a8 lab=GAP}
C {lab_pin.sym} 0 220 0 1 {name=a9 lab=VSS}
N 0 250 0 265 {lab=XAP}
N 0 265 0 280 {lab=XAP}
C {lab_pin.sym} 0 265 0 1 {name=a10 lab=XAP}
C {lab_pin.sym} -40 310 0 0 {name=a11 lab=INAN}
C {lab_pin.sym} 0 310 0 1 {name=a12 lab=VSS}
C {lab_pin.sym} 200 220 0 0 {name=a13 lab=GBP}
C {lab_pin.sym} 240 220 0 1 {name=a14 lab=VSS}
N 240 250 240 265 {lab=XBP}
N 240 265 240 280 {lab=XBP}
C {lab_pin.sym} 240 265 0 1 {name=a15 lab=XBP}
C {lab_pin.sym} 200 310 0 0 {name=a16 lab=INBN}
C {lab_pin.sym} 240 310 0 1 {name=a17 lab=VSS}
C {lab_pin.sym} 880 -30 0 0 {name=a18 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=a19 lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=a20 lab=VCTRL}
N 880 30 880 50 {lab=YN}
N 880 50 880 70 {lab=YN}
C {lab_pin.sym} 880 50 0 0 {name=a21 lab=YN}
C {lab_pin.sym} 880 100 0 0 {name=a22 lab=VDD}
C {lab_pin.sym} 920 100 0 1 {name=a23 lab=VBPC}
N 880 130 880 160 {lab=OUTN}
N 760 160 880 160 {lab=OUTN}
N 880 160 1000 160 {lab=OUTN}
N 760 160 760 190 {lab=OUTN}
N 1000 160 1000 190 {lab=OUTN}
C {lab_pin.sym} 1000 160 0 1 {name=a24 lab=OUTN}
C {lab_pin.sym} 800 220 0 1 {name=a25 lab=GBN}
C {lab_pin.sym} 760 220 0 0 {name=a26 lab=VSS}
N 760 250 760 265 {lab=XBN}
N 760 265 760 280 {lab=XBN}
C {lab_pin.sym} 760 265 0 0 {name=a27 lab=XBN}
C {lab_pin.sym} 800 310 0 1 {name=a28 lab=INBP}
C {lab_pin.sym} 760 310 0 0 {name=a29 lab=VSS}
C {lab_pin.sym} 1040 220 0 1 {name=a30 lab=GAN}
C {lab_pin.sym} 1000 220 0 0 {name=a31 lab=VSS}
N 1000 250 1000 265 {lab=XAN}
N 1000 265 1000 280 {lab=XAN}
C {lab_pin.sym} 1000 265 0 1 {name=a32 lab=XAN}
C {lab_pin.sym} 1040 310 0 1 {name=a33 lab=INAP}
C {lab_pin.sym} 1000 310 0 0 {name=a34 lab=VSS}
N 240 340 240 370 {lab=CSB}
N 240 370 600 370 {lab=CSB}
N 600 370 760 370 {lab=CSB}
N 760 340 760 370 {lab=CSB}
N 600 370 600 430 {lab=CSB}
C {lab_pin.sym} 240 370 0 0 {name=a35 lab=CSB}
N 0 340 0 400 {lab=CSA}
N 0 400 400 400 {lab=CSA}
N 400 400 1000 400 {lab=CSA}
N 1000 340 1000 400 {lab=CSA}
N 400 400 400 430 {lab=CSA}
C {lab_pin.sym} 0 400 0 0 {name=a36 lab=CSA}
C {lab_pin.sym} 360 460 0 0 {name=a37 lab=VBN}
C {lab_pin.sym} 400 460 0 1 {name=a38 lab=VSS}
N 400 490 400 505 {lab=SA}
N 400 505 400 520 {lab=SA}
C {lab_pin.sym} 400 505 0 1 {name=a39 lab=SA}
C {lab_pin.sym} 360 550 0 0 {name=a40 lab=ENBN}
C {lab_pin.sym} 400 550 0 1 {name=a41 lab=VSS}
C {lab_pin.sym} 400 580 0 1 {name=a42 lab=VSS}
C {lab_pin.sym} 560 460 0 0 {name=a43 lab=VBN}
C {lab_pin.sym} 600 460 0 1 {name=a44 lab=VSS}
N 600 490 600 505 {lab=SB}
N 600 505 600 520 {lab=SB}
C {lab_pin.sym} 600 505 0 1 {name=a45 lab=SB}
C {lab_pin.sym} 560 550 0 0 {name=a46 lab=ENBD}
C {lab_pin.sym} 600 550 0 1 {name=a47 lab=VSS}
C {lab_pin.sym} 600 580 0 1 {name=a48 lab=VSS}
C {lab_pin.sym} 1520 -30 0 1 {name=bAP1 lab=VA}
C {lab_pin.sym} 1480 0 0 0 {name=bAP2 lab=VBT}
C {lab_pin.sym} 1520 0 0 1 {name=bAP3 lab=VDD}
N 1520 30 1520 60 {lab=TAP}
N 1420 60 1520 60 {lab=TAP}
N 1520 60 1620 60 {lab=TAP}
N 1420 60 1420 90 {lab=TAP}
N 1620 60 1620 90 {lab=TAP}
C {lab_pin.sym} 1520 60 0 1 {name=bAP4 lab=TAP}
C {lab_pin.sym} 1380 120 0 0 {name=bAP5 lab=XAP}
C {lab_pin.sym} 1420 120 0 1 {name=bAP6 lab=VDD}
C {lab_pin.sym} 1660 120 0 1 {name=bAP7 lab=REFA}
C {lab_pin.sym} 1620 120 0 0 {name=bAP8 lab=VDD}
N 1420 150 1420 175 {lab=GAP}
N 1420 175 1420 200 {lab=GAP}
N 1420 175 1360 175 {lab=GAP}
C {lab_pin.sym} 1360 175 0 0 {name=bAP9 lab=GAP}
N 1620 150 1620 180 {lab=DAP}
N 1620 180 1620 200 {lab=DAP}
N 1520 180 1620 180 {lab=DAP}
N 1520 180 1520 230 {lab=DAP}
N 1460 230 1520 230 {lab=DAP}
N 1520 230 1580 230 {lab=DAP}
C {lab_pin.sym} 1520 180 0 0 {name=bAP10 lab=DAP}
C {lab_pin.sym} 1420 230 0 0 {name=bAP11 lab=VSS}
C {lab_pin.sym} 1420 260 0 0 {name=bAP12 lab=VSS}
C {lab_pin.sym} 1620 230 0 1 {name=bAP13 lab=VSS}
C {lab_pin.sym} 1620 260 0 1 {name=bAP14 lab=VSS}
C {lab_pin.sym} 1920 -30 0 1 {name=bAN1 lab=VA}
C {lab_pin.sym} 1880 0 0 0 {name=bAN2 lab=VBT}
C {lab_pin.sym} 1920 0 0 1 {name=bAN3 lab=VDD}
N 1920 30 1920 60 {lab=TAN}
N 1820 60 1920 60 {lab=TAN}
N 1920 60 2020 60 {lab=TAN}
N 1820 60 1820 90 {lab=TAN}
N 2020 60 2020 90 {lab=TAN}
C {lab_pin.sym} 1920 60 0 1 {name=bAN4 lab=TAN}
C {lab_pin.sym} 1780 120 0 0 {name=bAN5 lab=XAN}
C {lab_pin.sym} 1820 120 0 1 {name=bAN6 lab=VDD}
C {lab_pin.sym} 2060 120 0 1 {name=bAN7 lab=REFA}
C {lab_pin.sym} 2020 120 0 0 {name=bAN8 lab=VDD}
N 1820 150 1820 175 {lab=GAN}
N 1820 175 1820 200 {lab=GAN}
N 1820 175 1760 175 {lab=GAN}
C {lab_pin.sym} 1760 175 0 0 {name=bAN9 lab=GAN}
N 2020 150 2020 180 {lab=DAN}
N 2020 180 2020 200 {lab=DAN}
N 1920 180 2020 180 {lab=DAN}
N 1920 180 1920 230 {lab=DAN}
N 1860 230 1920 230 {lab=DAN}
N 1920 230 1980 230 {lab=DAN}
C {lab_pin.sym} 1920 180 0 0 {name=bAN10 lab=DAN}
C {lab_pin.sym} 1820 230 0 0 {name=bAN11 lab=VSS}
C {lab_pin.sym} 1820 260 0 0 {name=bAN12 lab=VSS}
C {lab_pin.sym} 2020 230 0 1 {name=bAN13 lab=VSS}
C {lab_pin.sym} 2020 260 0 1 {name=bAN14 lab=VSS}
C {lab_pin.sym} 1520 370 0 1 {name=bBP1 lab=VB}
C {lab_pin.sym} 1480 400 0 0 {name=bBP2 lab=VBT}
C {lab_pin.sym} 1520 400 0 1 {name=bBP3 lab=VDD}
N 1520 430 1520 460 {lab=TBP}
N 1420 460 1520 460 {lab=TBP}
N 1520 460 1620 460 {lab=TBP}
N 1420 460 1420 490 {lab=TBP}
N 1620 460 1620 490 {lab=TBP}
C {lab_pin.sym} 1520 460 0 1 {name=bBP4 lab=TBP}
C {lab_pin.sym} 1380 520 0 0 {name=bBP5 lab=XBP}
C {lab_pin.sym} 1420 520 0 1 {name=bBP6 lab=VDD}
C {lab_pin.sym} 1660 520 0 1 {name=bBP7 lab=REFB}
C {lab_pin.sym} 1620 520 0 0 {name=bBP8 lab=VDD}
N 1420 550 1420 575 {lab=GBP}
N 1420 575 1420 600 {lab=GBP}
N 1420 575 1360 575 {lab=GBP}
C {lab_pin.sym} 1360 575 0 0 {name=bBP9 lab=GBP}
N 1620 550 1620 580 {lab=DBP}
N 1620 580 1620 600 {lab=DBP}
N 1520 580 1620 580 {lab=DBP}
N 1520 580 1520 630 {lab=DBP}
N 1460 630 1520 630 {lab=DBP}
N 1520 630 1580 630 {lab=DBP}
C {lab_pin.sym} 1520 580 0 0 {name=bBP10 lab=DBP}
C {lab_pin.sym} 1420 630 0 0 {name=bBP11 lab=VSS}
C {lab_pin.sym} 1420 660 0 0 {name=bBP12 lab=VSS}
C {lab_pin.sym} 1620 630 0 1 {name=bBP13 lab=VSS}
C {lab_pin.sym} 1620 660 0 1 {name=bBP14 lab=VSS}
C {lab_pin.sym} 1920 370 0 1 {name=bBN1 lab=VB}
C {lab_pin.sym} 1880 400 0 0 {name=bBN2 lab=VBT}
C {lab_pin.sym} 1920 400 0 1 {name=bBN3 lab=VDD}
N 1920 430 1920 460 {lab=TBN}
N 1820 460 1920 460 {lab=TBN}
N 1920 460 2020 460 {lab=TBN}
N 1820 460 1820 490 {lab=TBN}
N 2020 460 2020 490 {lab=TBN}
C {lab_pin.sym} 1920 460 0 1 {name=bBN4 lab=TBN}
C {lab_pin.sym} 1780 520 0 0 {name=bBN5 lab=XBN}
C {lab_pin.sym} 1820 520 0 1 {name=bBN6 lab=VDD}
C {lab_pin.sym} 2060 520 0 1 {name=bBN7 lab=REFB}
C {lab_pin.sym} 2020 520 0 0 {name=bBN8 lab=VDD}
N 1820 550 1820 575 {lab=GBN}
N 1820 575 1820 600 {lab=GBN}
N 1820 575 1760 575 {lab=GBN}
C {lab_pin.sym} 1760 575 0 0 {name=bBN9 lab=GBN}
N 2020 550 2020 580 {lab=DBN}
N 2020 580 2020 600 {lab=DBN}
N 1920 580 2020 580 {lab=DBN}
N 1920 580 1920 630 {lab=DBN}
N 1860 630 1920 630 {lab=DBN}
N 1920 630 1980 630 {lab=DBN}
C {lab_pin.sym} 1920 580 0 0 {name=bBN10 lab=DBN}
C {lab_pin.sym} 1820 630 0 0 {name=bBN11 lab=VSS}
C {lab_pin.sym} 1820 660 0 0 {name=bBN12 lab=VSS}
C {lab_pin.sym} 2020 630 0 1 {name=bBN13 lab=VSS}
C {lab_pin.sym} 2020 660 0 1 {name=bBN14 lab=VSS}
C {lab_pin.sym} 2220 -30 0 1 {name=r1 lab=VA}
C {lab_pin.sym} 2180 0 0 0 {name=r2 lab=VBT}
C {lab_pin.sym} 2220 0 0 1 {name=r3 lab=VDD}
N 2220 30 2220 50 {lab=REFA}
N 2220 50 2220 70 {lab=REFA}
C {lab_pin.sym} 2220 50 0 1 {name=r4 lab=REFA}
C {lab_pin.sym} 2220 130 0 1 {name=r5 lab=CSA}
C {lab_pin.sym} 2220 -180 0 1 {name=r6 lab=VDD}
C {lab_pin.sym} 2220 -150 0 1 {name=r7 lab=VDD}
C {lab_pin.sym} 2180 -150 0 0 {name=r8 lab=ENAN}
C {lab_pin.sym} 2220 -120 0 1 {name=r9 lab=VA}
C {lab_pin.sym} 2220 370 0 1 {name=r10 lab=VB}
C {lab_pin.sym} 2180 400 0 0 {name=r11 lab=VBT}
C {lab_pin.sym} 2220 400 0 1 {name=r12 lab=VDD}
N 2220 430 2220 450 {lab=REFB}
N 2220 450 2220 470 {lab=REFB}
C {lab_pin.sym} 2220 450 0 1 {name=r13 lab=REFB}
C {lab_pin.sym} 2220 530 0 1 {name=r14 lab=CSB}
C {lab_pin.sym} 2220 220 0 1 {name=r15 lab=VDD}
C {lab_pin.sym} 2220 250 0 1 {name=r16 lab=VDD}
C {lab_pin.sym} 2180 250 0 0 {name=r17 lab=ENBN}
C {lab_pin.sym} 2220 280 0 1 {name=r18 lab=VB}
C {lab_pin.sym} 2620 70 0 1 {name=qAP1 lab=GAP}
C {lab_pin.sym} 2580 100 0 0 {name=qAP2 lab=ENBD}
C {lab_pin.sym} 2620 100 0 1 {name=qAP3 lab=VSS}
C {lab_pin.sym} 2620 130 0 1 {name=qAP4 lab=VSS}
C {lab_pin.sym} 2820 -30 0 1 {name=qAP5 lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=qAP6 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=qAP7 lab=ENBN}
N 2820 30 2820 60 {lab=QAP}
N 2820 60 2820 90 {lab=QAP}
N 2820 60 2900 60 {lab=QAP}
C {lab_pin.sym} 2820 60 0 0 {name=qAP8 lab=QAP}
C {lab_pin.sym} 2900 120 0 1 {name=qAP9 lab=VSS}
C {lab_pin.sym} 2780 120 0 0 {name=qAP10 lab=NOVN}
C {lab_pin.sym} 2820 120 0 1 {name=qAP11 lab=VDD}
C {lab_pin.sym} 2820 150 0 1 {name=qAP12 lab=GAP}
C {lab_pin.sym} 2980 90 0 0 {name=qAP13 lab=GAP}
C {lab_pin.sym} 3020 120 0 1 {name=qAP14 lab=NOV}
C {lab_pin.sym} 2980 120 0 0 {name=qAP15 lab=VSS}
C {lab_pin.sym} 2980 150 0 0 {name=qAP16 lab=QAP}
C {lab_pin.sym} 2620 320 0 1 {name=qAN1 lab=GAN}
C {lab_pin.sym} 2580 350 0 0 {name=qAN2 lab=ENBD}
C {lab_pin.sym} 2620 350 0 1 {name=qAN3 lab=VSS}
C {lab_pin.sym} 2620 380 0 1 {name=qAN4 lab=VSS}
C {lab_pin.sym} 2820 220 0 1 {name=qAN5 lab=VDD}
C {lab_pin.sym} 2820 250 0 1 {name=qAN6 lab=VDD}
C {lab_pin.sym} 2780 250 0 0 {name=qAN7 lab=ENBN}
N 2820 280 2820 310 {lab=QAN}
N 2820 310 2820 340 {lab=QAN}
N 2820 310 2900 310 {lab=QAN}
C {lab_pin.sym} 2820 310 0 0 {name=qAN8 lab=QAN}
C {lab_pin.sym} 2900 370 0 1 {name=qAN9 lab=VSS}
C {lab_pin.sym} 2780 370 0 0 {name=qAN10 lab=NOVN}
C {lab_pin.sym} 2820 370 0 1 {name=qAN11 lab=VDD}
C {lab_pin.sym} 2820 400 0 1 {name=qAN12 lab=GAN}
C {lab_pin.sym} 2980 340 0 0 {name=qAN13 lab=GAN}
C {lab_pin.sym} 3020 370 0 1 {name=qAN14 lab=NOV}
C {lab_pin.sym} 2980 370 0 0 {name=qAN15 lab=VSS}
C {lab_pin.sym} 2980 400 0 0 {name=qAN16 lab=QAN}
C {lab_pin.sym} 2620 670 0 1 {name=qBP1 lab=GBP}
C {lab_pin.sym} 2580 700 0 0 {name=qBP2 lab=ENAD}
C {lab_pin.sym} 2620 700 0 1 {name=qBP3 lab=VSS}
C {lab_pin.sym} 2620 730 0 1 {name=qBP4 lab=VSS}
C {lab_pin.sym} 2820 570 0 1 {name=qBP5 lab=VDD}
C {lab_pin.sym} 2820 600 0 1 {name=qBP6 lab=VDD}
C {lab_pin.sym} 2780 600 0 0 {name=qBP7 lab=ENAN}
N 2820 630 2820 660 {lab=QBP}
N 2820 660 2820 690 {lab=QBP}
N 2820 660 2900 660 {lab=QBP}
C {lab_pin.sym} 2820 660 0 0 {name=qBP8 lab=QBP}
C {lab_pin.sym} 2900 720 0 1 {name=qBP9 lab=VSS}
C {lab_pin.sym} 2780 720 0 0 {name=qBP10 lab=NOVN}
C {lab_pin.sym} 2820 720 0 1 {name=qBP11 lab=VDD}
C {lab_pin.sym} 2820 750 0 1 {name=qBP12 lab=GBP}
C {lab_pin.sym} 2980 690 0 0 {name=qBP13 lab=GBP}
C {lab_pin.sym} 3020 720 0 1 {name=qBP14 lab=NOV}
C {lab_pin.sym} 2980 720 0 0 {name=qBP15 lab=VSS}
C {lab_pin.sym} 2980 750 0 0 {name=qBP16 lab=QBP}
C {lab_pin.sym} 2620 920 0 1 {name=qBN1 lab=GBN}
C {lab_pin.sym} 2580 950 0 0 {name=qBN2 lab=ENAD}
C {lab_pin.sym} 2620 950 0 1 {name=qBN3 lab=VSS}
C {lab_pin.sym} 2620 980 0 1 {name=qBN4 lab=VSS}
C {lab_pin.sym} 2820 820 0 1 {name=qBN5 lab=VDD}
C {lab_pin.sym} 2820 850 0 1 {name=qBN6 lab=VDD}
C {lab_pin.sym} 2780 850 0 0 {name=qBN7 lab=ENAN}
N 2820 880 2820 910 {lab=QBN}
N 2820 910 2820 940 {lab=QBN}
N 2820 910 2900 910 {lab=QBN}
C {lab_pin.sym} 2820 910 0 0 {name=qBN8 lab=QBN}
C {lab_pin.sym} 2900 970 0 1 {name=qBN9 lab=VSS}
C {lab_pin.sym} 2780 970 0 0 {name=qBN10 lab=NOVN}
C {lab_pin.sym} 2820 970 0 1 {name=qBN11 lab=VDD}
C {lab_pin.sym} 2820 1000 0 1 {name=qBN12 lab=GBN}
C {lab_pin.sym} 2980 940 0 0 {name=qBN13 lab=GBN}
C {lab_pin.sym} 3020 970 0 1 {name=qBN14 lab=NOV}
C {lab_pin.sym} 2980 970 0 0 {name=qBN15 lab=VSS}
C {lab_pin.sym} 2980 1000 0 0 {name=qBN16 lab=QBN}
C {lab_pin.sym} 20 1270 0 1 {name=e1 lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=e2 lab=VDD}
C {lab_pin.sym} 20 1360 0 1 {name=e3 lab=VSS}
C {lab_pin.sym} 20 1390 0 1 {name=e4 lab=VSS}
N -20 1300 -40 1300 {lab=ENA}
N -40 1300 -40 1330 {lab=ENA}
N -40 1330 -40 1360 {lab=ENA}
N -40 1360 -20 1360 {lab=ENA}
C {lab_pin.sym} -40 1330 0 0 {name=e5 lab=ENA}
N 20 1330 100 1330 {lab=ENAN}
N 100 1330 160 1330 {lab=ENAN}
C {lab_pin.sym} 100 1330 0 1 {name=e6 lab=ENAN}
C {lab_pin.sym} 220 1270 0 1 {name=e7 lab=VDD}
C {lab_pin.sym} 220 1300 0 1 {name=e8 lab=VDD}
C {lab_pin.sym} 220 1360 0 1 {name=e9 lab=VSS}
C {lab_pin.sym} 220 1390 0 1 {name=e10 lab=VSS}
N 180 1300 160 1300 {lab=ENAN}
N 160 1300 160 1330 {lab=ENAN}
N 160 1330 160 1360 {lab=ENAN}
N 160 1360 180 1360 {lab=ENAN}
N 220 1330 280 1330 {lab=ENAD}
C {lab_pin.sym} 280 1330 0 1 {name=e11 lab=ENAD}
C {lab_pin.sym} 20 1470 0 1 {name=e12 lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=e13 lab=VDD}
C {lab_pin.sym} 20 1560 0 1 {name=e14 lab=VSS}
C {lab_pin.sym} 20 1590 0 1 {name=e15 lab=VSS}
N -20 1500 -40 1500 {lab=ENB}
N -40 1500 -40 1530 {lab=ENB}
N -40 1530 -40 1560 {lab=ENB}
N -40 1560 -20 1560 {lab=ENB}
C {lab_pin.sym} -40 1530 0 0 {name=e16 lab=ENB}
N 20 1530 100 1530 {lab=ENBN}
N 100 1530 160 1530 {lab=ENBN}
C {lab_pin.sym} 100 1530 0 1 {name=e17 lab=ENBN}
C {lab_pin.sym} 220 1470 0 1 {name=e18 lab=VDD}
C {lab_pin.sym} 220 1500 0 1 {name=e19 lab=VDD}
C {lab_pin.sym} 220 1560 0 1 {name=e20 lab=VSS}
C {lab_pin.sym} 220 1590 0 1 {name=e21 lab=VSS}
N 180 1500 160 1500 {lab=ENBN}
N 160 1500 160 1530 {lab=ENBN}
N 160 1530 160 1560 {lab=ENBN}
N 160 1560 180 1560 {lab=ENBN}
N 220 1530 280 1530 {lab=ENBD}
C {lab_pin.sym} 280 1530 0 1 {name=e22 lab=ENBD}
C {lab_pin.sym} 520 1270 0 1 {name=e23 lab=VDD}
C {lab_pin.sym} 520 1300 0 1 {name=e24 lab=VDD}
C {lab_pin.sym} 480 1300 0 0 {name=e25 lab=ENA}
N 520 1330 520 1345 {lab=NG}
N 520 1345 520 1360 {lab=NG}
C {lab_pin.sym} 520 1345 0 1 {name=e26 lab=NG}
C {lab_pin.sym} 480 1390 0 0 {name=e27 lab=ENB}
C {lab_pin.sym} 520 1390 0 1 {name=e28 lab=VDD}
N 520 1420 520 1450 {lab=NOV}
N 520 1450 640 1450 {lab=NOV}
N 640 1450 700 1450 {lab=NOV}
N 700 1450 760 1450 {lab=NOV}
C {lab_pin.sym} 700 1450 0 1 {name=e29 lab=NOV}
C {lab_pin.sym} 480 1480 0 0 {name=e30 lab=ENA}
C {lab_pin.sym} 520 1480 0 1 {name=e31 lab=VSS}
C {lab_pin.sym} 520 1510 0 1 {name=e32 lab=VSS}
C {lab_pin.sym} 600 1480 0 0 {name=e33 lab=ENB}
C {lab_pin.sym} 640 1480 0 1 {name=e34 lab=VSS}
C {lab_pin.sym} 640 1510 0 1 {name=e35 lab=VSS}
C {lab_pin.sym} 820 1390 0 1 {name=e36 lab=VDD}
C {lab_pin.sym} 820 1420 0 1 {name=e37 lab=VDD}
C {lab_pin.sym} 820 1480 0 1 {name=e38 lab=VSS}
C {lab_pin.sym} 820 1510 0 1 {name=e39 lab=VSS}
N 780 1420 760 1420 {lab=NOV}
N 760 1420 760 1450 {lab=NOV}
N 760 1450 760 1480 {lab=NOV}
N 760 1480 780 1480 {lab=NOV}
N 820 1450 880 1450 {lab=NOVN}
C {lab_pin.sym} 880 1450 0 1 {name=e40 lab=NOVN}
C {lab_pin.sym} 1120 1270 0 1 {name=e41 lab=VDD}
C {lab_pin.sym} 1120 1300 0 1 {name=e42 lab=VDD}
N 1080 1300 1060 1300 {lab=VBT}
N 1060 1300 1060 1345 {lab=VBT}
N 1060 1345 1120 1345 {lab=VBT}
N 1120 1330 1120 1345 {lab=VBT}
N 1120 1345 1120 1370 {lab=VBT}
N 1120 1345 1180 1345 {lab=VBT}
C {lab_pin.sym} 1180 1345 0 1 {name=e43 lab=VBT}
C {lab_pin.sym} 1080 1400 0 0 {name=e44 lab=VBNC}
C {lab_pin.sym} 1120 1400 0 1 {name=e45 lab=VSS}
N 1120 1430 1120 1445 {lab=VBX}
N 1120 1445 1120 1460 {lab=VBX}
C {lab_pin.sym} 1120 1445 0 1 {name=e46 lab=VBX}
C {lab_pin.sym} 1080 1490 0 0 {name=e47 lab=VBN}
C {lab_pin.sym} 1120 1490 0 1 {name=e48 lab=VSS}
C {lab_pin.sym} 1120 1520 0 1 {name=e49 lab=VSS}
