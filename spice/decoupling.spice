* decoupling: on-chip supply and reference decoupling of the converter

* The clock drivers take about 1 pC from VDDD at each edge, 25 mV on 40 pF.
* The references get 23 x 1 pF so that 20 pF remains at the low cap corner.
.subckt decoupling VDDA VSSA VDDD VSSD VREFP VREFN VCM
xvdda VDDA VSSA cap_cmim w=25.8u l=25.8u m=40
xvddd VDDD VSSD cap_cmim w=25.8u l=25.8u m=40
xvrefp VREFP VSSA cap_cmim w=25.8u l=25.8u m=23
xvrefn VREFN VSSA cap_cmim w=25.8u l=25.8u m=23
xvcm VCM VSSA cap_cmim w=25.8u l=25.8u m=23
.ends decoupling
