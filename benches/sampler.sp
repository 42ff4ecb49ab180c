pipe8 sampler: input bootstrap switches and stage-1 capacitors, 63 cycles in 128 samples

.include ../build/netlist/boot_switch.spice
.include ../build/netlist/mdac.spice
.include ../build/netlist/clkgen.spice

* record: 63 cycles in 128 samples at 10 MS/s, -1 dBFS
.param period=100n
.param fin={63/128/period} amplitude={0.4*pow(10,-1/20)/2}
.param ramp=100n

* Supplies and references: ideal sources ramped from 0 V, each reaching its pin through
* a bond wire (1 Ohm, 2.5 nH). Each pad's 400 fF goes to the substrate, that is to the
* pin's own ground, not to the bench's ground node.
.subckt padwire source pin ground
rwire source wire 1
lwire wire pin 2.5n
cpad pin ground 400f
.ends padwire
.subckt groundwire source pin
rwire source wire 1
lwire wire pin 2.5n
.ends groundwire

vvdda vdda_src 0 pwl(0 0 {ramp} {vdd})
xwirevdda vdda_src vdda vssa padwire
vvssa vssa_src 0 0
xwirevssa vssa_src vssa groundwire
vvddd vddd_src 0 pwl(0 0 {ramp} {vdd})
xwirevddd vddd_src vddd vssd padwire
vvssd vssd_src 0 0
xwirevssd vssd_src vssd groundwire
vvrefp vrefp_src 0 pwl(0 0 {ramp} 0.8)
xwirevrefp vrefp_src vrefp vssa padwire
vvrefn vrefn_src 0 pwl(0 0 {ramp} 0.4)
xwirevrefn vrefn_src vrefn vssa padwire
vvcmi vcmi_src 0 pwl(0 0 {ramp} 0.6)
xwirevcmi vcmi_src vcmi vssa padwire

* On-chip decoupling: 50 pF on each supply, 23 pF on each reference and 6 pF on VCMI,
* each in series with a damping resistor near the line impedance of its bond wires.
* Undamped, every clock edge rings for tens of ns and the run takes over 30 minutes.
.subckt decoupling plus minus units=1 damping=5
xcap plus middle cap_cmim w=25.8u l=25.8u m={units}
rdamp middle minus {damping}
.ends decoupling
xdecdda vdda vssa decoupling units=50
xdecddd vddd vssd decoupling units=50
xdecrefp vrefp vssa decoupling units=23
xdecrefn vrefn vssa decoupling units=23
xdeccmi vcmi vssa decoupling units=6 damping=10

* stand-in for the OTA output at VOCM
vvocm vocm 0 0.63

* clock through 50 Ohm with 100 ps edges, falling edges at 75.05 ns + k x 100 ns
vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 49.9n {period})
rclk clk_src clk 50

* input through 25 Ohm per side
vinp inp_src 0 sin(0.6 {amplitude} {fin} 0 0 20)
vinn inn_src 0 sin(0.6 {-amplitude} {fin} 0 0 20)
rinp inp_src inp 25
rinn inn_src inn 25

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

* stage 1: input switches and capacitors, DAC switches held off
xbootp vdda vssa inp bap bbp bfp p1 p1b boot_switch
xbootn vdda vssa inn ban bbn bfn p1 p1b boot_switch
xmdac vdda vssa sump sumn bap bbp bfp ban bbn bfn vrefp vrefn vcmi p1e p1eb
+ vdda vssa vdda vssa vdda vssa vdda vssa mdac

* the output-node switches on Cf, held off
xoutp vdda vssa vocm oap obp bfp vssa vdda boot_switch
xoutn vdda vssa vocm oan obn bfn vssa vdda boot_switch
coap oap vssa 100f
cobp obp vssa 100f
coan oan vssa 100f
cobn obn vssa 100f

.save v(bfp) v(bfn) v(sump) v(sumn) v(clk) v(p1) v(p1b) v(p1e) v(p2) v(p2e)
+ v(vdda_src) v(vddd_src) i(vvdda) i(vvddd)

.option klu

.control
tran 0.5n 13.25u uic

* Sample k is taken as P1E falls after the CLK edge at 75.05 ns + k x 100 ns,
* and read 25 ns later, with every plate floating. Samples 4 to 131 are kept.
* The held values go onto the 0.5 ns grid of the run, so sample k sits at 200 (k + 1).
let held = (v(bfp) - v(sump)) - (v(bfn) - v(sumn))
linearize held
shell rm -f samples.txt
let index = 0
while index < 128
  let sample = held[1000 + 200*index]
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

* power of the two bootstraps and of the clock generator with its 8 pF of load
let boot_w = -v(vdda_src)*i(vvdda)
let clock_w = -v(vddd_src)*i(vvddd)
meas tran boot_avg avg boot_w from=500n to=13.2u
meas tran clock_avg avg clock_w from=500n to=13.2u
let boot_power_uw = boot_avg*1e6/2
let clock_power_uw = clock_avg*1e6
print boot_power_uw clock_power_uw
.endc
.end
