* Bench supplies and references: ideal sources ramped from 0 V over {ramp},
* each reaching its pin through a bond wire (1 Ohm, 2.5 nH) and a 400 fF pad.

.subckt bondwire source pin
rwire source wire 1
lwire wire pin 2.5n
cpad pin 0 400f
.ends bondwire

vvdda vdda_src 0 pwl(0 0 {ramp} {vdd})
xwirevdda vdda_src vdda bondwire
vvssa vssa_src 0 0
xwirevssa vssa_src vssa bondwire
vvddd vddd_src 0 pwl(0 0 {ramp} {vdd})
xwirevddd vddd_src vddd bondwire
vvssd vssd_src 0 0
xwirevssd vssd_src vssd bondwire
vvrefp vrefp_src 0 pwl(0 0 {ramp} 0.8)
xwirevrefp vrefp_src vrefp bondwire
vvrefn vrefn_src 0 pwl(0 0 {ramp} 0.4)
xwirevrefn vrefn_src vrefn bondwire
vvcm vcm_src 0 pwl(0 0 {ramp} 0.6)
xwirevcm vcm_src vcm bondwire
