pipe8 model pair: stage-pair staircase and alternating full-scale pairs for the model fit

.include ../spice/stage_pair.spice
.include ../spice/flash2.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.include ../spice/decoupling.spice

* Same circuit, solver settings and timing as the transfer bench
.option reltol=1e-3
.param ramp=200n
.include supplies.inc

vclk clk_src 0 pulse(0 {vdd} 225n 100p 100p 49.9n 100n)
rclk clk_src clk 50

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

.save v(inp_src) v(inn_src) v(outp) v(outn) v(ah) v(al) v(bh) v(bl) v(f2) v(f1) v(f0) v(vddd_src)

.control
* Levels 0 to 41 run from -0.4 V to +0.4 V as in the transfer bench, one period each from
* 1 us on. Levels 42 to 44 are 0, -FS and 0, so after the +FS of level 41 the pair sees
* the alternating full-scale pairs of the memory bench: +FS then 0, -FS then 0.
* This run takes levels first to last, the first one at 1 us after the warm-up at mid-scale.
* The model bench sets the three lines below to run the levels in two halves side by side.
let first = 0
let last = 44
set table = pair.txt
let staircase = 42
let levels = last - first + 1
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
let before = 0
let k = 0
while k < levels
  let j = first + k
  let change = 1u + k*100n
  let after = -0.4 + 0.8*j/(staircase - 1)
  if j eq 42
    let after = 0
  end
  if j eq 43
    let after = -0.4
  end
  if j eq 44
    let after = 0
  end
  let positive[4*k + 4] = change - 0.5n
  let positive[4*k + 5] = 0.6 + before/2
  let positive[4*k + 6] = change + 0.5n
  let positive[4*k + 7] = 0.6 + after/2
  let negative[4*k + 4] = change - 0.5n
  let negative[4*k + 5] = 0.6 - before/2
  let negative[4*k + 6] = change + 0.5n
  let negative[4*k + 7] = 0.6 - after/2
  let before = after
  let k = k + 1
end
alter @vinp[pwl] = positive
alter @vinn[pwl] = negative

* The last level's flash decision is read at 1.1 us + levels x 100 ns, 10 ns before the stop
let stop_time = 1.11u + levels*100n
tran 0.5n $&stop_time 0 1n uic

* Read on the 0.5 ns grid as the transfer bench does: the k-th level of this run is sampled
* at 1.07505 us + k x 100 ns, index 2200 + 200 k lies 25 ns later. The flash decides on stage b's
* residue as P1E falls and is read 25 ns after that. previous_b is stage b's residue of
* the sample before, which the shared output carried into stage a's amplification.
let last_time = time[length(time) - 1]
set run_end = "$&last_time"
let input = v(inp_src) - v(inn_src)
let residue = v(outp) - v(outn)
linearize input residue v(ah) v(al) v(bh) v(bl) v(f2) v(f1) v(f0) v(vddd_src)
let half = v(vddd_src)[length(v(vddd_src)) - 1]/2
shell rm -f $table
if $run_end gt $&stop_time - 1e-9
  echo "# stage-pair levels, volts differential, raw decisions 1 when the comparator output is high" > $table
  echo "level input residue_a residue_b previous_b ah al bh bl f2 f1 f0" >> $table
  let k = 0
  while k < levels
    let j = first + k
    let start = 2200 + 200*k
    let level_input = input[start - 100]
    let level_a = residue[start + 49]
    let level_b = residue[start + 149]
    let level_previous = residue[start - 51]
    let level_ah = v(ah)[start + 50] gt half
    let level_al = v(al)[start + 50] gt half
    let level_bh = v(bh)[start + 150] gt half
    let level_bl = v(bl)[start + 150] gt half
    let level_f2 = v(f2)[start + 200] gt half
    let level_f1 = v(f1)[start + 200] gt half
    let level_f0 = v(f0)[start + 200] gt half
    echo "$&j $&level_input $&level_a $&level_b $&level_previous $&level_ah $&level_al $&level_bh $&level_bl $&level_f2 $&level_f1 $&level_f0" >> $table
    let k = k + 1
  end
else
  echo "error: the run stopped before the last level"
end
.endc
.end
