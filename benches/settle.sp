pipe8 settle: stage-pair residues at the end of each amplification phase against a slowed clock

.include ../spice/stage_pair.spice
.include ../spice/flash2.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.include ../spice/decoupling.spice

.option reltol=1e-3 trtol=20
.param ramp=200n level=0.149 fullscale=0.4
.include supplies.inc

* 10 MHz clock and a reference clock four times slower, both through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 49.9n 100n)
rclk clk_src clk 50
vslow slow_src 0 pulse(0 {vdd} 25n 100p 100p 199.9n 400n)
rslow slow_src slow 50

* Both pairs see the same sample sequence, each on its own clock: a DC level of
* +149 mV, then +FS, -FS, +FS. The DC level puts stage a's residue at -102 mV and
* stage b's at +196 mV, a 0.3 V step at the start of every phase. In the full-scale
* samples both residues sit near +-Vref, so the shared output steps by 0.8 V at the
* start of P2, from stage b's +Vref to stage a's -Vref and back.
* The fast pair takes samples 25 to 28 at 2.575 to 2.875 us, the reference its
* samples 5 to 8 at 2.225 to 3.425 us. Each input moves at mid-P2 of its own clock.
vinp inp_src 0 pwl(0 {0.6+level/2} 2.5995u {0.6+level/2} 2.6005u {0.6+fullscale/2}
+ 2.6995u {0.6+fullscale/2} 2.7005u {0.6-fullscale/2} 2.7995u {0.6-fullscale/2}
+ 2.8005u {0.6+fullscale/2})
vinn inn_src 0 pwl(0 {0.6-level/2} 2.5995u {0.6-level/2} 2.6005u {0.6-fullscale/2}
+ 2.6995u {0.6-fullscale/2} 2.7005u {0.6+fullscale/2} 2.7995u {0.6+fullscale/2}
+ 2.8005u {0.6-fullscale/2})
vrinp rinp_src 0 pwl(0 {0.6+level/2} 2.3245u {0.6+level/2} 2.3255u {0.6+fullscale/2}
+ 2.7245u {0.6+fullscale/2} 2.7255u {0.6-fullscale/2} 3.1245u {0.6-fullscale/2}
+ 3.1255u {0.6+fullscale/2})
vrinn rinn_src 0 pwl(0 {0.6-level/2} 2.3245u {0.6-level/2} 2.3255u {0.6-fullscale/2}
+ 2.7245u {0.6-fullscale/2} 2.7255u {0.6+fullscale/2} 3.1245u {0.6+fullscale/2}
+ 3.1255u {0.6-fullscale/2})
rinp inp_src inp 25
rinn inn_src inn 25
rrinp rinp_src rinp 25
rrinn rinn_src rinn 25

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
xreference vdda vssa rinp rinn routp routn vrefp vrefn vcmi vocm t5 t3 vbn vbnc vbpc vbp
+ q1 q1b q1e q1eb q2 q2b q2e q2eb rah ral rbh rbl stage_pair
xreferenceload vdda vssa routp routn vrefp vrefn vcmi t2 t4 t6 q1 q1b q1e q1eb q2 q2b h2 h1 h0 flash2

.save v(outp) v(outn) v(routp) v(routn) v(vocm)

.control
tran 0.5n 3.63u uic
let residue = v(outp) - v(outn)
let reference = v(routp) - v(routn)

* Stage a's residue of fast sample k is read at the end of its P2, (k + 1) x 100 ns
* + 24.5 ns, stage b's 50 ns later. Reference sample j: 424.5 ns + j x 400 ns for
* stage a, 200 ns later for stage b.
meas tran dc_a find residue at=2.6245u
meas tran dc_a_ref find reference at=2.4245u
meas tran dc_b find residue at=2.6745u
meas tran dc_b_ref find reference at=2.6245u
meas tran rise_a find residue at=2.7245u
meas tran rise_a_ref find reference at=2.8245u
meas tran rise_b find residue at=2.7745u
meas tran rise_b_ref find reference at=3.0245u
meas tran fall_a find residue at=2.8245u
meas tran fall_a_ref find reference at=3.2245u
meas tran fall_b find residue at=2.8745u
meas tran fall_b_ref find reference at=3.4245u
meas tran back_a find residue at=2.9245u
meas tran back_a_ref find reference at=3.6245u

* errors referred to the input: stage a's gain is 2, the pair's 4
let dc_a_lsb = abs(dc_a - dc_a_ref)/2/3.125m
let dc_b_lsb = abs(dc_b - dc_b_ref)/4/3.125m
let rise_a_lsb = abs(rise_a - rise_a_ref)/2/3.125m
let rise_b_lsb = abs(rise_b - rise_b_ref)/4/3.125m
let fall_a_lsb = abs(fall_a - fall_a_ref)/2/3.125m
let fall_b_lsb = abs(fall_b - fall_b_ref)/4/3.125m
let back_a_lsb = abs(back_a - back_a_ref)/2/3.125m
print dc_a_lsb dc_b_lsb rise_a_lsb rise_b_lsb fall_a_lsb fall_b_lsb back_a_lsb
let fall_step = rise_b - fall_a
let back_step = back_a - fall_b
print fall_step back_step
let errors = vector(7)
let errors[0] = dc_a_lsb
let errors[1] = dc_b_lsb
let errors[2] = rise_a_lsb
let errors[3] = rise_b_lsb
let errors[4] = fall_a_lsb
let errors[5] = fall_b_lsb
let errors[6] = back_a_lsb
let error_lsb = vecmax(errors)
print error_lsb

* output common mode at the end of each phase of the DC samples, against VOCM
let common = (v(outp) + v(outn))/2 - v(vocm)
meas tran common_p2 find common at=2.6245u
meas tran common_p1 find common at=2.6745u
let common_p1_mv = common_p1*1000
let common_p2_mv = common_p2*1000
print common_p1_mv common_p2_mv
.endc
.end
