* flash2: 2-bit last stage with a dummy stage-a sampling load

.include ../build/netlist/comparator.spice
.include ../build/netlist/boot_switch.spice
.include ../build/netlist/mdac.spice

* Thresholds +200 mV (T6 - T2), 0 (T4 - T4) and -200 mV, strobed as P1E falls,
* before stage 6 loses its tail current at the end of P1.
.subckt flash2 VDD VSS INP INN VREFP VREFN VCMI T2 T4 T6 P1 P1B P1E P1EB P2 P2B F2 F1 F0
xcomp2 VDD VSS INP INN T6 T2 P1EB F2 F2B comparator
xcomp1 VDD VSS INP INN T4 T4 P1EB F1 F1B comparator
xcomp0 VDD VSS INP INN T2 T6 P1EB F0 F0B comparator

* The third pair must drive the load of a next stage, so a full stage-a array
* samples the input in P1. In P2 its plates park on the references, as a stage
* with D = 1 does.
xbootp VDD VSS INP DAP DBP DAP P1 P1B boot_switch
xbootn VDD VSS INN DAN DBN DAN P1 P1B boot_switch
xdummy VDD VSS DSUMP DSUMN DAP DBP DAP DAN DBN DAN VREFP VREFN VCMI P1E P1EB
+ P2B VSS VDD P2 VDD P2 P2B VSS mdac
.ends flash2
