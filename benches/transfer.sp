pipe8 transfer: stage-pair residues and decisions over a staircase of input levels

.include ../spice/stage_pair.spice
.include ../spice/flash2.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.include ../spice/decoupling.spice

* The default trtol keeps the step short across each latch decision
.option reltol=1e-3
.param ramp=200n
.include supplies.inc

* The clock starts once the supplies are up. Samples are taken at CLK falling edges,
* 75.05 ns + k x 100 ns.
vclk clk_src 0 pulse(0 {vdd} 225n 100p 100p 49.9n 100n)
rclk clk_src clk 50

* Mid-scale until the control section adds the staircase
vinp inp_src 0 pwl(0 0.6 {ramp} 0.6)
vinn inn_src 0 pwl(0 0.6 {ramp} 0.6)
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

* correction logic inputs
xwireah ah vssd cparasitic c=5f
xwireal al vssd cparasitic c=5f
xwirebh bh vssd cparasitic c=5f
xwirebl bl vssd cparasitic c=5f
xwiref2 f2 vssd cparasitic c=5f
xwiref1 f1 vssd cparasitic c=5f
xwiref0 f0 vssd cparasitic c=5f

.save v(inp_src) v(inn_src) v(outp) v(outn) v(ah) v(al) v(bh) v(bl) v(vddd_src)

.control
* The input waits at mid-scale through the warm-up. Level j then runs from -0.4 V
* to +0.4 V and is sampled at 1.07505 us + j x 100 ns, that is at sample 10 + j. Each
* level is set at mid-P2, while no switch tracks the input.
let levels = 42
let positive = vector(4*levels + 4)
let negative = vector(4*levels + 4)
let ramp_p = @vinp[pwl]
let ramp_n = @vinn[pwl]
let k = 0
while k < 4
  let positive[k] = ramp_p[k]
  let negative[k] = ramp_n[k]
  let k = k + 1
end
let j = 0
while j < levels
  let change = 1u + j*100n
  let before = -0.4 + 0.8*(j - 1)/(levels - 1)
  if j eq 0
    let before = 0
  end
  let after = -0.4 + 0.8*j/(levels - 1)
  let positive[4*j + 4] = change - 0.5n
  let positive[4*j + 5] = 0.6 + before/2
  let positive[4*j + 6] = change + 0.5n
  let positive[4*j + 7] = 0.6 + after/2
  let negative[4*j + 4] = change - 0.5n
  let negative[4*j + 5] = 0.6 - before/2
  let negative[4*j + 6] = change + 0.5n
  let negative[4*j + 7] = 0.6 - after/2
  let j = j + 1
end
alter @vinp[pwl] = positive
alter @vinn[pwl] = negative

* Steps of at most 1 ns. With 2 ns, runs stopped at the first latch decisions after the
* supply ramp or the clock start.
tran 0.5n 5.28u 0 1n uic

* Read on the 0.5 ns grid, where index 2200 + 200 j is 25 ns after level j's sample.
* Stage a's residue is taken 0.5 ns before its P2 ends, stage b's 0.5 ns before its P1
* ends, and each bit half a period after its strobe.
let last_time = time[length(time) - 1]
set run_end = "$&last_time"
let input = v(inp_src) - v(inn_src)
let residue = v(outp) - v(outn)
linearize input residue v(ah) v(al) v(bh) v(bl) v(vddd_src)
let half = v(vddd_src)[length(v(vddd_src)) - 1]/2
shell rm -f transfer.txt
if $run_end gt 5.279e-6
  echo "# stage-pair transfer, one row per held input level, volts differential" > transfer.txt
  echo "# residue_a: stage a output at the end of its P2, residue_b: stage b output at the end of the next P1" >> transfer.txt
  echo "# ah al bh bl: raw decisions taken on that sample, 1 when the comparator output is high" >> transfer.txt
  echo "level input residue_a residue_b ah al bh bl" >> transfer.txt
  let j = 0
  while j < levels
    let start = 2200 + 200*j
    let level_input = input[start - 100]
    let level_a = residue[start + 49]
    let level_b = residue[start + 149]
    let level_ah = v(ah)[start + 50] gt half
    let level_al = v(al)[start + 50] gt half
    let level_bh = v(bh)[start + 150] gt half
    let level_bl = v(bl)[start + 150] gt half
    echo "$&j $&level_input $&level_a $&level_b $&level_ah $&level_al $&level_bh $&level_bl" >> transfer.txt
    let j = j + 1
  end
else
  echo "error: the run stopped before the last level"
end
.endc
.end
