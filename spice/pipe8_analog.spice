* pipe8_analog: analog top of the converter

.include stage_pair.spice
.include flash2.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.include decoupling.spice

.subckt pipe8_analog VDDA VSSA VDDD VSSD VINP VINN VREFP VREFN VCM CLK
+ S1H S1L S2H S2L S3H S3L S4H S4L S5H S5L S6H S6L F2 F1 F0

xclock VDDD VSSD CLK P1 P1B P1E P1EB P2 P2B P2E P2EB clkgen
xbias VDDA VSSA VBN VBNC VBPC VBP VCMI VOCM bias
xladder VREFP VREFN VSSA T1 T2 T3 T4 T5 T6 T7 ladder

* three identical pairs, then the flash
xpair1 VDDA VSSA VINP VINN O1P O1N VREFP VREFN VCMI VOCM T5 T3 VBN VBNC VBPC VBP
+ P1 P1B P1E P1EB P2 P2B P2E P2EB S1H S1L S2H S2L stage_pair
xpair2 VDDA VSSA O1P O1N O2P O2N VREFP VREFN VCMI VOCM T5 T3 VBN VBNC VBPC VBP
+ P1 P1B P1E P1EB P2 P2B P2E P2EB S3H S3L S4H S4L stage_pair
xpair3 VDDA VSSA O2P O2N O3P O3N VREFP VREFN VCMI VOCM T5 T3 VBN VBNC VBPC VBP
+ P1 P1B P1E P1EB P2 P2B P2E P2EB S5H S5L S6H S6L stage_pair
xflash VDDA VSSA O3P O3N VREFP VREFN VCMI T2 T4 T6 P1 P1B P1E P1EB P2 P2B F2 F1 F0 flash2

xdecoupling VDDA VSSA VDDD VSSD VREFP VREFN VCM decoupling
xdeccmi VCMI VSSA cap_cmim w=25.8u l=25.8u m=6

* phase lines run across all three pairs
xwirep1 P1 VSSD cparasitic c=100f
xwirep2 P2 VSSD cparasitic c=100f
.ends pipe8_analog
