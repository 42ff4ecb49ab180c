* decoupling: on-chip supply and reference decoupling of the converter

* cap_cmim with an rppd in series. The series resistor sits near the line impedance
* of the bond wires (8 to 11 Ohm), so the pin's LC network is damped: undamped, it
* rang for tens of ns after every clock edge and forced ps time steps.
.subckt decoupling_branch PLUS MINUS units=20 width=50u
xcap PLUS middle cap_cmim w=25.8u l=25.8u m={units}
xdamp middle MINUS MINUS rppd w={width} l=1u b=0 m=1
.ends decoupling_branch

* The clock drivers take about 1 pC from VDDD at each edge, 25 mV on 40 pF.
* The references get 23 x 1 pF so that 20 pF remains at the low cap corner.
* 50 um wide rppd gives 6.6 Ohm at typical.
.subckt decoupling VDDA VSSA VDDD VSSD VREFP VREFN VCM
xvdda VDDA VSSA decoupling_branch units=40 width=50u
xvddd VDDD VSSD decoupling_branch units=40 width=50u
xvrefp VREFP VSSA decoupling_branch units=23 width=50u
xvrefn VREFN VSSA decoupling_branch units=23 width=50u
xvcm VCM VSSA decoupling_branch units=23 width=50u
.ends decoupling
