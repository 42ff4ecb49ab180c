pipe8 ota: loop gain, DC gain and CMFB margin of the shared OTA on the stage-pair load

.include ../build/netlist/ota_dual.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/mdac.spice
.include ../build/netlist/comparator.spice

* The deck holds two copies that share only the ideal sources. The clocked copy
* runs the real cmfb cell and gives the operating point under switching. The .ac
* copy holds every switch in one phase and carries the one idealisation: its
* CMFB refresh branches become their switched-capacitor resistance.

.subckt bondwire source pin
rwire source wire 1
lwire wire pin 2.5n
cpad pin 0 400f
.ends bondwire

* supplies and references
vsupply vdd_src 0 {vdd}
vsupplyac vddac_src 0 {vdd}
vground vss_src 0 0
vrefp vrefp_src 0 0.8
vrefn vrefn_src 0 0.4
vcommon vcm_src 0 0.6
xwirevdd vdd_src vdd bondwire
xwirevss vss_src vss bondwire
xwirevddac vddac_src vddac bondwire
xwirevssac vss_src vssac bondwire
xwirevrefp vrefp_src vrefp bondwire
xwirevrefn vrefn_src vrefn bondwire
xwirevcm vcm_src vcm bondwire
xwirevrefpac vrefp_src vrefpac bondwire
xwirevrefnac vrefn_src vrefnac bondwire
xwirevcmac vcm_src vcmac bondwire

*** clocked copy

* non-overlapping phases at 10 MHz through 50 Ohm, 1 ns apart
.param period=100n
vck1 ck1_src 0 pulse(0 {vdd} 0.5n 100p 100p 48.9n {period})
vck2 ck2_src 0 pulse(0 {vdd} 50.5n 100p 100p 48.9n {period})
vck1b ck1b_src 0 pulse({vdd} 0 0.5n 100p 100p 48.9n {period})
vck2b ck2b_src 0 pulse({vdd} 0 50.5n 100p 100p 48.9n {period})
vck1e ck1e_src 0 pulse(0 {vdd} 0.5n 100p 100p 48.4n {period})
vck2e ck2e_src 0 pulse(0 {vdd} 50.5n 100p 100p 48.4n {period})
rck1 ck1_src p1 50
rck2 ck2_src p2 50
rck1b ck1b_src p1b 50
rck2b ck2b_src p2b 50
rck1e ck1e_src p1e 50
rck2e ck2e_src p2e 50

xbias vdd vss vbn vbnc vbpc vbp vcmi vocm bias
xdecouple vcmi vss cap_cmim w=25.8u l=25.8u m=6
xota vdd vss asumn asump bsumn bsump outp outn p2 p1 vbn vbnc vbpc vctrl ota_dual
xcmfb vdd vss outp outn vctrl vocm vbp p1 p1b p2 p2b cmfb

* VCTRL has no DC path. It is held at the .ac copy's operating point for the first
* period, so both refresh sets hold their charge before it is released.
vinit init 0 0.8
vrelease release 0 pwl(0 1 100n 1 100.1n 0)
sinit init vctrl release 0 swinit
.model swinit sw vt=0.5 vh=0.01 ron=100 roff=1e14

* stage load with ideal switches: stage a flips Cf onto the output in P2,
* stage b samples the output in P2 and amplifies in P1 with Cf hard-wired,
* the next pair samples the output in P1
.model swload sw vt=0.6 vh=0.01 ron=500 roff=1e13
cfap asump fap 200f
cfan asumn fan 200f
sfap fap outp p2 0 swload
sfan fan outn p2 0 swload
sfap2 fap vcm p1 0 swload
sfan2 fan vcm p1 0 swload
csap asump vcm 200f
csan asumn vcm 200f
cpap asump 0 50f
cpan asumn 0 50f
srap asump vcmi p1e 0 swload
sran asumn vcmi p1e 0 swload
cfbp outp bsump 200f
cfbn outn bsumn 200f
cbsp bsp bsump 200f
cbsn bsn bsumn 200f
sbp outp bsp p2 0 swload
sbn outn bsn p2 0 swload
sbp2 bsp vcm p1 0 swload
sbn2 bsn vcm p1 0 swload
cpbp bsump 0 50f
cpbn bsumn 0 50f
srbp bsump vcmi p2e 0 swload
srbn bsumn vcmi p2e 0 swload
snp outp nsp p1 0 swload
snn outn nsn p1 0 swload
cnp nsp vcmi 400f
cnn nsn vcmi 400f
* two comparator inputs, wiring and drains
xcompp outp vss cparasitic c=30f
xcompn outn vss cparasitic c=30f
xwirep outp vss cparasitic c=150f
xwiren outn vss cparasitic c=150f

*** .ac copy: sel = 1 holds P2 (pair A amplifies), sel = 0 holds P1 (pair B)
vsel sel 0 1
bhp2 hp2 0 v='{vdd}*v(sel)'
bhp2b hp2b 0 v='{vdd}*(1-v(sel))'
bhp1 hp1 0 v='{vdd}*(1-v(sel))'
bhp1b hp1b 0 v='{vdd}*v(sel)'
* bootstrapped switches stand in as NMOS devices with a gate held at VDD + 0.6 V
bhs2 hs2 0 v='({vdd}+0.6)*v(sel)'
bhs1 hs1 0 v='({vdd}+0.6)*(1-v(sel))'

xbiasac vddac vssac vbnac vbncac vbpcac vbpac vcmiac vocmac bias
xdecoupleac vcmiac vssac cap_cmim w=25.8u l=25.8u m=6
xotaac vddac vssac gan gap gbn gbp outpac outnac hp2 hp1 vbnac vbncac vbpcac vctrlac ota_dual

* differential loop probes between each summing node and its OTA input
vpap gap asump_ac dc 0 ac 0
vpan gan asumn_ac dc 0 ac 0
vpbp gbp bsump_ac dc 0 ac 0
vpbn gbn bsumn_ac dc 0 ac 0
ipap 0 gap dc 0 ac 0
ipan 0 gan dc 0 ac 0
ipbp 0 gbp dc 0 ac 0
ipbn 0 gbn dc 0 ac 0

* The summing nodes float in amplification. 1 GOhm to VCMI sets their DC level
* and moves the loop gain below 1 kHz only.
rdap asump_ac vcmiac 1g
rdan asumn_ac vcmiac 1g
rdbp bsump_ac vcmiac 1g
rdbn bsumn_ac vcmiac 1g

* stage a, D = 0 in P2: half A to VREFP, half B to VREFN
xmdacaac vddac vssac asump_ac asumn_ac aabap aabbp aabfp aaban aabbn aabfn vrefpac vrefnac vcmiac
+ hp1 hp1b hp2b 0 vddac hp2 hp2b 0 vddac hp2 mdac
xsafp outpac hs2 aabfp vssac sg13_lv_nmos w=8u l=0.13u ng=4
xsafn outnac hs2 aabfn vssac sg13_lv_nmos w=8u l=0.13u ng=4
xsaap aabap hs1 vcmac vssac sg13_lv_nmos w=4u l=0.13u ng=2
xsabp aabbp hs1 vcmac vssac sg13_lv_nmos w=4u l=0.13u ng=2
xsaip aabfp hs1 vcmac vssac sg13_lv_nmos w=8u l=0.13u ng=4
xsaan aaban hs1 vcmac vssac sg13_lv_nmos w=4u l=0.13u ng=2
xsabn aabbn hs1 vcmac vssac sg13_lv_nmos w=4u l=0.13u ng=2
xsain aabfn hs1 vcmac vssac sg13_lv_nmos w=8u l=0.13u ng=4
* stage b: Cs samples the output in P2, D = 0 in P1, Cf hard-wired
xmdacbac vddac vssac bsump_ac bsumn_ac abbap abbbp outpac abban abbbn outnac vrefpac vrefnac vcmiac
+ hp2 hp2b hp1b 0 vddac hp1 hp1b 0 vddac hp1 mdac
xsbap outpac hs2 abbap vssac sg13_lv_nmos w=4u l=0.13u ng=2
xsbbp outpac hs2 abbbp vssac sg13_lv_nmos w=4u l=0.13u ng=2
xsban outnac hs2 abban vssac sg13_lv_nmos w=4u l=0.13u ng=2
xsbbn outnac hs2 abbbn vssac sg13_lv_nmos w=4u l=0.13u ng=2
* next pair's stage a samples the output in P1
xmdacnac vddac vssac ansump ansumn anbap anbbp anbfp anban anbbn anbfn vrefpac vrefnac vcmiac
+ hp1 hp1b vddac 0 vddac 0 vddac 0 vddac 0 mdac
xsnap outpac hs1 anbap vssac sg13_lv_nmos w=4u l=0.13u ng=2
xsnbp outpac hs1 anbbp vssac sg13_lv_nmos w=4u l=0.13u ng=2
xsnfp outpac hs1 anbfp vssac sg13_lv_nmos w=8u l=0.13u ng=4
xsnan outnac hs1 anban vssac sg13_lv_nmos w=4u l=0.13u ng=2
xsnbn outnac hs1 anbbn vssac sg13_lv_nmos w=4u l=0.13u ng=2
xsnfn outnac hs1 anbfn vssac sg13_lv_nmos w=8u l=0.13u ng=4
* two comparators in reset, as in either amplification phase, at the stage thresholds
vthp vthp 0 0.65
vthn vthn 0 0.55
xacomph vddac vssac outpac outnac vthp vthn vssac acqh acqhb comparator
xacompl vddac vssac outpac outnac vthn vthp vssac acql acqlb comparator
* wiring and drains
xawirep outpac vssac cparasitic c=150f
xawiren outnac vssac cparasitic c=150f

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

* floating bootstrap and refresh plates of the clocked copy need a DC path for its operating point
.option rshunt=1e12

.control
set num_threads=1
save v(outpac) v(outnac) v(vocmac) v(vctrlac) v(vctrlcm) v(gap) v(gan) v(gbp) v(gbn) v(vddac_src)
+ v(asump_ac) v(asumn_ac) v(bsump_ac) v(bsumn_ac) vpap#branch vpan#branch vpbp#branch vpbn#branch vpcm#branch
+ v(outp) v(outn) v(vocm) v(vctrl)
set failed = 0

* operating points of the .ac copy, clocked copy unpowered
alter vsupply dc = 0
alter vsel dc = 1
op
let value = v(vddac_src)
set supply = "$&value"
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

* clocked copy, .ac copy unpowered; periods 3 to 5 are read
alter vinit dc = $vctrl_a_op
alter vsupply dc = $supply
alter vsupplyac dc = 0
tran 0.2n 0.5u
let common = (v(outp) + v(outn))/2 - v(vocm)
let cm_a_tr = 0
let cm_b_tr = 0
let vctrl_a_tr = 0
let vctrl_b_tr = 0
let cycle = 0
repeat 3
  let start = 0.2u + cycle*100n
  let a1 = start + 94n
  let a2 = start + 99n
  let b1 = start + 44n
  let b2 = start + 49n
  let ea = 999
  let eb = 999
  let ca = 999
  let cb = 999
  meas tran ea avg common from=$&a1 to=$&a2
  meas tran eb avg common from=$&b1 to=$&b2
  meas tran ca find v(vctrl) at=$&a2
  meas tran cb find v(vctrl) at=$&b2
  if ea > 900 | eb > 900 | ca > 900 | cb > 900
    set failed = 1
  end
  let cm_a_tr = cm_a_tr + ea/3
  let cm_b_tr = cm_b_tr + eb/3
  let vctrl_a_tr = vctrl_a_tr + ca/3
  let vctrl_b_tr = vctrl_b_tr + cb/3
  let cycle = cycle + 1
end
alter vsupply dc = 0
alter vsupplyac dc = $supply

* agreement: output common mode averaged over both phases, VCTRL at the end of each phase
let error = 1000*abs((cm_a_tr + cm_b_tr)/2 - ($cm_a_op + $cm_b_op)/2)
let other = 1000*abs(vctrl_a_tr - $vctrl_a_op)
if other > error
  let error = other
end
let other = 1000*abs(vctrl_b_tr - $vctrl_b_op)
if other > error
  let error = other
end
set op_error_mv = "$&error"
let value = 1000*cm_a_tr
set cm_a_mv = "$&value"
let value = 1000*cm_b_tr
set cm_b_mv = "$&value"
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

* a failed step voids every locked figure
if $failed > 0
  set gain_a_db = 0
  set gain_b_db = 0
  set pm_a_deg = 0
  set pm_b_deg = 0
  set cm_pm_deg = 0
end
echo "gain_a_db = $gain_a_db"
echo "gain_b_db = $gain_b_db"
echo "pm_a_deg = $pm_a_deg"
echo "pm_b_deg = $pm_b_deg"
echo "cm_pm_deg = $cm_pm_deg"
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
