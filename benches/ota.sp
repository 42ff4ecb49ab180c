pipe8 ota: loop gain, DC gain and CMFB margin of the shared OTA on the stage-pair load

.include ../spice/stage_pair.spice
.include ../spice/flash2.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ladder.spice
.include ../spice/decoupling.spice

* Two copies share the supplies, references and ladder. The clocked copy is the
* real stage pair with its next stage and gives the operating point under
* switching. The .ac copy holds every switch in one phase and carries the one
* idealisation: its CMFB refresh branches become their switched-capacitor resistance.
* Only one copy is in the circuit at a time. The deck is read with clocked = 1 for the
* transient and read again with clocked = 0 for the operating points and .ac runs: the
* clocked copy's floating bootstrap plates stop the operating point, and the .ac copy
* would only cost time in the transient.

* reltol=1e-3 with the default trtol, as in the other stage-pair benches
.option reltol=1e-3
.param ramp=200n clocked=1
.include supplies.inc

xladder vrefp vrefn vssa t1 t2 t3 t4 t5 t6 t7 ladder
xdecoupling vdda vssa vddd vssd vrefp vrefn vcm decoupling

.if (clocked == 1)

*** clocked copy

* clock from the end of the supply ramp
vclk clk_src 0 pulse(0 {vdd} 225n 100p 100p 49.9n 100n)
rclk clk_src clk 50
vinp inp_src 0 pwl(0 0 {ramp} 0.6)
vinn inn_src 0 pwl(0 0 {ramp} 0.6)
rinp inp_src inp 25
rinn inn_src inn 25

xclock vddd vssd clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
xbias vdda vssa vbn vbnc vbpc vbp vcmi vocm bias
xdeccmi vcmi vssa cap_cmim w=25.8u l=25.8u m=6
xpair vdda vssa inp inn outp outn vrefp vrefn vcmi vocm t5 t3 vbn vbnc vbpc vbp
+ p1 p1b p1e p1eb p2 p2b p2e p2eb ah al bh bl stage_pair
xnext vdda vssa outp outn vrefp vrefn vcmi t2 t4 t6 p1 p1b p1e p1eb p2 p2b f2 f1 f0 flash2

.else

*** .ac copy: sel = 1 holds P2 (pair A amplifies), sel = 0 holds P1 (pair B)
vsel sel 0 1
bhp2 hp2 0 v='{vdd}*v(sel)'
bhp2b hp2b 0 v='{vdd}*(1-v(sel))'
bhp1 hp1 0 v='{vdd}*(1-v(sel))'
bhp1b hp1b 0 v='{vdd}*v(sel)'
* bootstrapped switches stand in as NMOS devices with a gate held at VDD + 0.6 V
bhs2 hs2 0 v='({vdd}+0.6)*v(sel)'
bhs1 hs1 0 v='({vdd}+0.6)*(1-v(sel))'

xbiasac vdda vssa vbnac vbncac vbpcac vbpac vcmiac vocmac bias
xdecoupleac vcmiac vssa cap_cmim w=25.8u l=25.8u m=6
xotaac vdda vssa gan gap gbn gbp outpac outnac hp2 hp1 vbnac vbncac vbpcac vctrlac ota_dual

* differential loop probes between each summing node and its OTA input
vpap gap asump_ac dc 0 ac 0
vpan gan asumn_ac dc 0 ac 0
vpbp gbp bsump_ac dc 0 ac 0
vpbn gbn bsumn_ac dc 0 ac 0
ipap 0 gap dc 0 ac 0
ipan 0 gan dc 0 ac 0
ipbp 0 gbp dc 0 ac 0
ipbn 0 gbn dc 0 ac 0

* The summing nodes float in amplification. A 1 GH inductor to VCMI sets their DC
* level and moves the loop gain below 10 Hz only. A 1 GOhm resistor did the same at
* 27 C, but at 105 C the reset switches' leakage lifted the inputs by up to 0.2 V
* through it and took the stack's headroom.
ldap asump_ac vcmiac 1g
ldan asumn_ac vcmiac 1g
ldbp bsump_ac vcmiac 1g
ldbn bsumn_ac vcmiac 1g

* stage a, D = 0 in P2: half A to VREFP, half B to VREFN
xmdacaac vdda vssa asump_ac asumn_ac aabap aabbp aabfp aaban aabbn aabfn vrefp vrefn vcmiac
+ hp1 hp1b hp2b vssa vdda hp2 hp2b vssa vdda hp2 mdac
xsafp outpac hs2 aabfp vssa sg13_lv_nmos w=8u l=0.13u ng=4
xsafn outnac hs2 aabfn vssa sg13_lv_nmos w=8u l=0.13u ng=4
xsaap aabap hs1 vcm vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsabp aabbp hs1 vcm vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsaip aabfp hs1 vcm vssa sg13_lv_nmos w=8u l=0.13u ng=4
xsaan aaban hs1 vcm vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsabn aabbn hs1 vcm vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsain aabfn hs1 vcm vssa sg13_lv_nmos w=8u l=0.13u ng=4
* stage b: Cs samples the output in P2, D = 0 in P1, Cf hard-wired
xmdacbac vdda vssa bsump_ac bsumn_ac abbap abbbp outpac abban abbbn outnac vrefp vrefn vcmiac
+ hp2 hp2b hp1b vssa vdda hp1 hp1b vssa vdda hp1 mdac
xsbap outpac hs2 abbap vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsbbp outpac hs2 abbbp vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsban outnac hs2 abban vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsbbn outnac hs2 abbbn vssa sg13_lv_nmos w=4u l=0.13u ng=2

* The next pair's stage a samples the output in P1. In P2 its plates park on the
* references as the flash's dummy load does, and its summing nodes and Cf plates
* get 1 GOhm to VCMI: left floating, they stopped the operating point at tt.
xmdacnac vdda vssa ansump ansumn anbap anbbp anbfp anban anbbn anbfn vrefp vrefn vcmiac
+ hp1 hp1b hp2b vssa vdda hp2 vdda hp2 hp2b vssa mdac
rnsp ansump vcmiac 1g
rnsn ansumn vcmiac 1g
rnfp anbfp vcmiac 1g
rnfn anbfn vcmiac 1g
xsnap outpac hs1 anbap vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsnbp outpac hs1 anbbp vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsnfp outpac hs1 anbfp vssa sg13_lv_nmos w=8u l=0.13u ng=4
xsnan outnac hs1 anban vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsnbn outnac hs1 anbbn vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsnfn outnac hs1 anbfn vssa sg13_lv_nmos w=8u l=0.13u ng=4

* two comparators in reset, as in either amplification phase
xacomph vdda vssa outpac outnac t5 t3 vssa acqh acqhb comparator
xacompl vdda vssa outpac outnac t3 t5 vssa acql acqlb comparator
* output wiring of the stage pair
xawirep outpac vssa cparasitic c=50f
xawiren outnac vssa cparasitic c=50f

* CMFB of the .ac copy: the sense capacitors and the refresh set on the outputs
* are capacitors of the cmfb cell's size (30 fF). Each of the four refresh
* branches moves Cr (Vcm - VCTRL - VOCM + VBP) once a period, which is the
* conductance f Cr with f = 10 MHz. Only the output common mode enters it: the
* differential part of a refresh is a step at the start of each phase, not a
* load while the stage settles.
xacsp outpac vctrlcm cap_cmim w=4.5u l=4.5u
xacsn outnac vctrlcm cap_cmim w=4.5u l=4.5u
xacrp outpac vctrlcm cap_cmim w=4.5u l=4.5u
xacrn outnac vctrlcm cap_cmim w=4.5u l=4.5u
.param gref={10e6*30e-15}
brefp outpac 0 i='2*gref*((v(outpac)+v(outnac))/2 - v(vctrlcm) - v(vocmac) + v(vbpac))'
brefn outnac 0 i='2*gref*((v(outpac)+v(outnac))/2 - v(vctrlcm) - v(vocmac) + v(vbpac))'
brefc 0 vctrlcm i='4*gref*((v(outpac)+v(outnac))/2 - v(vctrlcm) - v(vocmac) + v(vbpac))'

* common-mode loop probe between the CMFB and the load gates
vpcm vctrlac vctrlcm dc 0 ac 0
ipcm 0 vctrlac dc 0 ac 0

* The idle pair's booster nodes float, and at ss_cold gmin stepping found no
* operating point without a path for them.
.option rshunt=1e12
.endif

.control
set num_threads=1
set failed = 0
save v(outp) v(outn) v(vocm) v(xpair.vctrl)

* Clocked copy from the supply ramp. The CMFB warms up over the first microsecond,
* and the last three periods are read at the end of each phase (P2 ends 25 ns and
* P1 75 ns into a period).
tran 0.5n 1.3u uic
let last = time[length(time)-1]
if last < 1.299u
  echo "error: the clocked copy stopped at $&last s"
  set failed = 1
end
let common = (v(outp) + v(outn))/2 - v(vocm)
let cm_a_tr = 0
let cm_b_tr = 0
let vctrl_a_tr = 0
let vctrl_b_tr = 0
let cycle = 0
repeat 3
  let start = 1u + cycle*100n
  let a1 = start + 20n
  let a2 = start + 24n
  let b1 = start + 70n
  let b2 = start + 74n
  let ea = 999
  let eb = 999
  let ca = 999
  let cb = 999
  meas tran ea avg common from=$&a1 to=$&a2
  meas tran eb avg common from=$&b1 to=$&b2
  meas tran ca find v(xpair.vctrl) at=$&a2
  meas tran cb find v(xpair.vctrl) at=$&b2
  if ea > 900 | eb > 900 | ca > 900 | cb > 900
    set failed = 1
  end
  let cm_a_tr = cm_a_tr + ea/3
  let cm_b_tr = cm_b_tr + eb/3
  let vctrl_a_tr = vctrl_a_tr + ca/3
  let vctrl_b_tr = vctrl_b_tr + cb/3
  let cycle = cycle + 1
end
let value = 1000*cm_a_tr
set cm_a_mv = "$&value"
let value = 1000*cm_b_tr
set cm_b_mv = "$&value"
set vctrl_a_tr = "$&vctrl_a_tr"
set vctrl_b_tr = "$&vctrl_b_tr"
set cm_a_tr = "$&cm_a_tr"
set cm_b_tr = "$&cm_b_tr"

* the .ac copy, with the supply pins at their final levels
alterparam clocked=0
reset
save v(outpac) v(outnac) v(vocmac) v(vctrlac) v(vctrlcm) v(gap) v(gan) v(gbp) v(gbn)
+ v(asump_ac) v(asumn_ac) v(bsump_ac) v(bsumn_ac) vpap#branch vpan#branch vpbp#branch vpbn#branch vpcm#branch
let coeffs = @vvdda[pwl]
let final = coeffs[length(coeffs)-1]
alter vvdda dc = $&final
let coeffs = @vvddd[pwl]
let final = coeffs[length(coeffs)-1]
alter vvddd dc = $&final
let coeffs = @vvrefp[pwl]
let final = coeffs[length(coeffs)-1]
alter vvrefp dc = $&final
let coeffs = @vvrefn[pwl]
let final = coeffs[length(coeffs)-1]
alter vvrefn dc = $&final
let coeffs = @vvcm[pwl]
let final = coeffs[length(coeffs)-1]
alter vvcm dc = $&final
alter vsel dc = 1
op
let value = (v(outpac) + v(outnac))/2 - v(vocmac)
set cm_a_op = "$&value"
let value = v(vctrlac)
set vctrl_a_op = "$&value"
alter vsel dc = 0
op
let value = (v(outpac) + v(outnac))/2 - v(vocmac)
set cm_b_op = "$&value"
let value = v(vctrlac)
set vctrl_b_op = "$&value"
if abs($cm_a_op) > 0.05 | abs($cm_b_op) > 0.05
  echo "error: the .ac copy has no valid operating point"
  set failed = 1
end

* agreement: output common mode averaged over both phases, VCTRL at the end of each phase
let error = 1000*abs(($cm_a_tr + $cm_b_tr)/2 - ($cm_a_op + $cm_b_op)/2)
let other = 1000*abs($vctrl_a_tr - $vctrl_a_op)
if other > error
  let error = other
end
let other = 1000*abs($vctrl_b_tr - $vctrl_b_op)
if other > error
  let error = other
end
set op_error_mv = "$&error"
if error > 5
  echo "error: the idealised refresh misses the clocked operating point by more than 5 mV"
  set failed = 1
end

* pair A: loop gain by voltage and current injection at its inputs
alter vsel dc = 1
alter @vpap[acmag] = 0.5
alter @vpan[acmag] = -0.5
ac dec 10 10 2g
let tv = -(v(asump_ac) - v(asumn_ac))/(v(gap) - v(gan))
let gain = db((v(outpac) - v(outnac))/(v(gan) - v(gap)))
set vplot = $curplot
let gdc = 0
meas ac gdc find gain at=100
set gain_a_db = "$&gdc"
alter @vpap[acmag] = 0
alter @vpan[acmag] = 0
alter @ipap[acmag] = 0.5
alter @ipan[acmag] = -0.5
ac dec 10 10 2g
alter @ipap[acmag] = 0
alter @ipan[acmag] = 0
let injected = vpap#branch - vpan#branch
let ti = injected/(1 - injected)
let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
* loop gain of pair A for the datasheet plot (make datasheet-plots)
set wr_singlescale
wrdata loop_a.txt loopmag loopphase
let ugf = 0
let phase = -180
meas ac ugf when loopmag=1 fall=1
meas ac phase find loopphase at=ugf
let value = 180 + phase
set pm_a_deg = "$&value"
let value = ugf/1e6
set ugf_a_mhz = "$&value"
if $gain_a_db = 0 | ugf = 0
  set failed = 1
end

* pair A: gain with the outputs at +-0.2 V per side, found by secant steps
let value = -0.4/10^($gain_a_db/20)
set step0 = 0
set vod0 = 0
set step1 = "$&value"
repeat 3
  alter vpap dc = $step1
  op
  let value = v(outpac) - v(outnac)
  set vod1 = "$&value"
  let value = $step1 + (0.4 - $vod1)*($step1 - $step0)/($vod1 - $vod0)
  set step0 = $step1
  set vod0 = $vod1
  set step1 = "$&value"
end
alter vpap dc = $step1
op
let value = v(outpac) - v(outnac)
set vod1 = "$&value"
alter @vpap[acmag] = 0.5
alter @vpan[acmag] = -0.5
ac lin 1 100 100
let gain = db((v(outpac) - v(outnac))/(v(gan) - v(gap)))
let value = gain
if abs($vod1 - 0.4) > 0.005
  let value = 0
end
set gain_a_swing_db = "$&value"
alter vpap dc = 0
alter @vpap[acmag] = 0
alter @vpan[acmag] = 0

* common-mode loop with pair A active
alter @vpcm[acmag] = 1
ac dec 10 10 2g
let tv = -v(vctrlcm)/v(vctrlac)
set vplot = $curplot
alter @vpcm[acmag] = 0
alter @ipcm[acmag] = 1
ac dec 10 10 2g
alter @ipcm[acmag] = 0
let ti = vpcm#branch/(1 - vpcm#branch)
let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
let ugf = 0
let phase = -180
meas ac ugf when loopmag=1 fall=1
meas ac phase find loopphase at=ugf
let value = 180 + phase
set cm_pm_a = "$&value"
let value = ugf/1e6
set cm_ugf_a_mhz = "$&value"
if ugf = 0
  set failed = 1
end

* pair B: loop gain by voltage and current injection at its inputs
alter vsel dc = 0
alter @vpbp[acmag] = 0.5
alter @vpbn[acmag] = -0.5
ac dec 10 10 2g
let tv = -(v(bsump_ac) - v(bsumn_ac))/(v(gbp) - v(gbn))
let gain = db((v(outpac) - v(outnac))/(v(gbn) - v(gbp)))
set vplot = $curplot
let gdc = 0
meas ac gdc find gain at=100
set gain_b_db = "$&gdc"
alter @vpbp[acmag] = 0
alter @vpbn[acmag] = 0
alter @ipbp[acmag] = 0.5
alter @ipbn[acmag] = -0.5
ac dec 10 10 2g
alter @ipbp[acmag] = 0
alter @ipbn[acmag] = 0
let injected = vpbp#branch - vpbn#branch
let ti = injected/(1 - injected)
let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
let ugf = 0
let phase = -180
meas ac ugf when loopmag=1 fall=1
meas ac phase find loopphase at=ugf
let value = 180 + phase
set pm_b_deg = "$&value"
let value = ugf/1e6
set ugf_b_mhz = "$&value"
if $gain_b_db = 0 | ugf = 0
  set failed = 1
end

* pair B: gain with the outputs at +-0.2 V per side
let value = -0.4/10^($gain_b_db/20)
set step0 = 0
set vod0 = 0
set step1 = "$&value"
repeat 3
  alter vpbp dc = $step1
  op
  let value = v(outpac) - v(outnac)
  set vod1 = "$&value"
  let value = $step1 + (0.4 - $vod1)*($step1 - $step0)/($vod1 - $vod0)
  set step0 = $step1
  set vod0 = $vod1
  set step1 = "$&value"
end
alter vpbp dc = $step1
op
let value = v(outpac) - v(outnac)
set vod1 = "$&value"
alter @vpbp[acmag] = 0.5
alter @vpbn[acmag] = -0.5
ac lin 1 100 100
let gain = db((v(outpac) - v(outnac))/(v(gbn) - v(gbp)))
let value = gain
if abs($vod1 - 0.4) > 0.005
  let value = 0
end
set gain_b_swing_db = "$&value"
alter vpbp dc = 0
alter @vpbp[acmag] = 0
alter @vpbn[acmag] = 0

* common-mode loop with pair B active
alter @vpcm[acmag] = 1
ac dec 10 10 2g
let tv = -v(vctrlcm)/v(vctrlac)
set vplot = $curplot
alter @vpcm[acmag] = 0
alter @ipcm[acmag] = 1
ac dec 10 10 2g
alter @ipcm[acmag] = 0
let ti = vpcm#branch/(1 - vpcm#branch)
let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
let ugf = 0
let phase = -180
meas ac ugf when loopmag=1 fall=1
meas ac phase find loopphase at=ugf
let value = 180 + phase
set cm_pm_b = "$&value"
if ugf = 0
  set failed = 1
end

set cm_pm_deg = $cm_pm_a
if $cm_pm_b < $cm_pm_a
  set cm_pm_deg = $cm_pm_b
end

* A failed step or an operating point that misses the clocked one withholds the
* locked figures, so their rows have no value. They are still printed under other names.
if $failed > 0
  echo "withheld_gain_a_db = $gain_a_db"
  echo "withheld_gain_b_db = $gain_b_db"
  echo "withheld_pm_a_deg = $pm_a_deg"
  echo "withheld_pm_b_deg = $pm_b_deg"
  echo "withheld_cm_pm_deg = $cm_pm_deg"
else
  echo "gain_a_db = $gain_a_db"
  echo "gain_b_db = $gain_b_db"
  echo "pm_a_deg = $pm_a_deg"
  echo "pm_b_deg = $pm_b_deg"
  echo "cm_pm_deg = $cm_pm_deg"
end
echo "gain_a_swing_db = $gain_a_swing_db"
echo "gain_b_swing_db = $gain_b_swing_db"
echo "op_error_mv = $op_error_mv"
echo "ugf_a_mhz = $ugf_a_mhz"
echo "ugf_b_mhz = $ugf_b_mhz"
echo "cm_ugf_mhz = $cm_ugf_a_mhz"
echo "cm_a_mv = $cm_a_mv"
echo "cm_b_mv = $cm_b_mv"
.endc
.end
