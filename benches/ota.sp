pipe8 ota: loop gain, DC gain and CMFB margin of the shared OTA on the stage-pair load

.include ../build/netlist/ota_dual.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/mdac.spice
.include ../build/netlist/comparator.spice

* One OTA and bias run in two modes. Clocked (mode = 1), the phases drive an
* ideal-switch stage load and the real cmfb cell closes the common-mode loop;
* this gives the operating point under switching. Held (mode = 0), the OTA sees
* the stage-pair load built from the mdac and comparator cells, every switch sits
* in one phase (sel = 1 holds P2 with pair A amplifying, sel = 0 holds P1 with
* pair B), and the CMFB is the .ac model with the one idealisation: its refresh
* branches become their switched-capacitor resistance.

.subckt bondwire source pin
rwire source wire 1
lwire wire pin 2.5n
cpad pin 0 400f
.ends bondwire

* supplies and references
vsupply vdd_src 0 {vdd}
vground vss_src 0 0
vrefp vrefp_src 0 0.8
vrefn vrefn_src 0 0.4
vcommon vcm_src 0 0.6
xwirevdd vdd_src vdd bondwire
xwirevss vss_src vss bondwire
xwirevrefp vrefp_src vrefp bondwire
xwirevrefn vrefn_src vrefn bondwire
xwirevcm vcm_src vcm bondwire
vthp vthp 0 0.65
vthn vthn 0 0.55

* phases: 10 MHz, 100 ps edges, 1 ns apart, early copies 0.5 ns ahead
vmode mode 0 0
vsel sel 0 1
.param period=100n high=48.9n early=48.4n boost={vdd+0.6}
vck1 ck1 0 pulse(0 {vdd} 0.5n 100p 100p {high} {period})
vck2 ck2 0 pulse(0 {vdd} 50.5n 100p 100p {high} {period})
vck1e ck1e 0 pulse(0 {vdd} 0.5n 100p 100p {early} {period})
vck2e ck2e 0 pulse(0 {vdd} 50.5n 100p 100p {early} {period})
* OTA enables: clocked phases, or the held phase
ben1 en1_src 0 v='v(mode)*v(ck1) + (1-v(mode))*{vdd}*(1-v(sel))'
ben2 en2_src 0 v='v(mode)*v(ck2) + (1-v(mode))*{vdd}*v(sel)'
ren1 en1_src en1 50
ren2 en2_src en2 50
* held-load controls; clocked, the held load is switched off and its summing nodes reset
bh1 h1_src 0 v='{vdd}*(v(mode) + (1-v(mode))*(1-v(sel)))'
bh2 h2_src 0 v='{vdd}*(v(mode) + (1-v(mode))*v(sel))'
bd1 d1_src 0 v='{vdd}*(1-v(mode))*(1-v(sel))'
bd2 d2_src 0 v='{vdd}*(1-v(mode))*v(sel)'
bd1b d1b_src 0 v='{vdd} - v(d1_src)'
bd2b d2b_src 0 v='{vdd} - v(d2_src)'
bh1b h1b_src 0 v='{vdd} - v(h1_src)'
bh2b h2b_src 0 v='{vdd} - v(h2_src)'
* bootstrapped switches stand in as NMOS devices with a gate at VDD + 0.6 V
bs1 s1_src 0 v='{boost}*(1-v(mode))*(1-v(sel))'
bs2 s2_src 0 v='{boost}*(1-v(mode))*v(sel)'
rh1 h1_src h1 50
rh2 h2_src h2 50
rd1 d1_src d1 50
rd2 d2_src d2 50
rd1b d1b_src d1b 50
rd2b d2b_src d2b 50
rh1b h1b_src h1b 50
rh2b h2b_src h2b 50
rs1 s1_src s1 50
rs2 s2_src s2 50
* clocked phases for the ideal load and the cmfb cell, low while held
bk1 k1_src 0 v='v(mode)*v(ck1)'
bk2 k2_src 0 v='v(mode)*v(ck2)'
bk1e k1e_src 0 v='v(mode)*v(ck1e)'
bk2e k2e_src 0 v='v(mode)*v(ck2e)'
bk1b k1b_src 0 v='{vdd} - v(k1_src)'
bk2b k2b_src 0 v='{vdd} - v(k2_src)'
rk1 k1_src k1 50
rk2 k2_src k2 50
rk1e k1e_src k1e 50
rk2e k2e_src k2e 50
rk1b k1b_src k1b 50
rk2b k2b_src k2b 50

xbias vdd vss vbn vbnc vbpc vbp vcmi vocm bias
xdecouple vcmi vss cap_cmim w=25.8u l=25.8u m=6
xota vdd vss gan gap gbn gbp outp outn en2 en1 vbn vbnc vbpc vctrl ota_dual

* differential loop probes between each summing node and its OTA input
vpap gap pap dc 0 ac 0
vpan gan pan dc 0 ac 0
vpbp gbp pbp dc 0 ac 0
vpbn gbn pbn dc 0 ac 0
ipap 0 gap dc 0 ac 0
ipan 0 gan dc 0 ac 0
ipbp 0 gbp dc 0 ac 0
ipbn 0 gbn dc 0 ac 0

* The summing nodes float while their stage amplifies. 1 GOhm to VCMI sets their
* DC level when held and moves the loop gain below 1 kHz only.
rdap asump vcmi 1g
rdan asumn vcmi 1g
rdbp bsump vcmi 1g
rdbn bsumn vcmi 1g

* held load: the probes reach the mdac summing nodes only while held. Paths that
* must conduct in .ac are conductances (1 S), because a switch element keeps its
* initial off state there.
.model swmode sw vt=0.5 vh=0.01 ron=1 roff=1e10
vheld held 0 1
bhap pap asump i='(v(pap)-v(asump))*(v(held)+1e-12)'
bhan pan asumn i='(v(pan)-v(asumn))*(v(held)+1e-12)'
bhbp pbp bsump i='(v(pbp)-v(bsump))*(v(held)+1e-12)'
bhbn pbn bsumn i='(v(pbn)-v(bsumn))*(v(held)+1e-12)'
* stage a: samples VCM in P1, flips Cf onto the output in P2 with D = 0
xmdaca vdd vss asump asumn aap abp afp aan abn afn vrefp vrefn vcmi h1 h1b
+ d2b 0 vdd d2 d2b 0 vdd d2 mdac
xsafp outp s2 afp vss sg13_lv_nmos w=8u l=0.13u ng=4
xsafn outn s2 afn vss sg13_lv_nmos w=8u l=0.13u ng=4
xsaap aap s1 vcm vss sg13_lv_nmos w=4u l=0.13u ng=2
xsabp abp s1 vcm vss sg13_lv_nmos w=4u l=0.13u ng=2
xsaip afp s1 vcm vss sg13_lv_nmos w=8u l=0.13u ng=4
xsaan aan s1 vcm vss sg13_lv_nmos w=4u l=0.13u ng=2
xsabn abn s1 vcm vss sg13_lv_nmos w=4u l=0.13u ng=2
xsain afn s1 vcm vss sg13_lv_nmos w=8u l=0.13u ng=4
* stage b: Cs samples the output in P2, D = 0 in P1, Cf hard-wired to the output
bhbfp outp bfp i='(v(outp)-v(bfp))*(v(held)+1e-12)'
bhbfn outn bfn i='(v(outn)-v(bfn))*(v(held)+1e-12)'
xmdacb vdd vss bsump bsumn bap bbp bfp ban bbn bfn vrefp vrefn vcmi h2 h2b
+ d1b 0 vdd d1 d1b 0 vdd d1 mdac
xsbap outp s2 bap vss sg13_lv_nmos w=4u l=0.13u ng=2
xsbbp outp s2 bbp vss sg13_lv_nmos w=4u l=0.13u ng=2
xsban outn s2 ban vss sg13_lv_nmos w=4u l=0.13u ng=2
xsbbn outn s2 bbn vss sg13_lv_nmos w=4u l=0.13u ng=2
* next pair's stage a samples the output in P1
xmdacn vdd vss nsump nsumn nap nbp nfp nan nbn nfn vrefp vrefn vcmi h1 h1b
+ vdd 0 vdd 0 vdd 0 vdd 0 mdac
xsnap outp s1 nap vss sg13_lv_nmos w=4u l=0.13u ng=2
xsnbp outp s1 nbp vss sg13_lv_nmos w=4u l=0.13u ng=2
xsnfp outp s1 nfp vss sg13_lv_nmos w=8u l=0.13u ng=4
xsnan outn s1 nan vss sg13_lv_nmos w=4u l=0.13u ng=2
xsnbn outn s1 nbn vss sg13_lv_nmos w=4u l=0.13u ng=2
xsnfn outn s1 nfn vss sg13_lv_nmos w=8u l=0.13u ng=4
* stage b's comparators, in reset as in either amplification phase
xcomph vdd vss outp outn vthp vthn vss qh qhb comparator
xcompl vdd vss outp outn vthn vthp vss ql qlb comparator
* wiring and drains
xwirep outp vss cparasitic c=150f
xwiren outn vss cparasitic c=150f

* clocked load: ideal switches, same capacitors; its summing nodes reach the
* OTA only while clocked
.model swload sw vt=0.6 vh=0.01 ron=500 roff=1e10
scap gap casump mode 0 swmode
scan gan casumn mode 0 swmode
scbp gbp cbsump mode 0 swmode
scbn gbn cbsumn mode 0 swmode
cfap casump fap 200f
cfan casumn fan 200f
sfap fap outp k2 0 swload
sfan fan outn k2 0 swload
sfap2 fap vcm k1 0 swload
sfan2 fan vcm k1 0 swload
csap casump vcm 200f
csan casumn vcm 200f
cpap casump 0 50f
cpan casumn 0 50f
srap casump vcmi k1e 0 swload
sran casumn vcmi k1e 0 swload
scfbp outp fbp mode 0 swmode
scfbn outn fbn mode 0 swmode
cfbp fbp cbsump 200f
cfbn fbn cbsumn 200f
cbsp bsp cbsump 200f
cbsn bsn cbsumn 200f
sbp outp bsp k2 0 swload
sbn outn bsn k2 0 swload
sbp2 bsp vcm k1 0 swload
sbn2 bsn vcm k1 0 swload
cpbp cbsump 0 50f
cpbn cbsumn 0 50f
srbp cbsump vcmi k2e 0 swload
srbn cbsumn vcmi k2e 0 swload
snp outp nsp k1 0 swload
snn outn nsn k1 0 swload
cnp nsp vcmi 400f
cnn nsn vcmi 400f

* CMFB, clocked: the cmfb cell, connected and clocked only in the clocked mode
scp outp cmp mode 0 swmode
scn outn cmn mode 0 swmode
scc vctrl cmctrl mode 0 swmode
xcmfb vdd vss cmp cmn cmctrl vocm vbp k1 k1b k2 k2b cmfb
* VCTRL has no DC path. It is held at the .ac model's operating point for the
* first period, so both refresh sets hold their charge before it is released.
vinit init 0 0.8
vrelease release 0 pwl(0 1 100n 1 100.1n 0)
sinit init cmctrl release 0 swmode

* CMFB, held: the .ac model. The sense capacitors and the refresh set on the
* outputs are capacitors of the cell's size (30 fF). Each of the four refresh
* branches moves Cr (Vcm - VCTRL - VOCM + VBP) once a period, which is the
* conductance f Cr with f = 10 MHz. Only the output common mode enters it: the
* differential part of a refresh is a step at the start of each phase, not a
* load while the stage settles.
bap outp ap i='(v(outp)-v(ap))*(v(held)+1e-12)'
ban outn an i='(v(outn)-v(an))*(v(held)+1e-12)'
xacsp ap vctrlcm cap_cmim w=4.5u l=4.5u
xacsn an vctrlcm cap_cmim w=4.5u l=4.5u
xacrp ap vctrlcm cap_cmim w=4.5u l=4.5u
xacrn an vctrlcm cap_cmim w=4.5u l=4.5u
.param gref={10e6*30e-15}
brefp outp 0 i='2*gref*v(held)*((v(outp)+v(outn))/2 - v(vctrlcm) - v(vocm) + v(vbp))'
brefn outn 0 i='2*gref*v(held)*((v(outp)+v(outn))/2 - v(vctrlcm) - v(vocm) + v(vbp))'
brefc 0 vctrlcm i='4*gref*v(held)*((v(outp)+v(outn))/2 - v(vctrlcm) - v(vocm) + v(vbp))'
* common-mode loop probe between the model and the load gates
vpcm probe vctrlcm dc 0 ac 0
ipcm 0 probe dc 0 ac 0
bam vctrl probe i='(v(vctrl)-v(probe))*(v(held)+1e-12)'

* floating bootstrap, refresh, precharge and load plates need a DC path for the
* operating point, and the held circuit converges reliably only from a guess near
* its typical operating point
.option rshunt=1e12
.nodeset v(vbn)=0.28 v(vbnc)=0.6 v(vbpc)=0.6 v(vbp)=0.8 v(vcmi)=0.58 v(vocm)=0.636
+ v(outp)=0.64 v(outn)=0.64 v(vctrl)=0.8 v(vctrlcm)=0.8 v(probe)=0.8
+ v(asump)=0.58 v(asumn)=0.58 v(bsump)=0.58 v(bsumn)=0.58
+ v(xbias.pg)=0.69 v(xbias.nc)=0.3 v(xbias.ce)=0.65 v(xbias.cd)=0.62 v(xbias.cg)=0.29
+ v(xbias.du)=0.15 v(xbias.cr)=0.14 v(xbias.xr)=0.29 v(xbias.yr)=1.03 v(xbias.dv)=0.63
+ v(xbias.oa)=0.75 v(xbias.ot)=0.3 v(xota.yp)=1.03 v(xota.yn)=1.03 v(xota.vbt)=0.75

.control
set num_threads=1
save v(outp) v(outn) v(vocm) v(vctrl) v(vctrlcm) v(probe) v(gap) v(gan) v(gbp) v(gbn)
+ v(pap) v(pan) v(pbp) v(pbn) vpap#branch vpan#branch vpbp#branch vpbn#branch vpcm#branch
set failed = 0

* operating points, held, pair A (P2) and pair B (P1)
alter vsel dc = 1
op
let value = (v(outp) + v(outn))/2 - v(vocm)
set cm_a_op = "$&value"
let value = v(vctrl)
set vctrl_a_op = "$&value"
alter vsel dc = 0
op
let value = (v(outp) + v(outn))/2 - v(vocm)
set cm_b_op = "$&value"
let value = v(vctrl)
set vctrl_b_op = "$&value"
if abs($cm_a_op) > 0.05 | abs($cm_b_op) > 0.05
  echo "error: the held circuit has no valid operating point"
  set failed = 1
end

* clocked, started from the held VCTRL; periods 3 to 5 are read
alter vmode dc = 1
alter vheld dc = 0
alter vinit dc = $vctrl_a_op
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
alter vmode dc = 0
alter vheld dc = 1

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
let tv = -(v(pap) - v(pan))/(v(gap) - v(gan))
let gain = db((v(outp) - v(outn))/(v(gan) - v(gap)))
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

* common-mode loop with pair A active
alter @vpcm[acmag] = 1
ac dec 10 10 2g
let tv = -v(vctrlcm)/v(probe)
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
set cm_ugf_mhz = "$&value"
if ugf = 0
  set failed = 1
end

* pair B: loop gain by voltage and current injection at its inputs
alter vsel dc = 0
alter @vpbp[acmag] = 0.5
alter @vpbn[acmag] = -0.5
ac dec 10 10 2g
let tv = -(v(pbp) - v(pbn))/(v(gbp) - v(gbn))
let gain = db((v(outp) - v(outn))/(v(gbn) - v(gbp)))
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

* common-mode loop with pair B active
alter @vpcm[acmag] = 1
ac dec 10 10 2g
let tv = -v(vctrlcm)/v(probe)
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

* the swing checks come last: a failed sweep leaves only its own figure at 0
* pair A: gain with the outputs at +-0.2 V per side, as the slope of a DC sweep
* of the probe's offset
alter vsel dc = 1
let stop = -1.2/10^($gain_a_db/20)
let step = stop/60
dc vpap 0 $&stop $&step
let vod = v(outp) - v(outn)
let slope = abs(deriv(vod))
let value = 0
let reached = 0
meas dc reached when vod=0.4
if reached < 0
  meas dc value find slope when vod=0.4
  let value = db(value)
end
set gain_a_swing_db = "$&value"
alter vpap dc = 0

* pair B: gain with the outputs at +-0.2 V per side, as the slope of a DC sweep
alter vsel dc = 0
let stop = -1.2/10^($gain_b_db/20)
let step = stop/60
dc vpbp 0 $&stop $&step
let vod = v(outp) - v(outn)
let slope = abs(deriv(vod))
let value = 0
let reached = 0
meas dc reached when vod=0.4
if reached < 0
  meas dc value find slope when vod=0.4
  let value = db(value)
end
set gain_b_swing_db = "$&value"
alter vpbp dc = 0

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
echo "cm_ugf_mhz = $cm_ugf_mhz"
echo "cm_a_mv = $cm_a_mv"
echo "cm_b_mv = $cm_b_mv"
.endc
.end
