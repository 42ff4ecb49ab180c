* decoupling: on-chip supply and reference decoupling of the converter

* cap_cmim with an rppd in series, near the line impedance of the bond wires (8 to 11 Ohm),
* so the pin's LC network is damped. Undamped, it rings at about 700 MHz after every
* clock edge, and the sampler bench took 20 % more time steps.
.subckt decoupling_branch PLUS MINUS units=20
xcap PLUS middle cap_cmim w=25.8u l=25.8u m={units}
* 6.6 Ohm at typical
xdamp middle MINUS MINUS rppd w=50u l=1u b=0 m=1
.ends decoupling_branch

* The clock drivers take about 1 pC from VDDD at each edge, 25 mV on 40 pF.
* The references get 23 x 1 pF so that 20 pF remains at the low cap corner.
.subckt decoupling VDDA VSSA VDDD VSSD VREFP VREFN VCM
xvdda VDDA VSSA decoupling_branch units=40
xvddd VDDD VSSD decoupling_branch units=40
xvrefp VREFP VSSA decoupling_branch units=23
xvrefn VREFN VSSA decoupling_branch units=23
xvcm VCM VSSA decoupling_branch units=23
.ends decoupling
