* stage_pair: two flip-over 1.5-bit stages sharing one dual-input OTA

.include ../build/netlist/ota_dual.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/mdac.spice
.include ../build/netlist/boot_switch.spice
.include ../build/netlist/comparator.spice

* Stage a samples INP/INN in P1 and amplifies in P2. Stage b samples stage a's
* residue in P2 and amplifies in P1, with its Cf hard-wired to the shared output.
.subckt stage_pair VDD VSS INP INN OUTP OUTN VREFP VREFN VCMI VOCM VTHP VTHN
+ VBN VBNC VBPC VBP P1 P1B P1E P1EB P2 P2B P2E P2EB AH AL BH BL

* input sampling, stage a
xbootainp VDD VSS INP ABAP ABBP ABFP P1 P1B boot_switch
xbootainn VDD VSS INN ABAN ABBN ABFN P1 P1B boot_switch

* output node in P2: stage a Cf flips over, stage b Cs samples
xbootoutp VDD VSS OUTP BBAP BBBP ABFP P2 P2B boot_switch
xbootoutn VDD VSS OUTN BBAN BBBN ABFN P2 P2B boot_switch

* capacitor arrays
xmdaca VDD VSS ASUMP ASUMN ABAP ABBP ABFP ABAN ABBN ABFN VREFP VREFN VCMI P1E P1EB
+ AUAPB ADAP AUBPB ADBP AUANB ADAN AUBNB ADBN mdac
xmdacb VDD VSS BSUMP BSUMN BBAP BBBP OUTP BBAN BBBN OUTN VREFP VREFN VCMI P2E P2EB
+ BUAPB BDAP BUBPB BDBP BUANB BDAN BUBNB BDBN mdac

* shared amplifier: a positive summing node feeds the inverting input
xota VDD VSS ASUMN ASUMP BSUMN BSUMP OUTP OUTN P2 P1 VBN VBNC VBPC VCTRL ota_dual
* The CMFB refresh runs on the early phases. Its charge balance is frozen when
* the refresh switches open, and on the main phases they opened after the
* comparators strobing on the early edge had kicked the outputs down.
xcmfb VDD VSS OUTP OUTN VCTRL VOCM VBP P1E P1EB P2E P2EB cmfb

* Output wiring to the next pair and the comparators, an estimate for the schematic benches of
* the converter. The drawn pair's extraction reads 212 to 229 fF on each output; the LVS
* netlist leaves this estimate out.
xwireoutp OUTP VSS cparasitic c=50f
xwireoutn OUTN VSS cparasitic c=50f

* Sub-ADC comparators strobe as the early phase falls, together with the
* sampling instant. At the main edge the output switches open and the OTA loop
* opens with them, so the output was moving while stage b's comparators decided.
xcompah VDD VSS INP INN VTHP VTHN P1EB AH AHB comparator
xcompal VDD VSS INP INN VTHN VTHP P1EB AL ALB comparator
xcompbh VDD VSS OUTP OUTN VTHP VTHN P2EB BH BHB comparator
xcompbl VDD VSS OUTP OUTN VTHN VTHP P2EB BL BLB comparator

* DAC gating, stage a in P2: half A follows the low comparator, half B the high one
xgauap AUAPB P2 AL VDD VSS sg13g2_nand2_1
xgadap ADAP P2B AL VDD VSS sg13g2_nor2_1
xgauan AUANB P2 ALB VDD VSS sg13g2_nand2_1
xgadan ADAN P2B ALB VDD VSS sg13g2_nor2_1
xgaubp AUBPB P2 AH VDD VSS sg13g2_nand2_1
xgadbp ADBP P2B AH VDD VSS sg13g2_nor2_1
xgaubn AUBNB P2 AHB VDD VSS sg13g2_nand2_1
xgadbn ADBN P2B AHB VDD VSS sg13g2_nor2_1

* DAC gating, stage b in P1
xgbuap BUAPB P1 BL VDD VSS sg13g2_nand2_1
xgbdap BDAP P1B BL VDD VSS sg13g2_nor2_1
xgbuan BUANB P1 BLB VDD VSS sg13g2_nand2_1
xgbdan BDAN P1B BLB VDD VSS sg13g2_nor2_1
xgbubp BUBPB P1 BH VDD VSS sg13g2_nand2_1
xgbdbp BDBP P1B BH VDD VSS sg13g2_nor2_1
xgbubn BUBNB P1 BHB VDD VSS sg13g2_nand2_1
xgbdbn BDBN P1B BHB VDD VSS sg13g2_nor2_1
.ends stage_pair
