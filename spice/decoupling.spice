* decoupling: on-chip supply decoupling of the converter

* The bond wires (2.5 nH) would otherwise ring at several GHz on every clock
* edge. The clock drivers take about 1 pC from VDDD at each edge, so VDDD gets
* 40 pF (30 mV of droop); VDDA gets 20 pF.
.subckt decoupling VDDA VSSA VDDD VSSD
xdecvdda VDDA VSSA cap_cmim w=25.8u l=25.8u m=20
xdecvddd VDDD VSSD cap_cmim w=25.8u l=25.8u m=40
.ends decoupling
