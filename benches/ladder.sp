* ladder taps under comparator kickback
.include ../build/netlist/ladder.spice
.include ../build/netlist/comparator.spice

.param vcm=0.63 tper=100n single=1
.csparam vhalf={vdd/2}
.csparam tper={tper}

* supply and references through bond wires and pads, with on-chip decoupling
Vdd vdd_ext 0 {vdd}
Lvdd vdd_ext vdd_w 2.5n
Rvdd vdd_w vdd 1
Cvdd_pad vdd 0 400f
Lvss 0 vss_w 2.5n
Rvss vss_w vss 1
Cvss_pad vss 0 400f
Cdecap vdd vss 10p
Vrefp vrefp_ext 0 0.8
Lrefp vrefp_ext vrefp_w 2.5n
Rrefp vrefp_w vrefp 1
Crefp_pad vrefp 0 400f
Crefp_dec vrefp vss 20p
Vrefn vrefn_ext 0 0.4
Lrefn vrefn_ext vrefn_w 2.5n
Rrefn vrefn_w vrefn 1
Crefn_pad vrefn 0 400f
Crefn_dec vrefn vss 20p

Xladder vrefp vrefn vss t1 t2 t3 t4 t5 t6 t7 ladder

* strobes: group a on P1B (stages 1 3 5 and flash), group b on P2B (stages 2 4 6)
* single=1 strobes group a once and holds group b in reset
Vcka cka_src 0 pulse(0 {vdd} {tper/2-50p} 100p 100p {tper/2+1n-100p+single*tper} {tper*(1+single*10)})
Rcka cka_src cka 50
Vckb ckb_src 0 pulse(0 {vdd*(1-single)} {tper-50p} 100p 100p {tper/2+1n-100p} {tper})
Rckb ckb_src ckb 50

* residues, one per stage and the flash, through 25 Ohm
Vr1 r1p_src r1n_src 0.05
Vcm1 r1n_src 0 {vcm-0.025}
Vr2 r2p_src r2n_src -0.05
Vcm2 r2n_src 0 {vcm+0.025}
Vr3 r3p_src r3n_src -0.15
Vcm3 r3n_src 0 {vcm+0.075}
Vr4 r4p_src r4n_src 0.15
Vcm4 r4n_src 0 {vcm-0.075}
Vr5 r5p_src r5n_src 0.25
Vcm5 r5n_src 0 {vcm-0.125}
Vr6 r6p_src r6n_src -0.3
Vcm6 r6n_src 0 {vcm+0.15}
Vrf rfp_src rfn_src 0.1
Vcmf rfn_src 0 {vcm-0.05}
R1p r1p_src r1p 25
R1n r1n_src r1n 25
R2p r2p_src r2p 25
R2n r2n_src r2n 25
R3p r3p_src r3p 25
R3n r3n_src r3n 25
R4p r4p_src r4p 25
R4n r4n_src r4n 25
R5p r5p_src r5p 25
R5n r5n_src r5n 25
R6p r6p_src r6p 25
R6n r6n_src r6n 25
Rfp rfp_src rfp 25
Rfn rfn_src rfn 25

* stage comparators: high on T5 T3, low on T3 T5
X1h vdd vss r1p r1n t5 t3 cka q1h qb1h comparator
X1l vdd vss r1p r1n t3 t5 cka q1l qb1l comparator
X3h vdd vss r3p r3n t5 t3 cka q3h qb3h comparator
X3l vdd vss r3p r3n t3 t5 cka q3l qb3l comparator
X5h vdd vss r5p r5n t5 t3 cka q5h qb5h comparator
X5l vdd vss r5p r5n t3 t5 cka q5l qb5l comparator
X2h vdd vss r2p r2n t5 t3 ckb q2h qb2h comparator
X2l vdd vss r2p r2n t3 t5 ckb q2l qb2l comparator
X4h vdd vss r4p r4n t5 t3 ckb q4h qb4h comparator
X4l vdd vss r4p r4n t3 t5 ckb q4l qb4l comparator
X6h vdd vss r6p r6n t5 t3 ckb q6h qb6h comparator
X6l vdd vss r6p r6n t3 t5 ckb q6l qb6l comparator

* flash comparators
Xf2 vdd vss rfp rfn t6 t2 cka qf2 qbf2 comparator
Xf1 vdd vss rfp rfn t4 t4 cka qf1 qbf1 comparator
Xf0 vdd vss rfp rfn t2 t6 cka qf0 qbf0 comparator

.control
set num_threads=1
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(vrefp) v(vrefn) vrefp#branch

* one strobe of group a: static taps, kick, and recovery of T5 - T3 to 0.5 mV
let tk = tper/2
let tpre = tk - 1n
tran 50p 160n
meas tran ladder_current find i(Vrefp) at=$&tpre
let ladder_ua = -ladder_current*1e6
print ladder_ua
meas tran top find v(vrefp) at=$&tpre
meas tran bottom find v(vrefn) at=$&tpre
meas tran tap1 find v(t1) at=$&tpre
meas tran tap2 find v(t2) at=$&tpre
meas tran tap3 find v(t3) at=$&tpre
meas tran tap4 find v(t4) at=$&tpre
meas tran tap5 find v(t5) at=$&tpre
meas tran tap6 find v(t6) at=$&tpre
meas tran tap7 find v(t7) at=$&tpre
let step = (top - bottom)/8
let tap_error_mv = 0
foreach k 1 2 3 4 5 6 7
  let error = 1e3*abs(tap$k - bottom - $k*step)
  if error > tap_error_mv
    let tap_error_mv = error
  end
end
print tap_error_mv

meas tran t5_dip min v(t5) from=$&tk to=120n
meas tran t3_dip min v(t3) from=$&tk to=120n
let kick_mv = 1e3*(tap5 - t5_dip)
if tap3 - t3_dip > tap5 - t5_dip
  let kick_mv = 1e3*(tap3 - t3_dip)
end
print kick_mv
let step_error = abs(v(t5) - v(t3) - tap5 + tap3)
meas tran t_back when step_error=0.5m fall=last
let recover_ns = (t_back - tk)*1e9
print recover_ns
meas tran t5_at_100 find v(t5) at=100n
meas tran t5_at_140 find v(t5) at=140n
let tap_tau_ns = 40/ln((tap5 - t5_at_100)/(tap5 - t5_at_140))
print tap_tau_ns

* both groups at 10 MHz: stage threshold and tap common mode just before each strobe
alterparam single = 0
reset
tran 50p 410n
let ts_a = 3.5*tper - 0.2n
let ts_b = 4*tper - 0.2n
meas tran t5_a find v(t5) at=$&ts_a
meas tran t3_a find v(t3) at=$&ts_a
meas tran t5_b find v(t5) at=$&ts_b
meas tran t3_b find v(t3) at=$&ts_b
let threshold_error_mv = 1e3*(t5_a - t3_a - 0.1)
if abs(t5_b - t3_b - 0.1) > abs(t5_a - t3_a - 0.1)
  let threshold_error_mv = 1e3*(t5_b - t3_b - 0.1)
end
print threshold_error_mv
let tap_cm_mv = 1e3*((t5_a + t3_a)/2 - 0.6)
if abs((t5_b + t3_b)/2 - 0.6) > abs((t5_a + t3_a)/2 - 0.6)
  let tap_cm_mv = 1e3*((t5_b + t3_b)/2 - 0.6)
end
print tap_cm_mv
.endc
.end
