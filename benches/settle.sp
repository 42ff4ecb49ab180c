pipe8 settle: stage-pair residue at the end of each amplification phase against a slowed clock

.include ../spice/stage_pair.spice
.include ../spice/flash2.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.include ../spice/decoupling.spice

* A DC input of +149 mV makes stage a's residue -102 mV and stage b's +196 mV,
* so the shared output steps by about 0.3 V at the start of every phase.
.option reltol=1e-3 trtol=20
.param ramp=200n vin=0.149
.include supplies.inc

* 10 MHz clock and a reference clock four times slower, both through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 49.9n 100n)
rclk clk_src clk 50
vslow slow_src 0 pulse(0 {vdd} 25n 100p 100p 199.9n 400n)
rslow slow_src slow 50

vinp inp_src 0 {0.6+vin/2}
vinn inn_src 0 {0.6-vin/2}
rinp inp_src inp 25
rinn inn_src inn 25

xclock vddd vssd clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
xclockslow vddd vssd slow q1 q1b q1e q1eb q2 q2b q2e q2eb clkgen
xbias vdda vssa vbn vbnc vbpc vbp vcmi vocm bias
xladder vrefp vrefn vssa t1 t2 t3 t4 t5 t6 t7 ladder
xdecoupling vdda vssa vddd vssd vrefp vrefn vcm decoupling
xdeccmi vcmi vssa cap_cmim w=25.8u l=25.8u m=6

* pair under test and its reference, each loaded by a next stage
xpair vdda vssa inp inn outp outn vrefp vrefn vcmi vocm t5 t3 vbn vbnc vbpc vbp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb ah al bh bl stage_pair
xload vdda vssa outp outn vrefp vrefn vcmi t2 t4 t6 p1 p1b p1e p1eb p2 p2b g2 g1 g0 flash2
xreference vdda vssa inp inn routp routn vrefp vrefn vcmi vocm t5 t3 vbn vbnc vbpc vbp
+ q1 q1b q1e q1eb q2 q2b q2e q2eb rah ral rbh rbl stage_pair
xreferenceload vdda vssa routp routn vrefp vrefn vcmi t2 t4 t6 q1 q1b q1e q1eb q2 q2b h2 h1 h0 flash2

.save v(outp) v(outn) v(routp) v(routn) v(vocm)

.control
tran 0.5n 3.2u uic

* stage a ends P2 at a CLK rising edge, stage b ends P1 at a CLK falling edge.
* The fast pair is read in its 30th period, the reference in its 8th.
let residue = v(outp) - v(outn)
let reference = v(routp) - v(routn)
meas tran stage_a find residue at=3.0245u
meas tran stage_b find residue at=3.0745u
meas tran reference_a find reference at=2.8245u
meas tran reference_b find reference at=3.0245u
let error_a_lsb = abs(stage_a - reference_a)/2/3.125m
let error_b_lsb = abs(stage_b - reference_b)/4/3.125m
let error_lsb = error_a_lsb
if error_b_lsb > error_a_lsb
  let error_lsb = error_b_lsb
end
print error_a_lsb error_b_lsb error_lsb

* output common mode at the end of each phase, against VOCM
let common = (v(outp) + v(outn))/2 - v(vocm)
meas tran common_p2 find common at=3.0245u
meas tran common_p1 find common at=3.0745u
let common_p1_mv = common_p1*1000
let common_p2_mv = common_p2*1000
print common_p1_mv common_p2_mv
.endc
.end
