pipe8 sampler: input bootstrap switches and stage-1 capacitors, 63 cycles in 128 samples

.include ../build/netlist/boot_switch.spice
.include ../build/netlist/mdac.spice
.include ../build/netlist/clkgen.spice

* record: 63 cycles in 128 samples at 10 MS/s, -1 dBFS
.param period=100n
.param fin={63/128/period} amplitude={0.4*pow(10,-1/20)/2}
.param ramp=100n

.include ../spice/decoupling.spice
.include supplies.inc
xdecoupling vdda vssa vddd vssd vrefp vrefn vcm decoupling

* The summing nodes reset to the bench's VCM pin, a stand-in for VCMI from the bias cell.
xdeccmi vcm vssa cap_cmim w=25.8u l=25.8u m=6

* stand-in for the OTA output at VOCM
vvocm vocm 0 0.63

* clock through 50 Ohm with 100 ps edges, falling edges at 75.05 ns + k x 100 ns
vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 49.9n {period})
rclk clk_src clk 50

* phases, each line loaded as by the rest of the converter
xclock vddd vssd clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
cp1 p1 vssd 1p
cp1b p1b vssd 1p
cp1e p1e vssd 1p
cp1eb p1eb vssd 1p
cp2 p2 vssd 1p
cp2b p2b vssd 1p
cp2e p2e vssd 1p
cp2eb p2eb vssd 1p

* Stage 1 with its input through 25 Ohm per side and its DAC switches held off
.subckt sampler inp_src inn_src bfp bfn sump sumn vdda vssa vrefp vrefn vcmi vocm
+ p1 p1b p1e p1eb
rinp inp_src inp 25
rinn inn_src inn 25
xbootp vdda vssa inp bap bbp bfp p1 p1b boot_switch
xbootn vdda vssa inn ban bbn bfn p1 p1b boot_switch
xmdac vdda vssa sump sumn bap bbp bfp ban bbn bfn vrefp vrefn vcmi p1e p1eb
+ vdda vssa vdda vssa vdda vssa vdda vssa mdac

* The output-node switch on Cf is off in P1 and loads BFP only through its OUT2 device,
* whose gate the cell holds at VSS. That device stands in for the idle cell, which would
* otherwise add 32 transistors per copy and a quarter to the run time.
xoutp vocm vssa bfp vssa sg13_lv_nmos w=8u l=0.13u ng=4
xoutn vocm vssa bfn vssa sg13_lv_nmos w=8u l=0.13u ng=4
.ends sampler

* Four samplers on one clock split the record. Copy k sees the input 3.2 us (15.75 cycles)
* ahead, that is 270 degrees more phase, so its samples 2 to 33 are samples 32k to 32k + 31
* of the record and the run needs 34 periods instead of 132. The phases include the shorter
* warm-up of two periods, so the record is the one that a single copy takes from sample 4 on.
vinp0 inp0 0 sin(0.6 {amplitude} {fin} 0 0 14.375)
vinn0 inn0 0 sin(0.6 {-amplitude} {fin} 0 0 14.375)
vinp1 inp1 0 sin(0.6 {amplitude} {fin} 0 0 284.375)
vinn1 inn1 0 sin(0.6 {-amplitude} {fin} 0 0 284.375)
vinp2 inp2 0 sin(0.6 {amplitude} {fin} 0 0 194.375)
vinn2 inn2 0 sin(0.6 {-amplitude} {fin} 0 0 194.375)
vinp3 inp3 0 sin(0.6 {amplitude} {fin} 0 0 104.375)
vinn3 inn3 0 sin(0.6 {-amplitude} {fin} 0 0 104.375)
xcopy0 inp0 inn0 bfp0 bfn0 sump0 sumn0 vdda vssa vrefp vrefn vcm vocm p1 p1b p1e p1eb sampler
xcopy1 inp1 inn1 bfp1 bfn1 sump1 sumn1 vdda vssa vrefp vrefn vcm vocm p1 p1b p1e p1eb sampler
xcopy2 inp2 inn2 bfp2 bfn2 sump2 sumn2 vdda vssa vrefp vrefn vcm vocm p1 p1b p1e p1eb sampler
xcopy3 inp3 inn3 bfp3 bfn3 sump3 sumn3 vdda vssa vrefp vrefn vcm vocm p1 p1b p1e p1eb sampler

.save v(bfp0) v(bfn0) v(sump0) v(sumn0) v(bfp1) v(bfn1) v(sump1) v(sumn1)
+ v(bfp2) v(bfn2) v(sump2) v(sumn2) v(bfp3) v(bfn3) v(sump3) v(sumn3)
+ v(clk) v(p1) v(p1b) v(p1e) v(p2) v(p2e) v(vdda_src) v(vddd_src) i(vvdda) i(vvddd)

.option klu

.control
tran 0.5n 3.41u uic

* Sample j is taken as P1E falls after the CLK edge at 75.05 ns + j x 100 ns,
* and read 25 ns later, with every plate floating. Samples 2 to 33 of each copy are kept.
* The held values go onto the 0.5 ns grid of the run, so sample j sits at 200 (j + 1).
let held0 = (v(bfp0) - v(sump0)) - (v(bfn0) - v(sumn0))
let held1 = (v(bfp1) - v(sump1)) - (v(bfn1) - v(sumn1))
let held2 = (v(bfp2) - v(sump2)) - (v(bfn2) - v(sumn2))
let held3 = (v(bfp3) - v(sump3)) - (v(bfn3) - v(sumn3))
linearize held0 held1 held2 held3
shell rm -f samples.txt
let index = 0
while index < 32
  let sample = held0[600 + 200*index]
  echo "$&sample" >> samples.txt
  let index = index + 1
end
let index = 0
while index < 32
  let sample = held1[600 + 200*index]
  echo "$&sample" >> samples.txt
  let index = index + 1
end
let index = 0
while index < 32
  let sample = held2[600 + 200*index]
  echo "$&sample" >> samples.txt
  let index = index + 1
end
let index = 0
while index < 32
  let sample = held3[600 + 200*index]
  echo "$&sample" >> samples.txt
  let index = index + 1
end
setplot tran1

* phase timing and P1 edges (10 to 90 %, 1 pF load) around the first kept sample
let vmid = v(vddd_src)[length(v(vddd_src))-1]/2
meas tran early_s trig v(p1e) val=$&vmid td=470n fall=1 targ v(p1) val=$&vmid td=470n fall=1
meas tran nonoverlap_s trig v(p1) val=$&vmid td=470n fall=1 targ v(p2) val=$&vmid td=470n rise=1
meas tran delay_s trig v(clk) val=$&vmid td=470n fall=1 targ v(p1e) val=$&vmid td=470n fall=1
let vlow = vmid*0.2
let vhigh = vmid*1.8
meas tran fall_s trig v(p1) val=$&vhigh td=470n fall=1 targ v(p1) val=$&vlow td=470n fall=1
meas tran rise_s trig v(p1) val=$&vlow td=470n rise=1 targ v(p1) val=$&vhigh td=470n rise=1
meas tran match_s trig v(p1) val=$&vmid td=520n rise=1 targ v(p1e) val=$&vmid td=520n rise=1
meas tran complement_s trig v(p1) val=$&vmid td=470n fall=1 targ v(p1b) val=$&vmid td=470n rise=1
let early_ns = early_s*1e9
let nonoverlap_ns = nonoverlap_s*1e9
let sample_delay_ns = delay_s*1e9
let p1_fall_ns = fall_s*1e9
let p1_rise_ns = rise_s*1e9
let rise_match_ps = match_s*1e12
let complement_skew_ps = complement_s*1e12
print early_ns nonoverlap_ns sample_delay_ns p1_fall_ns p1_rise_ns rise_match_ps complement_skew_ps

* power of the eight input bootstraps and of the clock generator with its 8 pF of load
let boot_w = -v(vdda_src)*i(vvdda)
let clock_w = -v(vddd_src)*i(vvddd)
meas tran boot_avg avg boot_w from=500n to=3.4u
meas tran clock_avg avg clock_w from=500n to=3.4u
let boot_power_uw = boot_avg*1e6/8
let clock_power_uw = clock_avg*1e6
print boot_power_uw clock_power_uw
.endc
.end
