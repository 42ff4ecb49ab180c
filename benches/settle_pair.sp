pipe8 settle_pair: the drawn stage pair's residues at the end of 45 ns amplification phases against their final values

* stage_pair is the extraction that signoff supplies, and flash2 brings its own
* comparator, bootstrap and MDAC netlists
.include ../spice/flash2.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.include ../spice/decoupling.spice

* reltol=1e-3 with the default trtol, as in the conv bench
.option reltol=1e-3
.param ramp=200n level=0.149 fullscale=0.4
.include supplies.inc

* Clock through 50 Ohm: nine periods of 10 MHz from the end of the supply ramp, falling
* edges at 275 ns + k x 100 ns, which leave the residues within 0.01 mV of their final values, then a window in which some phases last 150 ns instead
* of 50. In a long phase the residue is read 49.5 ns after the phase began, where a
* normal phase ends, and again at its end, where it has settled completely.
vclk clk_src clk_window pulse(0 {vdd} 225n 100p 100p 49.9n 100n 9)
vwindow clk_window 0 pwl(0 0 1225n 0 1225.1n {vdd} 1375n {vdd} 1375.1n 0
+ 1425n 0 1425.1n {vdd} 1475n {vdd} 1475.1n 0 1625n 0 1625.1n {vdd}
+ 1775n {vdd} 1775.1n 0 1925n 0 1925.1n {vdd})
rclk clk_src clk 50

* Sample sequence, each sample taken as CLK falls:
*    8 (1075 ns): +149 mV, stage a's residue -102 mV, stage b's +196 mV. Long P2 and P1.
*    9 (1375 ns): +FS, both residues near +Vref. Normal phases.
*   10 (1475 ns): -FS. In its long P2 the output steps from stage b's +Vref to stage a's -Vref.
*   11 (1775 ns): +FS. In its long P2 the output steps from -Vref to +Vref.
* The input moves in the middle of a P2, while no switch tracks it.
vinp inp_src 0 pwl(0 {0.6+level/2} 1149.5n {0.6+level/2} 1150.5n {0.6+fullscale/2}
+ 1399.5n {0.6+fullscale/2} 1400.5n {0.6-fullscale/2} 1549.5n {0.6-fullscale/2}
+ 1550.5n {0.6+fullscale/2})
vinn inn_src 0 pwl(0 {0.6-level/2} 1149.5n {0.6-level/2} 1150.5n {0.6-fullscale/2}
+ 1399.5n {0.6-fullscale/2} 1400.5n {0.6+fullscale/2} 1549.5n {0.6+fullscale/2}
+ 1550.5n {0.6-fullscale/2})
rinp inp_src inp 25
rinn inn_src inn 25

xclock vddd vssd clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
xbias vdda vssa vbn vbnc vbpc vbp vcmi vocm bias
xladder vrefp vrefn vssa t1 t2 t3 t4 t5 t6 t7 ladder
xdecoupling vdda vssa vddd vssd vrefp vrefn vcm decoupling
xdeccmi vcmi vssa cap_cmim w=25.8u l=25.8u m=6

xpair vdda vssa inp inn outp outn vrefp vrefn vcmi vocm t5 t3 vbn vbnc vbpc vbp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb ah al bh bl stage_pair
xload vdda vssa outp outn vrefp vrefn vcmi t2 t4 t6 p1 p1b p1e p1eb p2 p2b f2 f1 f0 flash2

.save v(outp) v(outn) v(vocm)

.control
tran 1n 1.93u uic
let residue = v(outp) - v(outn)

* stage a amplifies in P2 (CLK low), stage b in P1 (CLK high)
meas tran dc_a find residue at=1124.5n
meas tran dc_a_final find residue at=1224.5n
meas tran dc_b find residue at=1274.5n
meas tran dc_b_final find residue at=1374.5n
meas tran fall_a find residue at=1524.5n
meas tran fall_a_final find residue at=1624.5n
meas tran fall_b find residue at=1674.5n
meas tran fall_b_final find residue at=1774.5n
meas tran back_a find residue at=1824.5n
meas tran back_a_final find residue at=1924.5n
meas tran before_fall find residue at=1474.5n
meas tran before_back find residue at=1774.5n

* errors referred to the input: stage a's gain is 2, the pair's 4
let dc_a_lsb = abs(dc_a - dc_a_final)/2/3.125m
let dc_b_lsb = abs(dc_b - dc_b_final)/4/3.125m
let fall_a_lsb = abs(fall_a - fall_a_final)/2/3.125m
let fall_b_lsb = abs(fall_b - fall_b_final)/4/3.125m
let back_a_lsb = abs(back_a - back_a_final)/2/3.125m
print dc_a_lsb dc_b_lsb fall_a_lsb fall_b_lsb back_a_lsb
let fall_step_v = fall_a_final - before_fall
let back_step_v = back_a_final - before_back
print fall_step_v back_step_v
let errors = vector(5)
let errors[0] = dc_a_lsb
let errors[1] = dc_b_lsb
let errors[2] = fall_a_lsb
let errors[3] = fall_b_lsb
let errors[4] = back_a_lsb
let error_lsb = vecmax(errors)
print error_lsb

* output common mode at the end of each normal-length phase, against VOCM
let common = (v(outp) + v(outn))/2 - v(vocm)
meas tran common_p2 find common at=1124.5n
meas tran common_p1 find common at=1274.5n
let common_p1_mv = common_p1*1000
let common_p2_mv = common_p2*1000
print common_p1_mv common_p2_mv
.endc
.end
