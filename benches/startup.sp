pipe8 startup: bias start-up from a fast and a slow supply ramp

.include ../build/netlist/bias.spice
.include ../spice/decoupling.spice

* The bias cell drives the tails, cascodes and references of three stage pairs:
* six tails on VBN (their currents are read), VCMI with its 6 pF, and the gate
* loads of the other outputs. The supplies ramp in 1 us first; the control
* section then sets ramp to 10 ms and reloads the deck for the slow case.

.param ramp=1u
.include supplies.inc

* 'drain' is the tails' common drain, held at the input pairs' source level
.subckt load vdd vss vbn vbnc vbpc vbp vcmi vocm drain
xswitch source vdd vss vss sg13_lv_nmos w=16u l=0.13u ng=8 m=6
xtail drain vbn source vss sg13_lv_nmos w=95u l=0.5u ng=19 m=6
xdecouple vcmi vss cap_cmim w=25.8u l=25.8u m=6
xvbnc vbnc vss cparasitic c=200f
xvbpc vbpc vss cparasitic c=500f
xvbp vbp vss cparasitic c=100f
xvocm vocm vss cparasitic c=300f
.ends load

xbias vdda vssa vbn vbnc vbpc vbp vcmi vocm bias
xload vdda vssa vbn vbnc vbpc vbp vcmi vocm drain load
vtail drain vssa 0.13
xdecoupling vdda vssa vddd vssd vrefp vrefn vcm decoupling

.save vtail#branch

.control
set num_threads=1

* Each ramp is timed from valid supply to the last upward crossing of 29 uA in
* one tail, half of its 58 uA at tt. A current that drops below it again, or a
* crossing that never comes, reports the run's length.

* fast ramp: 1 us to full supply, run to 30 us
tran 10n 30u uic
let current = -vtail#branch/6
let crossing = 999
meas tran crossing when current=29u rise=last
let value = 30
if crossing < 900
  let lowest = 0
  let after = crossing + 1n
  meas tran lowest min current from=$&after to=30u
  if lowest > 29u
    let value = (crossing - 1u)*1e6
  end
end
if value < 0
  let value = 0
end
set fast_us = "$&value"

* slow ramp: 10 ms to full supply, run to 30 us after it
alterparam ramp=10m
reset
tran 1u 10.03m 0 5u uic
let current = -vtail#branch/6
let crossing = 999
meas tran crossing when current=29u rise=last
let value = 10030
if crossing < 900
  let lowest = 0
  let after = crossing + 1n
  meas tran lowest min current from=$&after to=10.03m
  if lowest > 29u
    let value = (crossing - 10m)*1e6
  end
end
if value < 0
  let value = 0
end
set slow_us = "$&value"

set time_us = $fast_us
if $slow_us > $fast_us
  set time_us = $slow_us
end
echo "time_us = $time_us"
echo "fast_us = $fast_us"
echo "slow_us = $slow_us"
.endc
.end
