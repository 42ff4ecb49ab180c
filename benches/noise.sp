pipe8 noise: input-referred kT/C and OTA noise, estimated from .noise in the sampling and amplification phases

.include ../build/netlist/ota_dual.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/mdac.spice
.include ../build/netlist/comparator.spice

* The transient is noiseless and ngspice has no periodic noise analysis, so this figure is
* an estimate. Each phase is held in one switch configuration and its noise is integrated
* from .noise: the sampling network of stage 1 in P1 and stage a amplifying in P2.
* Bootstrapped switches stand in as their NMOS devices (4u, 4u, 8u, l = 0.13u) with the gate
* held at VIN + VDD by a bench source, because a bootstrap capacitor has no DC path and cannot
* hold its boost in an operating point. The CMFB is the .ac model of the ota testbench.

.param ramp=100n
.include supplies.inc
.include ../build/netlist/ladder.spice

xladder vrefp vrefn vssa t1 t2 t3 t4 t5 t6 t7 ladder

* held switch controls, through 50 Ohm
.param boost={vdd+0.6} boostout={vdd+0.63}
vhigh high_src 0 {vdd}
vlow low_src 0 0
vboost boost_src 0 {boost}
vboostout boostout_src 0 {boostout}
rhigh high_src high 50
rlow low_src low 50
rboost boost_src gin 50
rboostout boostout_src gout 50

xbias vdda vssa vbn vbnc vbpc vbp vcmi vocm bias
xdecouple vcmi vssa cap_cmim w=25.8u l=25.8u m=6

* Sampling, P1 before P1E falls: input switches on, summing-node reset on, DAC switches
* off. The source resistance belongs to the bench and is noiseless here.
vinp inp_src 0 dc 0.6 ac 1
vinn inn_src 0 0.6
rinp inp_src inp 25 noisy=0
rinn inn_src inn 25 noisy=0
xsw0p inp gin sap vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsw1p inp gin sbp vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsw2p inp gin sfp vssa sg13_lv_nmos w=8u l=0.13u ng=4
xsw0n inn gin san vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsw1n inn gin sbn vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsw2n inn gin sfn vssa sg13_lv_nmos w=8u l=0.13u ng=4
xmdacs vdda vssa ssump ssumn sap sbp sfp san sbn sfn vrefp vrefn vcmi high low
+ high low high low high low high low mdac
* output-node switch on Cf, off in P1, with the OTA output at VOCM
voutput output 0 0.63
xsoutp output low sfp vssa sg13_lv_nmos w=8u l=0.13u ng=4
xsoutn output low sfn vssa sg13_lv_nmos w=8u l=0.13u ng=4
* Sampled charge over the 400 fF of each side (Cs halves 100 fF, Cf 200 fF), as a voltage
bsampled sampled 0 v='0.25*(v(sap) + v(sbp) - v(san) - v(sbn)) + 0.5*(v(sfp) - v(sfn)) - v(ssump) + v(ssumn)'
bacrosscf acrosscf 0 v='v(sfp) - v(ssump) - v(sfn) + v(ssumn)'
* ruler: 2kT/C of 400 fF per side at the corner's temperature
rruler ruler 0 1k
cruler ruler 0 400f

* Amplification, P2: pair A active with stage a flipped and D = 0, stage b sampling the
* output with its summing nodes reset, the next stage a idle, stage b's comparators in reset
xota vdda vssa asumn asump bsumn bsump outp outn high low vbn vbnc vbpc vctrl ota_dual

* The summing nodes of stage a float while it amplifies. A 1 GH inductor to VCMI sets their
* DC level and is open from a few Hz up. A 1 GOhm resistor did the same at 27 C, but at
* 105 C the reset switches' junction leakage lifted the nodes by up to 0.2 V through it.
* The 1 MOhm in series lets gmin stepping find the operating point at ss_cold.
ldap asump dcap 1g
rdcap dcap vcmi 1meg noisy=0
ldan asumn dcan 1g
rdcan dcan vcmi 1meg noisy=0

xmdaca vdda vssa asump asumn aap abp afp aan abn afn vrefp vrefn vcmi low high
+ low low high high low low high high mdac
xsafp outp gout afp vssa sg13_lv_nmos w=8u l=0.13u ng=4
xsafn outn gout afn vssa sg13_lv_nmos w=8u l=0.13u ng=4
xsaap aap low vcm vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsabp abp low vcm vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsaip afp low vcm vssa sg13_lv_nmos w=8u l=0.13u ng=4
xsaan aan low vcm vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsabn abn low vcm vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsain afn low vcm vssa sg13_lv_nmos w=8u l=0.13u ng=4

* stage b: Cf hard-wired to the output, Cs sampling it
xmdacb vdda vssa bsump bsumn bap bbp outp ban bbn outn vrefp vrefn vcmi high low
+ high low high low high low high low mdac
xsbap outp gout bap vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsbbp outp gout bbp vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsban outn gout ban vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsbbn outn gout bbn vssa sg13_lv_nmos w=4u l=0.13u ng=2

* next pair's stage a, whose switches on the output are off in P2
* In P2 its plates park on the references, as the flash's dummy load does, and its summing
* nodes and Cf plates get 1 GOhm to VCMI. Left floating, they stopped the operating point.
xmdacn vdda vssa nsump nsumn nap nbp nfp nan nbn nfn vrefp vrefn vcmi low high
+ low low high high high high low low mdac
rnsp nsump vcmi 1g noisy=0
rnsn nsumn vcmi 1g noisy=0
rnfp nfp vcmi 1g noisy=0
rnfn nfn vcmi 1g noisy=0
xsnap outp low nap vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsnbp outp low nbp vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsnfp outp low nfp vssa sg13_lv_nmos w=8u l=0.13u ng=4
xsnan outn low nan vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsnbn outn low nbn vssa sg13_lv_nmos w=4u l=0.13u ng=2
xsnfn outn low nfn vssa sg13_lv_nmos w=8u l=0.13u ng=4

xcomph vdda vssa outp outn t5 t3 vssa qh qhb comparator
xcompl vdda vssa outp outn t3 t5 vssa ql qlb comparator

* wiring of the pair
.param sum_cross_a=0 sum_extra_ap=0 sum_extra_an=0 sum_cross_b=0 sum_extra_bp=0 sum_extra_bn=0 out_cross=0 out_wire_p=150f out_wire_n=150f
* The defaults are the schematic's estimates: 10 fF on each summing node inside mdac and
* 150 fF on each output. The noise command replaces them with the drawn pair's extracted
* wiring, so the figure follows the layout.
xwirep outp vssa cparasitic c={out_wire_p}
xwiren outn vssa cparasitic c={out_wire_n}
xwireo outp outn cparasitic c={max(out_cross, 1e-18)}
xsumap asump vssa cparasitic c={max(sum_extra_ap, 1e-18)}
xsuman asumn vssa cparasitic c={max(sum_extra_an, 1e-18)}
xsumax asump asumn cparasitic c={max(sum_cross_a, 1e-18)}
xsumbp bsump vssa cparasitic c={max(sum_extra_bp, 1e-18)}
xsumbn bsumn vssa cparasitic c={max(sum_extra_bn, 1e-18)}
xsumbx bsump bsumn cparasitic c={max(sum_cross_b, 1e-18)}

* CMFB, .ac model: sense and refresh capacitors of the cell's size (30 fF) on the outputs,
* and each of the four refresh branches as its switched-capacitor conductance f Cr, acting
* on the output common mode only. This is the one idealisation.
xacsp outp vctrl cap_cmim w=4.5u l=4.5u
xacsn outn vctrl cap_cmim w=4.5u l=4.5u
xacrp outp vctrl cap_cmim w=4.5u l=4.5u
xacrn outn vctrl cap_cmim w=4.5u l=4.5u
.param gref={10e6*30e-15}
brefp outp 0 i='2*gref*((v(outp)+v(outn))/2 - v(vctrl) - v(vocm) + v(vbp))'
brefn outn 0 i='2*gref*((v(outp)+v(outn))/2 - v(vctrl) - v(vocm) + v(vbp))'
brefc 0 vctrl i='4*gref*((v(outp)+v(outn))/2 - v(vctrl) - v(vocm) + v(vbp))'

* floating plates of the idle switches need a DC path for the operating point
.option rshunt=1e12

.control
set num_threads=1
set failed = 0

* supply pins at their final levels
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
op
let common = (v(outp) + v(outn))/2 - v(vocm)
let value = 1000*common
set output_cm_mv = "$&value"
if abs(common) > 0.05
  echo "error: the amplification circuit has no valid operating point"
  set failed = 1
end

* sampling, 1 kHz to 1 THz, which holds the whole kT/C of every switch
noise v(sampled) vinp dec 20 1k 1t
noise v(acrosscf) vinp dec 20 1k 1t
noise v(ruler) vinp dec 20 1k 1t

* Amplification over the closed-loop band, from 1 kHz to include the flicker noise of the
* OTA, up to 1 GHz. Above that the output noise comes from the switches on the output node,
* whose kT/C is counted with stage b's sampling.
noise v(outp, outn) vinp dec 20 1k 1g 1

* The shot noise of junction and gate leakage into stage a's summing nodes integrates on
* them as long as they float. In the converter they float for one phase, 50 ns, which is
* what an integral from 1/(2 pi^2 x 50 ns) = 1 MHz gives. The held circuit lets them float
* for ever, so these sources are taken from a second run starting at 1 MHz.
noise v(outp, outn) vinp dec 20 1meg 1g 1
set leaky = ( xmdaca.xm1.nsg13_lv_nmos xmdaca.xm2.nsg13_lv_pmos xmdaca.xm7.nsg13_lv_nmos
+ xmdaca.xm8.nsg13_lv_pmos xota.xm7.nsg13_lv_nmos xota.xm8.nsg13_lv_nmos )
setplot noise8
let leak = 0
foreach device $leaky
  foreach part _ibd _ibs _igd _igs
    let leak = leak + "onoise_total_n.$device$part"^2
  end
end
set leak_held = "$&leak"
setplot noise10
let leak = 0
foreach device $leaky
  foreach part _ibd _ibs _igd _igs
    let leak = leak + "onoise_total_n.$device$part"^2
  end
end
set leak_phase = "$&leak"

let sampling_uv = 1e6*noise2.onoise_total
let sampling_cf_uv = 1e6*noise4.onoise_total
let ktc_uv = 1e6*sqrt(2)*noise6.onoise_total
let output_held_uv = 1e6*noise8.onoise_total
let leakage_held_uv = 1e6*sqrt($leak_held)
let leakage_uv = 1e6*sqrt($leak_phase)
let output_uv = 1e6*sqrt(noise8.onoise_total^2 - $leak_held + $leak_phase)
let amplification_uv = output_uv/2

* Stages 2 to 6 use the same cells, so stage k + 1 adds the two stage-1 figures divided by 2^k.
let later_uv = sqrt((sampling_uv^2 + amplification_uv^2)*(1 - 4^(-5))/3)
let input_uv = sqrt(sampling_uv^2 + amplification_uv^2 + later_uv^2)
if $failed > 0
  echo "error: no noise figure"
else
  print input_uv sampling_uv amplification_uv later_uv sampling_cf_uv ktc_uv output_uv
  print output_held_uv leakage_held_uv leakage_uv
end
echo "output_cm_mv = $output_cm_mv"
.endc
.end
