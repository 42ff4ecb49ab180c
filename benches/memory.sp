pipe8 memory: next residue after a full-scale previous sample, both stages of a pair

.include ../spice/stage_pair.spice
.include ../spice/flash2.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.include ../spice/decoupling.spice

* reltol=1e-3 with the default trtol, as in the conv bench
.option reltol=1e-3
.param ramp=200n v0=0 fullscale=0.4
.include supplies.inc

* clock from the end of the supply ramp, as in the conv bench
vclk clk_src 0 pulse(0 {vdd} 225n 100p 100p 49.9n 100n)
rclk clk_src clk 50

* Samples are taken at CLK falling edges, 75.05 ns + k x 100 ns, and the input moves
* at mid-P2 while no switch tracks it. It holds V0 = 0, which keeps both stages' residues
* 100 mV from every comparator threshold, except for four samples: +FS at sample 8,
* -FS at 10, and the over-range pair +-1.1 FS at 12 and 14. The sample after each is read:
* stage a's residue at the end of its P2, stage b's at the end of its P1.
vinp inp_src 0 pwl(0 {0.6+v0/2}
+ 0.7995u {0.6+v0/2} 0.8005u {0.6+fullscale/2} 0.8995u {0.6+fullscale/2} 0.9005u {0.6+v0/2}
+ 0.9995u {0.6+v0/2} 1.0005u {0.6-fullscale/2} 1.0995u {0.6-fullscale/2} 1.1005u {0.6+v0/2}
+ 1.1995u {0.6+v0/2} 1.2005u {0.6+0.55*fullscale} 1.2995u {0.6+0.55*fullscale} 1.3005u {0.6+v0/2}
+ 1.3995u {0.6+v0/2} 1.4005u {0.6-0.55*fullscale} 1.4995u {0.6-0.55*fullscale} 1.5005u {0.6+v0/2})
vinn inn_src 0 pwl(0 {0.6-v0/2}
+ 0.7995u {0.6-v0/2} 0.8005u {0.6-fullscale/2} 0.8995u {0.6-fullscale/2} 0.9005u {0.6-v0/2}
+ 0.9995u {0.6-v0/2} 1.0005u {0.6+fullscale/2} 1.0995u {0.6+fullscale/2} 1.1005u {0.6-v0/2}
+ 1.1995u {0.6-v0/2} 1.2005u {0.6-0.55*fullscale} 1.2995u {0.6-0.55*fullscale} 1.3005u {0.6-v0/2}
+ 1.3995u {0.6-v0/2} 1.4005u {0.6+0.55*fullscale} 1.4995u {0.6+0.55*fullscale} 1.5005u {0.6-v0/2})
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

.save v(outp) v(outn)

.control
tran 1n 1.68u uic
let residue = v(outp) - v(outn)
meas tran high_a find residue at=1.0245u
meas tran high_b find residue at=1.0745u
meas tran low_a find residue at=1.2245u
meas tran low_b find residue at=1.2745u
meas tran over_a find residue at=1.4245u
meas tran over_b find residue at=1.4745u
meas tran under_a find residue at=1.6245u
meas tran under_b find residue at=1.6745u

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
