pipe8 model sampler: one input bootstrap and stage-1 array, 16 held samples of a sine near Nyquist

.include ../build/netlist/boot_switch.spice
.include ../build/netlist/mdac.spice
.include ../build/netlist/clkgen.spice

* 7 cycles in 16 samples at 10 MS/s, -1 dBFS. The model fits the sampler's gain and cubic
* term to these samples, so the record needs distinct phases, not the sampler bench's length.
.param period=100n
.param fin={7/16/period} amplitude={0.4*pow(10,-1/20)/2}
.param ramp=100n

.include ../spice/decoupling.spice
.include supplies.inc
xdecoupling vdda vssa vddd vssd vrefp vrefn vcm decoupling

* circuit of the sampler bench, one copy
xdeccmi vcm vssa cap_cmim w=25.8u l=25.8u m=6
vvocm vocm 0 0.63

vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 49.9n {period})
rclk clk_src clk 50

xclock vddd vssd clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
cp1 p1 vssd 1p
cp1b p1b vssd 1p
cp1e p1e vssd 1p
cp1eb p1eb vssd 1p
cp2 p2 vssd 1p
cp2b p2b vssd 1p
cp2e p2e vssd 1p
cp2eb p2eb vssd 1p

vinp inp_src 0 sin(0.6 {amplitude} {fin})
vinn inn_src 0 sin(0.6 {-amplitude} {fin})
rinp inp_src inp 25
rinn inn_src inn 25
xbootp vdda vssa inp bap bbp bfp p1 p1b boot_switch
xbootn vdda vssa inn ban bbn bfn p1 p1b boot_switch
xmdac vdda vssa sump sumn bap bbp bfp ban bbn bfn vrefp vrefn vcm p1e p1eb
+ vdda vssa vdda vssa vdda vssa vdda vssa mdac
xoutp vocm vssa bfp vssa sg13_lv_nmos w=8u l=0.13u ng=4
xoutn vocm vssa bfn vssa sg13_lv_nmos w=8u l=0.13u ng=4

.save v(bfp) v(bfn) v(sump) v(sumn)

.option klu

.control
tran 0.5n 1.81u uic

* Sample j is taken as P1E falls after the CLK edge at 75.05 ns + j x 100 ns and read
* 25 ns later, at index 200 (j + 1) of the 0.5 ns grid. Samples 2 to 17 are kept, with
* the time of each sampling edge for the fit.
let held = (v(bfp) - v(sump)) - (v(bfn) - v(sumn))
linearize held
let last_time = time[length(time) - 1]
shell rm -f sampler.txt
if last_time gt 1.8e-6
  echo "# held differential sample across Cf, volts, and the CLK edge it follows" > sampler.txt
  echo "time held" >> sampler.txt
  let index = 0
  while index < 16
    let edge = 75.05n + (index + 2)*100n
    let sample = held[600 + 200*index]
    echo "$&edge $&sample" >> sampler.txt
    let index = index + 1
  end
else
  echo "error: the run stopped before the last sample"
end
.endc
.end
