pipe8 conv: whole converter at transistor level, 64-point coherent record near Nyquist

.include ../spice/pipe8_analog.spice

* Looser tolerance than the other benches: the record needs only 0.1 % accuracy,
* and reltol=1e-4 would take hours. trtol stays at its default, because trtol = 20
* stepped across latch decisions and stopped runs with "timestep too small". KLU takes
* 12 % less CPU than the default solver here.
.option reltol=1e-3 klu

* record: 31 cycles in 64 samples at 10 MS/s, -1 dBFS
.param period=100n
.param fin={31/64/period} amplitude={0.4*pow(10,-1/20)/2}
.param ramp=200n

* supplies and references through bond wires and pads
.include supplies.inc

* Clock through 50 Ohm with 100 ps edges, from the end of the supply ramp, falling edges
* at 275.05 ns + k x 100 ns. A clock running while VDDD ramps stopped the run with
* "timestep too small" in the clock generator's delay gates.
vclk clk_src 0 pulse(0 {vdd} 225n 100p 100p 49.9n {period})
rclk clk_src clk 50

* input through 25 Ohm per side
vinp inp_src 0 sin(0.6 {amplitude} {fin} 0 0 20)
vinn inn_src 0 sin(0.6 {-amplitude} {fin} 0 0 20)
rinp inp_src vinp 25
rinn inn_src vinn 25

xdut vdda vssa vddd vssd vinp vinn vrefp vrefn vcm clk
+ s1h s1l s2h s2l s3h s3l s4h s4l s5h s5l s6h s6l f2 f1 f0 pipe8_analog

* correction logic inputs
cs1h s1h 0 5f
cs1l s1l 0 5f
cs2h s2h 0 5f
cs2l s2l 0 5f
cs3h s3h 0 5f
cs3l s3l 0 5f
cs4h s4h 0 5f
cs4l s4l 0 5f
cs5h s5h 0 5f
cs5l s5l 0 5f
cs6h s6h 0 5f
cs6l s6l 0 5f
cf2 f2 0 5f
cf1 f1 0 5f
cf0 f0 0 5f

.save v(s1h) v(s1l) v(s2h) v(s2l) v(s3h) v(s3l) v(s4h) v(s4l) v(s5h) v(s5l) v(s6h) v(s6l)
+ v(f2) v(f1) v(f0) v(vdda_src) v(vddd_src) v(vrefp_src) v(vrefn_src) v(vcm_src)
+ i(vvdda) i(vvddd) i(vvrefp) i(vvrefn) i(vvcm)
+ v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.p1) v(xdut.p2)

.control
* The record starts at a CLK falling edge 850 ns after the clock, when the residues
* have settled within 0.01 mV of their final values (settle bench waveforms, tt).
set first = 1.07505e-06
let stop = $first + 64*100n
tran 1n 7.9u uic

* power from every supply and reference pin over the record
let delivered = -(v(vdda_src)*i(vvdda) + v(vddd_src)*i(vvddd) + v(vrefp_src)*i(vvrefp) + v(vrefn_src)*i(vvrefn) + v(vcm_src)*i(vvcm))
meas tran power_w avg delivered from=$first to=$&stop
let power_mw = power_w*1000
print power_mw

* the same split by pin, for the datasheet
let pin_vdda = -v(vdda_src)*i(vvdda)
let pin_vddd = -v(vddd_src)*i(vvddd)
let pin_refs = -(v(vrefp_src)*i(vvrefp) + v(vrefn_src)*i(vvrefn) + v(vcm_src)*i(vvcm))
meas tran vdda_w avg pin_vdda from=$first to=$&stop
meas tran vddd_w avg pin_vddd from=$first to=$&stop
meas tran refs_w avg pin_refs from=$first to=$&stop
let power_vdda_mw = vdda_w*1000
let power_vddd_mw = vddd_w*1000
let power_refs_mw = refs_w*1000
print power_vdda_mw power_vddd_mw power_refs_mw

* decisions at 1 ns steps for the reconstruction
linearize v(s1h) v(s1l) v(s2h) v(s2l) v(s3h) v(s3l) v(s4h) v(s4l) v(s5h) v(s5l) v(s6h) v(s6l) v(f2) v(f1) v(f0)
set wr_singlescale
set wr_vecnames
wrdata decisions.txt v(s1h) v(s1l) v(s2h) v(s2l) v(s3h) v(s3l) v(s4h) v(s4l) v(s5h) v(s5l) v(s6h) v(s6l) v(f2) v(f1) v(f0)
* stage-pair outputs for the hand-over plot (make plots)
setplot tran1
linearize v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.p1) v(xdut.p2)
wrdata handover.txt v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n) v(xdut.p1) v(xdut.p2)
echo "first = $first" > record.txt
echo "period = 1e-07" >> record.txt
echo "count = 64" >> record.txt
echo "bin = 31" >> record.txt
.endc
.end
