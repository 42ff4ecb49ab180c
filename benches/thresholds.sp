pipe8 thresholds: every sub-ADC comparator's threshold in its own stage pair

.include ../spice/stage_pair.spice
.include ../spice/flash2.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.include ../spice/decoupling.spice

* trtol=15 and 20 stop this deck now and then with "timestep too small" at the
* VDDA bond wire, on the supply ramp or at a clock edge.
.option reltol=1e-3 trtol=7
.param ramp=200n
.include supplies.inc

* CLK falls at 75.05 ns + k x 100 ns, where stage a and the flash strobe. It starts
* once the supplies are up: clkgen switching on a rising supply stops the run with
* "timestep too small" at the VDDA bond wire at the slow corners.
vclk clk_src 0 pulse(0 {vdd} 225n 100p 100p 49.9n 100n)
rclk clk_src clk 50

xclock vddd vssd clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
xbias vdda vssa vbn vbnc vbpc vbp vcmi vocm bias
xladder vrefp vrefn vssa t1 t2 t3 t4 t5 t6 t7 ladder
xdecoupling vdda vssa vddd vssd vrefp vrefn vcm decoupling
xdeccmi vcmi vssa cap_cmim w=25.8u l=25.8u m=6

xpair vdda vssa inp inn outp outn vrefp vrefn vcmi vocm t5 t3 vbn vbnc vbpc vbp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb ah al bh bl stage_pair
xflash vdda vssa outp outn vrefp vrefn vcmi t2 t4 t6 p1 p1b p1e p1eb p2 p2b f2 f1 f0 flash2

* correction logic inputs and their wiring, estimated
xloadah ah vssd cparasitic c=5f
xloadal al vssd cparasitic c=5f
xloadbh bh vssd cparasitic c=5f
xloadbl bl vssd cparasitic c=5f
xloadf2 f2 vssd cparasitic c=5f
xloadf1 f1 vssd cparasitic c=5f
xloadf0 f0 vssd cparasitic c=5f

* Input through 25 Ohm. The control section sets a new level at each mid-P2
* after the warm-up: stage a samples it as CLK falls, stage b decides on its
* residue half a period later and the flash on stage b's residue a period later.
vinp inp_src 0 dc 0.6
vinn inn_src 0 dc 0.6
rinp inp_src inp 25
rinn inn_src inn 25

.save v(inp) v(inn) v(outp) v(outn) v(p1eb) v(p2eb)
+ v(ah) v(al) v(bh) v(bl) v(f2) v(f1) v(f0)

.csparam vhalf={vdd/2}

.control
let warm = 8
let count = 16
let tstop = (warm + count + 1)*100n

* level j is held from (warm + j) x 100 ns, mid-P2, to the next one
let next = warm*100n
stop when time = $&next
tran 1n $&tstop uic

* Vectors are made after the run has started, so they live in its plot.
* comparators 0 to 6: ah al bh bl f2 f1 f0
let nominal = vector(7)*0
let nominal[0] = 0.1
let nominal[1] = -0.1
let nominal[2] = 0.1
let nominal[3] = -0.1
let nominal[4] = 0.2
let nominal[6] = -0.2
* The outer flash comparators search +-50 mV: at ss_cold their thresholds lie more
* than 40 mV out, and a narrower window would only report its own edge.
compose window values 0.03 0.03 0.03 0.03 0.05 0.02 0.05
* Each outer flash comparator gets four levels, which halves the bracket that three left
* (6 to 8 mV, whose half is part of the error bound against a 20 mV limit).
compose plan values 0 1 2 3 4 0 6 1 2 3 4 6 4 6 4 6
let observed_x = vector(7*count)*0
let observed_d = observed_x
let observed = observed_x

let tfall = 75.05n + (warm - 1)*100n
let trise = tfall - 50n
let strobe_a = 0
let strobe_b = 0
meas tran strobe_a when v(p1eb)=$&vhalf rise=1 td=$&tfall
meas tran strobe_b when v(p2eb)=$&vhalf rise=1 td=$&trise
let delay_a = strobe_a - tfall
let delay_b = strobe_b - trise
if delay_a < 0 | delay_a > 5n | delay_b < 0 | delay_b > 5n
  echo "error: no strobe near the clock edges"
  quit 1
end

let j = 0
while j <= count + 1
  let input = v(inp) - v(inn)
  let output = v(outp) - v(outn)
  * Stage a has decided on level j - 1, stage b and the flash on level j - 2.
  let first = j - 2
  if first < 0
    let first = 0
  end
  let i = first
  while i < j & i < count
    let ta = (warm + i)*100n + 75.05n + delay_a
    let tb = ta + 50n + delay_b - delay_a
    let tf = ta + 100n
    let stages = 1
    if i = j - 1
      let stages = 0
    end
    if j > count
      let stages = 1
    end
    * stage a
    if i = j - 1
      let before = ta - 0.2n
      let after = ta + 20n
      meas tran in_a find input at=$&before
      meas tran q_ah find v(ah) at=$&after
      meas tran q_al find v(al) at=$&after
      let observed_x[i] = in_a
      let observed_d[i] = q_ah gt vhalf
      let observed[i] = 1
      let observed_x[count + i] = in_a
      let observed_d[count + i] = q_al gt vhalf
      let observed[count + i] = 1
    end
    * stage b and the flash
    if stages > 0 & observed[2*count + i] = 0
      let before = tb - 0.2n
      let after = tb + 20n
      meas tran in_b find output at=$&before
      meas tran q_bh find v(bh) at=$&after
      meas tran q_bl find v(bl) at=$&after
      let before = tf - 0.2n
      let after = tf + 20n
      meas tran in_f find output at=$&before
      meas tran q_f2 find v(f2) at=$&after
      meas tran q_f1 find v(f1) at=$&after
      meas tran q_f0 find v(f0) at=$&after
      let observed_x[2*count + i] = in_b
      let observed_d[2*count + i] = q_bh gt vhalf
      let observed_x[3*count + i] = in_b
      let observed_d[3*count + i] = q_bl gt vhalf
      let observed_x[4*count + i] = in_f
      let observed_d[4*count + i] = q_f2 gt vhalf
      let observed_x[5*count + i] = in_f
      let observed_d[5*count + i] = q_f1 gt vhalf
      let observed_x[6*count + i] = in_f
      let observed_d[6*count + i] = q_f0 gt vhalf
      let k = 2
      while k < 7
        let observed[k*count + i] = 1
        let k = k + 1
      end
    end
    let i = i + 1
  end
  if j = count
    * the last levels' stage b and flash decisions come after the last stop
    let j = j + 1
    resume
    continue
  end
  if j > count
    break
  end

  * Next level: bisect the target's bracket, bounded by its window.
  let c = plan[j]
  let xs = observed_x[c*count, c*count + count - 1]
  let ds = observed_d[c*count, c*count + count - 1]
  let ms = observed[c*count, c*count + count - 1]
  let low = vecmax(xs - 10*ds - 10*(1 - ms))
  let high = vecmin(xs + 10*(1 - ds) + 10*(1 - ms))
  if low < nominal[c] - window[c]
    let low = nominal[c] - window[c]
  end
  if high > nominal[c] + window[c]
    let high = nominal[c] + window[c]
  end
  let target = (low + high)/2

  * ideal stage gains of 2 lead the target back to the input
  let level = target
  if c = 2 | c = 3
    let level = target/2
  end
  if c = 4
    let level = (target + 1.2)/4
  end
  if c = 5
    let level = target/4
  end
  if c = 6
    let level = (target - 1.2)/4
  end
  let positive = 0.6 + level/2
  let negative = 0.6 - level/2
  alter vinp dc = $&positive
  alter vinn dc = $&negative
  let next = (warm + j + 1)*100n
  stop when time = $&next
  resume
  let j = j + 1
end

* A threshold lies between the highest input that left Q low and the lowest
* input that set it, and its error is taken at the far end of that bracket.
* A threshold outside every input tried is unproven, and counts as a miss.
let stage_error_mv = 0
let flash_error_mv = 0
let c = 0
foreach name ah al bh bl f2 f1 f0
  let xs = observed_x[c*count, c*count + count - 1]
  let ds = observed_d[c*count, c*count + count - 1]
  let ms = observed[c*count, c*count + count - 1]
  if vecmin(ms) < 1
    echo "error: decisions of $name missing"
    quit 1
  end
  let low = vecmax(xs - 10*ds)
  let high = vecmin(xs + 10*(1 - ds))
  let beyond = 0
  if low < -5
    let low = high
    let beyond = 1
    echo "note: threshold of $name lies below every input tried"
  end
  if high > 5
    let high = low
    let beyond = 1
    echo "note: threshold of $name lies above every input tried"
  end
  let threshold_mv_$name = 1e3*(low + high)/2
  let bracket_mv_$name = 1e3*(high - low)
  let error_mv = 1e3*abs(low - nominal[c])
  if abs(high - nominal[c]) > abs(low - nominal[c])
    let error_mv = 1e3*abs(high - nominal[c])
  end
  if beyond > 0 & error_mv <= 1e3*window[c]
    let error_mv = 1e3*window[c] + 1
  end
  if c < 4 & error_mv > stage_error_mv
    let stage_error_mv = error_mv
  end
  if c >= 4 & error_mv > flash_error_mv
    let flash_error_mv = error_mv
  end
  let c = c + 1
end
print threshold_mv_ah threshold_mv_al threshold_mv_bh threshold_mv_bl
print threshold_mv_f2 threshold_mv_f1 threshold_mv_f0
print bracket_mv_ah bracket_mv_al bracket_mv_bh bracket_mv_bl
print bracket_mv_f2 bracket_mv_f1 bracket_mv_f0
print stage_error_mv flash_error_mv

* the row: smallest margin to 30 mV for a stage threshold and 20 mV for the flash
let margin_mv = 30 - stage_error_mv
if 20 - flash_error_mv < margin_mv
  let margin_mv = 20 - flash_error_mv
end
print margin_mv
.endc
.end
