pipe8 switches: on-resistance of each switch class and gate stress of the bootstrap

.include ../build/netlist/boot_switch.spice
.include ../build/netlist/mdac.spice
.include ../build/netlist/clkgen.spice

.param ramp=100n

.include ../spice/decoupling.spice
.include supplies.inc
xdecoupling vdda vssa vddd vssd vrefp vrefn vcm decoupling
xdeccmi vcmi vssa cap_cmim w=25.8u l=25.8u m=6

* clock through 50 Ohm with 100 ps edges, P1 high from about 26 ns to 76 ns + k x 100 ns
vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 49.9n 100n)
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

* Bootstrap schedule, one level per P1 phase k (IN and the plates move at 100 ns x k,
* in the middle of the off phase):
*   k = 2..5  IN at 0.4, 0.55, 0.7, 0.85 V, plates precharged to IN: on-resistance
*   k = 6     IN at 0.8 V meets plates left at 0.4 V
*   k = 7     IN at 0.4 V meets plates left at 0.8 V
vin in_src 0 pwl(0 0 {ramp} 0.6 199n 0.6 201n 0.4 299n 0.4 301n 0.55 399n 0.55 401n 0.7
+ 499n 0.7 501n 0.85 599n 0.85 601n 0.8 699n 0.8 701n 0.4)
rin in_src in 25
vplate plate vssa pwl(0 0 {ramp} 0.6 199n 0.6 201n 0.4 299n 0.4 301n 0.55 399n 0.55 401n 0.7
+ 499n 0.7 501n 0.85 599n 0.85 601n 0.4 699n 0.4 701n 0.8)

* Switches leave each plate at the plate level while P1 is low, from 80 ns to 120 ns
* of every period, as the previous phase would. The plate source sits on VSSA and the
* switches have 1 kOhm, so that the precharge does not ring the ground bond wire.
vleave leave 0 pulse(0 1 80n 100p 100p 40n 100n)
.model leaveswitch sw vt=0.5 vh=0.1 ron=1k roff=1e12
sleave0 out0 plate leave 0 leaveswitch
sleave1 out1 plate leave 0 leaveswitch
sleave2 out2 plate leave 0 leaveswitch

xdut vdda vssa in out0 out1 out2 p1 p1b boot_switch
cout0 out0 vssa 100f
cout1 out1 vssa 100f
cout2 out2 vssa 200f

* test currents drawn through the switches, ramped in after the supplies
iout0 out0 vssa pwl(0 0 {ramp} 0 {2*ramp} 10u)
iout2 out2 vssa pwl(0 0 {ramp} 0 {2*ramp} 20u)

* MDAC switches: reset held on with VCMI stepped from 0.55 V to 0.85 V, the half A
* PMOS to VREFP and the half B NMOS to VREFN held on, the negative side off
vvcmi vcmi_src 0 pwl(0 0 {ramp} 0.55 245n 0.55 255n 0.6 345n 0.6 355n 0.65 445n 0.65 455n 0.7
+ 545n 0.7 555n 0.75 645n 0.75 655n 0.8 745n 0.8 755n 0.85)
xwirevcmi vcmi_src vcmi vssa padwire
xmdac vdda vssa sump sumn bap bbp bfp ban bbn bfn vrefp vrefn vcmi vdda vssa
+ vssa vssa vdda vdda vdda vssa vdda vssa mdac
isump sump vssa pwl(0 0 {ramp} 0 {2*ramp} 10u)
ibap bap vssa pwl(0 0 {ramp} 0 {2*ramp} 10u)
ibbp vssa bbp pwl(0 0 {ramp} 0 {2*ramp} 10u)

.save v(in_src) v(in) v(out0) v(out1) v(out2) v(p1) v(p1b) v(vdda)
+ v(xdut.g) v(xdut.t) v(xdut.b) v(xdut.x) v(xdut.y) v(xdut.ckd)
+ v(vcmi) v(sump) v(vrefp) v(bap) v(vrefn) v(bbp) v(vssa)

.option klu

.control
tran 0.1n 860n uic

* largest gate-to-source or gate-to-drain voltage of any bootstrap device over every
* turn-on and turn-off from k = 2 on (pairs taken from the schematic)
let stress = abs(v(xdut.g) - v(in))
let pair = abs(v(xdut.g) - v(out0))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(xdut.g) - v(out1))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(xdut.g) - v(out2))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(xdut.g) - v(xdut.t))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(xdut.g) - v(vdda))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(xdut.x) - v(xdut.g))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(xdut.x) - v(xdut.t))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(xdut.g) - v(xdut.b))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(p1) - v(xdut.x))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(p1) - v(xdut.b))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(p1b) - v(xdut.b))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(p1b) - v(xdut.y))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(p1b) - v(vssa))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(vdda) - v(xdut.y))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(xdut.ckd) - v(xdut.b))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(xdut.ckd) - v(vssa))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(p1) - v(xdut.ckd))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(p1) - v(vdda))
let stress = (stress + pair + abs(stress - pair))/2
let pair = abs(v(p1) - v(vssa))
let stress = (stress + pair + abs(stress - pair))/2
meas tran vgs_max_v max stress from=180n to=860n

* The switches' gate-to-bulk voltage is reported apart: with the channel formed,
* the oxide sees the gate-to-channel voltage, not this one.
let gate_to_bulk = v(xdut.g) - v(vssa)
meas tran vgb_switch_v max gate_to_bulk from=180n to=860n

* charge taken from IN at the turn-on of k = 3 (IN at 0.55 V), less the test currents
let input_current = (v(in_src) - v(in))/25
meas tran charge_window integ input_current from=324n to=340n
meas tran current_held find input_current at=370n
let charge_in_pc = (charge_window - current_held*16n)*1e12
print charge_in_pc

* Readings at the end of each tracking phase (k x 100 ns + 74 ns) and of each VCMI step
* (k x 100 ns + 40 ns), taken from the 0.1 ns grid of the run
linearize v(in) v(out0) v(out2) v(xdut.g) v(vcmi) v(sump) v(vrefp) v(bap) v(vrefn) v(bbp)

* bootstrapped NMOS, worst of the four levels
let ron_boot = 0
let ron_cf = 0
let vboost_min = 10
let level = 2
while level < 6
  let at = level*1000 + 740
  let ron = (v(in)[at] - v(out0)[at])/10u
  let ron2 = (v(in)[at] - v(out2)[at])/20u
  let boost = v(xdut.g)[at] - v(in)[at]
  if ron > ron_boot
    let ron_boot = ron
  end
  if ron2 > ron_cf
    let ron_cf = ron2
  end
  if boost < vboost_min
    let vboost_min = boost
  end
  let level = level + 1
end
let ron_boot_kohm = ron_boot/1000
let ron_boot_cf_kohm = ron_cf/1000
let vboost_min_v = vboost_min
print ron_boot_kohm ron_boot_cf_kohm vboost_min_v

* MDAC switches, worst of the seven VCMI steps
let ron_reset = 0
let ron_p = 0
let ron_n = 0
let step = 0
while step < 7
  let at = 2400 + step*1000
  let reset = (v(vcmi)[at] - v(sump)[at])/10u
  let up = (v(vrefp)[at] - v(bap)[at])/10u
  let down = (v(bbp)[at] - v(vrefn)[at])/10u
  if reset > ron_reset
    let ron_reset = reset
  end
  if up > ron_p
    let ron_p = up
  end
  if down > ron_n
    let ron_n = down
  end
  let step = step + 1
end
let ron_reset_kohm = ron_reset/1000
let ron_dac_p_kohm = ron_p/1000
let ron_dac_n_kohm = ron_n/1000
print ron_reset_kohm ron_dac_p_kohm ron_dac_n_kohm
.endc
.end
