* comparator offset and decision time, stage high comparator
.include ../build/netlist/comparator.spice

.param vcm=0.63 vthr=0.1 tper=20n
.param coarse_step=4m coarse_count=30 fine_step=1m fine_count=8
.param selmode=0 rstart={vthr-coarse_count/2*coarse_step} rstep={coarse_step} rcount={coarse_count}
.param center={vthr} vod=10m
.csparam vhalf={vdd/2}
.csparam vthr={vthr}
.csparam tper={tper}
.csparam tcoarse={tper*(coarse_count+4)}
.csparam tfine={tper*(fine_count+4)}
.csparam tdecide={5*tper}
.csparam tthird={2.5*tper}
.csparam tfirst={2.5*tper}
.csparam tfourth={3.5*tper}
.csparam cstart={vthr-coarse_count/2*coarse_step}
.csparam cstep={coarse_step}
.csparam fstep={fine_step}
.csparam fcount={fine_count}

* supply through bond wires and pads, with local decoupling
Vdd vdd_ext 0 {vdd}
Lvdd vdd_ext vdd_w 2.5n
Rvdd vdd_w vdd 1
Cvdd_pad vdd 0 400f
Lvss 0 vss_w 2.5n
Rvss vss_w vss 1
Cvss_pad vss 0 400f
Cdecap vdd vss 10p

* references through bond wires, with the ladder's 1 pF tap capacitors
Vrefp refp_ext 0 {0.6+vthr/2}
Lrefp refp_ext refp_w 2.5n
Rrefp refp_w refp 1
Crefp_pad refp 0 400f
Crefp_tap refp vss 1p
Vrefn refn_ext 0 {0.6-vthr/2}
Lrefn refn_ext refn_w 2.5n
Rrefn refn_w refn 1
Crefn_pad refn 0 400f
Crefn_tap refn vss 1p

* differential input
* selmode 0 holds two strobes well below rstart, then ramps by rstep a strobe from rstart
* selmode 1 steps by +-vod around center
Vramp ramp 0 pwl(0 {rstart-10*rstep} {2.5*tper} {rstart-10*rstep} {2.55*tper} {rstart-0.45*rstep}
+ {tper*(rcount+4)} {rstart+rstep*(rcount+1)})
Vsign sign 0 pwl(0 -1 {2.7*tper} -1 {2.75*tper} 1 {3.7*tper} 1 {3.75*tper} -1)
Bdiff vdiff 0 v=(1-selmode)*v(ramp)+selmode*(center+vod*v(sign))
Bp inp_src 0 v=vcm+v(vdiff)/2
Bn inn_src 0 v=vcm-v(vdiff)/2
Rinp inp_src inp 25
Rinn inn_src inn 25

* strobe, rising edges centred on k*tper
Vck ck_src 0 pulse(0 {vdd} {tper-50p} 100p 100p {tper/2-100p} {tper})
Rck ck_src ck 50

Xdut vdd vss inp inn refp refn ck q qb comparator
Cq q vss 20f
Cqb qb vss 20f

.control
set num_threads=1
save v(q) v(qb) v(ck)

* coarse ramp over +-60 mV, strobe k samples rstart + (k-3)*rstep
tran 20p $&tcoarse
meas tran tq_coarse when v(q)=$&vhalf rise=1 td=$&tfirst
if tq_coarse > 3*tper
  let coarse_trip = cstart + cstep*(floor(tq_coarse/tper) - 3)
else
  echo "error: Q did not rise inside the coarse ramp"
  quit
end

* fine ramp through the last coarse step, starting two fine steps below it
let fine_start = coarse_trip - cstep - 2*fstep
set fine_start = "$&fine_start"
alterparam rstart = $fine_start
alterparam rstep = $&fstep
alterparam rcount = $&fcount
reset
tran 20p $&tfine
meas tran tq_fine when v(q)=$&vhalf rise=1 td=$&tfirst
if tq_fine > 3*tper
  let trip = $fine_start + fstep*(floor(tq_fine/tper) - 3)
  let offset_mv = (trip - vthr)*1e3
  print offset_mv
else
  echo "error: Q did not rise inside the fine ramp"
  quit
end

* decision time at 10 mV on either side of this sample's trip point
let middle = trip - fstep/2
alterparam selmode = 1
alterparam center = $&middle
reset
tran 20p $&tdecide
meas tran ck_third when v(ck)=$&vhalf rise=1 td=$&tthird
meas tran q_rise when v(q)=$&vhalf rise=1 td=$&tthird
meas tran ck_fourth when v(ck)=$&vhalf rise=1 td=$&tfourth
meas tran qb_rise when v(qb)=$&vhalf rise=1 td=$&tfourth
let t_up = q_rise - ck_third
let t_down = qb_rise - ck_fourth
if t_up > 0 & t_up < tper/2 & t_down > 0 & t_down < tper/2
  let tdecide_ns = 1e9*t_up
  if t_down > t_up
    let tdecide_ns = 1e9*t_down
  end
  print tdecide_ns
else
  echo "error: no clean decision at 10 mV overdrive"
end
.endc
.end
