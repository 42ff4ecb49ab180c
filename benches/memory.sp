pipe8 memory: next residue after a full-scale previous sample, both stages of a pair

.include ../spice/stage_pair.spice
.include ../spice/flash2.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.include ../spice/decoupling.spice

* Samples are taken at CLK falling edges, 75.05 ns + k x 100 ns. The input holds
* V0 = +30 mV except for sample 20 (t = 2.07505 us), which sees +FS or -FS
* (the over-range pairs: +-1.1 FS). The input moves at mid-P2, while no switch tracks it.
* Sample 21 is the one read: stage a's residue at the end of its P2 (2.225 us),
* stage b's at the end of its P1 (2.275 us).
.option reltol=1e-3 trtol=20
.param ramp=200n v0=0.03 fullscale=0.4
.include supplies.inc

vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 49.9n 100n)
rclk clk_src clk 50

.subckt memory_input inp inn level=0 v0=0
vinp inp_src 0 pwl(0 {0.6+v0/2} 1.9995u {0.6+v0/2} 2.0005u {0.6+level/2}
+ 2.0995u {0.6+level/2} 2.1005u {0.6+v0/2})
vinn inn_src 0 pwl(0 {0.6-v0/2} 1.9995u {0.6-v0/2} 2.0005u {0.6-level/2}
+ 2.0995u {0.6-level/2} 2.1005u {0.6-v0/2})
rinp inp_src inp 25
rinn inn_src inn 25
.ends memory_input

xclock vddd vssd clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
xbias vdda vssa vbn vbnc vbpc vbp vcmi vocm bias
xladder vrefp vrefn vssa t1 t2 t3 t4 t5 t6 t7 ladder
xdecoupling vdda vssa vddd vssd vrefp vrefn vcm decoupling
xdeccmi vcmi vssa cap_cmim w=25.8u l=25.8u m=6

.subckt memory_pair vdda vssa vrefp vrefn vcmi vocm t2 t3 t4 t5 t6 vbn vbnc vbpc vbp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb outp outn level=0 v0=0
xinput inp inn memory_input level={level} v0={v0}
xpair vdda vssa inp inn outp outn vrefp vrefn vcmi vocm t5 t3 vbn vbnc vbpc vbp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb ah al bh bl stage_pair
xload vdda vssa outp outn vrefp vrefn vcmi t2 t4 t6 p1 p1b p1e p1eb p2 p2b f2 f1 f0 flash2
.ends memory_pair

xhigh vdda vssa vrefp vrefn vcmi vocm t2 t3 t4 t5 t6 vbn vbnc vbpc vbp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb highp highn memory_pair level={fullscale} v0={v0}
xlow vdda vssa vrefp vrefn vcmi vocm t2 t3 t4 t5 t6 vbn vbnc vbpc vbp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb lowp lown memory_pair level={-fullscale} v0={v0}
xover vdda vssa vrefp vrefn vcmi vocm t2 t3 t4 t5 t6 vbn vbnc vbpc vbp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb overp overn memory_pair level={1.1*fullscale} v0={v0}
xunder vdda vssa vrefp vrefn vcmi vocm t2 t3 t4 t5 t6 vbn vbnc vbpc vbp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb underp undern memory_pair level={-1.1*fullscale} v0={v0}

.save v(highp) v(highn) v(lowp) v(lown) v(overp) v(overn) v(underp) v(undern)

.control
tran 0.5n 2.3u uic
let high = v(highp) - v(highn)
let low = v(lowp) - v(lown)
let over = v(overp) - v(overn)
let under = v(underp) - v(undern)
meas tran high_a find high at=2.2245u
meas tran low_a find low at=2.2245u
meas tran high_b find high at=2.2745u
meas tran low_b find low at=2.2745u
meas tran over_a find over at=2.2245u
meas tran under_a find under at=2.2245u
meas tran over_b find over at=2.2745u
meas tran under_b find under at=2.2745u

* residue shift referred to the input: stage a's gain is 2, the pair's 4
let shift_a_lsb = abs(high_a - low_a)/2/3.125m
let shift_b_lsb = abs(high_b - low_b)/4/3.125m
let shift_lsb = shift_a_lsb
if shift_b_lsb > shift_a_lsb
  let shift_lsb = shift_b_lsb
end
let overrange_a_lsb = abs(over_a - under_a)/2/3.125m
let overrange_b_lsb = abs(over_b - under_b)/4/3.125m
let overrange_lsb = overrange_a_lsb
if overrange_b_lsb > overrange_a_lsb
  let overrange_lsb = overrange_b_lsb
end
print shift_a_lsb shift_b_lsb shift_lsb
print overrange_a_lsb overrange_b_lsb overrange_lsb
.endc
.end
