* Bench supplies and references: ideal sources ramped from 0 V over {ramp}, each reaching
* its pin through a bond wire (1 Ohm, 2.5 nH). Decks set ramp and include this file once.

* A pad's 400 fF goes to the substrate under it, that is to its own pin's ground.
* The 20 Ohm across each wire stands for the package's loss above a few hundred MHz.
* A lossless wire against the on-chip decoupling rings at about 700 MHz with a Q of 10,
* and the ringing forced ps time steps for tens of ns after every clock edge.
.subckt padwire source pin ground
rwire source wire 1
lwire wire pin 2.5n
rloss wire pin 20
cpad pin ground 400f
.ends padwire

.subckt groundwire source pin
rwire source wire 1
lwire wire pin 2.5n
rloss wire pin 20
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
vvcm vcm_src 0 pwl(0 0 {ramp} 0.6)
xwirevcm vcm_src vcm vssa padwire

* Step guard: a breakpoint every 0.5 ns while the supplies ramp. At low supply the
* comparator latches, the clock generator's gates and the boosters regenerate over about
* a nanosecond. With 1 ns steps across such a decision the solution turned NaN (ngspice's
* debug output), and because ngspice evaluates the kit's OSDI transistors at the previous
* iterate, every smaller retry started from NaN and the run stopped with "timestep too
* small" (failure log, bench supply ramp). The guard covers the ramp and 20 ns after it,
* at most the first 220 ns: every bench's ramp but the start-up bench's 1 us and 10 ms.
* It draws 1 uA at most and touches no circuit node.
vguard guard 0 pulse(0 1m 0 0.5n 0.5n 0.5n 2n {floor((min(ramp, 200n) + 20n)/2n)})
rguard guard 0 1k

* Die to board: the substrate under each ground island couples to the board through
* about 10 pF. The damping resistor stops each island ringing against the bench ground
* through its bond wire (about 14 GHz, 5 ns after every clock edge, undamped).
rdiea vssa diea 6
cdiea diea 0 10p
rdied vssd died 10
cdied died 0 10p
