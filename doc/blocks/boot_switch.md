# boot_switch

`boot_switch` is one bootstrap circuit driving three NMOS switches from a common source node IN. OUT0 and OUT1 serve the two 100 fF Cs halves and OUT2 the 200 fF Cf. The switches conduct while CK is high. During that time their gate G sits about 0.93 to 0.97 V above IN, so the on-resistance hardly depends on the signal level. When CK falls, G goes to VSS.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| IN | inout | source node: converter input or OTA output, 0.4 to 0.85 V |
| OUT0, OUT1 | inout | Cs halves, 100 fF each |
| OUT2 | inout | Cf, 200 fF |
| CK, CKB | input | phase and its complement from `clkgen`, switches on while CK is high |

## Operation

The boost capacitor CBOOT (top plate T, bottom plate B) is charged to VDD while the switch is off. MCHG connects T to VDD, and MBOFF and MBHOLD hold B at VSS. MGCAS and MGOFF hold G at VSS, with MGCAS as a cascode so that MGOFF's drain never goes above VDD - Vth.

When CK rises, MXON pulls X, the gate of MPASS, down to B. MPASS then connects T to G, and G charges from the capacitor while B is still held at VSS. As soon as G is above the threshold, MBIN connects B to IN, and the capacitor lifts T and G to IN plus its stored voltage. MXKEEP then holds X at B for the rest of the phase, so that MPASS sees only the boost across its gate.

B must be held at VSS for a short while after CK rises. If it were released together with CKB, the charge that G draws from the floating capacitor would pull B about 0.33 V below VSS before MBIN could conduct, and MXON (gate at VDD) would see 1.6 V at ff_cold. MBHOLD therefore keeps B down for about 0.2 ns. Its gate CKD comes from a slow inverter (a narrow 1.2 um NMOS pulls CKD down, a fast PMOS rearms it as CK falls).

When CKB rises, MBOFF pulls B to VSS first. T follows to about the boost voltage, G follows T through MPASS, and MGOFF then pulls G to VSS. Taking B down ahead of G keeps MCHG from seeing the boosted T over a low gate. Once G is low, MXUP returns X to T and MPASS turns off.

The wells of MCHG, MPASS and MXUP are tied to T, because T rises above VDD.

## Sizing

The switches are sized for their time constant. At ss_cold the NMOS gives about 1.75 kOhm um at a gate drive of 0.93 V with the source at 0.85 V. With 4 um that is 0.44 kOhm, so tau = 44 ps on 100 fF. Cf gets 8 um for the same tau. Tracking to 0.3 mV takes 7.2 tau, well under 1 ns of the 45 ns window. At the 4.9 MHz test frequency the input slews at up to 5.5 V/us per side, so the sampled value lags by about 0.24 mV. That lag is almost linear because the boost keeps Ron within about 25 % over the input range, which puts the distortion it causes near -80 dBc.

The boost is set by charge sharing between CBOOT and the nodes it drives:

    Vboost = VDD x Cb / (Cb + CG + CT)

The gate node carries about 40 fF (16 um of switch gate plus the small devices) and T about 5 fF. With Cb = 200 fF (11.5 um square cap_cmim) the ratio is 0.82, giving 0.93 V at 1.14 V and just under 1.0 V at 1.26 V. That leaves over 0.5 V of margin to the 1.5 V gate rating even when a plate at 0.4 V meets an IN at 0.8 V, since the plate charges within about 50 ps while G is still rising.

Every period the capacitor gives about 40 fF x 1.7 V = 70 fC to G and T, which VDD replaces during the off phase. At 10 MHz that is about 0.85 uW, close to the 1.1 uW measured. The clock inputs load CK with about 3 fF and CKB with about 6 fF.

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| MSW0, MSW1 | NMOS | 4/0.13, 2 fingers | switches to the Cs halves |
| MSW2 | NMOS | 8/0.13, 4 fingers | switch to Cf |
| CBOOT | cap_cmim | 11.5 x 11.5 | boost capacitor, about 200 fF |
| MCHG | PMOS | 1/0.13 | recharges T to VDD |
| MPASS | PMOS | 1.5/0.13 | connects T to G |
| MXUP | PMOS | 0.3/0.13 | holds MPASS off while G is low |
| MXON | NMOS | 1/0.13 | starts turn-on, gate CK |
| MXKEEP | NMOS | 0.5/0.13 | keeps X at B while on |
| MBIN | NMOS | 2/0.13 | connects B to IN |
| MBOFF | NMOS | 2/0.13 | B to VSS at turn-off, gate CKB |
| MBHOLD | NMOS | 2/0.13 | holds B at VSS for 0.2 ns after CK rises |
| MDLYP, MDLYN | PMOS, NMOS | 0.5/0.13, 0.15/1.2 | slow inverter making CKD |
| MGCAS, MGOFF | NMOS | 2/0.13 each | cascoded gate pull-down |

## Results

All figures come from the schematic. The switch figures are from the switches testbench, which steps IN through 0.4, 0.55, 0.7 and 0.85 V with 10 uA drawn through OUT0 and 20 uA through OUT2, then lets IN at 0.8 V meet plates left at 0.4 V and the reverse. The largest gate-to-source or gate-to-drain voltage of any device is taken over every turn-on and turn-off of the run, with CK and CKB from `clkgen`.

| Figure | ss_cold | ff_cold | ff_hot |
|---|---|---|---|
| ron_boot_kohm (OUT0, worst level) | 0.437 | 0.279 | 0.311 |
| ron_boot_cf_kohm (OUT2, worst level) | 0.219 | 0.140 | 0.155 |
| vboost_min_v | 0.930 | 0.970 | 0.966 |
| vgs_max_v | 1.19 | 1.29 | 1.29 |
| vgb_switch_v | 1.78 | 1.82 | 1.82 |
| charge_in_pc (taken from IN at turn-on) | 0.114 | 0.122 | 0.153 |

At the ff corners the largest stress is on MBHOLD and MDLYN, whose gate CKD is kicked about 35 mV above VDD as CK rises. Every other device stays within a few tens of mV of VDD, and the switches see at most 1.01 V between gate and either terminal. Their gate-to-bulk voltage reaches 1.82 V, but while they conduct the channel shields the oxide from the bulk, so the oxide sees the gate-to-channel voltage.

The sampler testbench (the input bootstraps, the stage-1 `mdac` with its reset pair widened to 8u/16u, phases from `clkgen`, -1 dBFS at 4.92 MHz, 128 samples) gives:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| thd_dbc | -95.6 | -95.1 | -96.3 | -99.3 | -100.9 |
| boot_power_uw (per bootstrap) | 1.08 | 1.08 | 0.98 | 1.22 | 1.22 |

With the first 2u/4u reset pair the row missed at ss_cold (-46.7 dBc). Both reset devices sat near threshold there (up to 13.5 kOhm over VCMI from 0.55 to 0.85 V), and C dVin/dt (2.2 uA per side at full scale) through that resistance moved the summing node by up to 30 mV, nonlinearly, at the sampling instant. The failure log has the fix.

## Integration notes

At turn-on the circuit takes 0.11 to 0.15 pC from IN (B goes from VSS to IN through CBOOT, plus the gate charge), charge_in_pc in the switches testbench from ss_cold to ff_hot. On an OTA output this is a kick of up to 0.2 V on 0.75 pF at the start of the phase, which the amplifier must recover from within its settling budget.

At turn-off the switches inject their channel charge into the plates. In the sampler testbench the floating plates and summing nodes drop by about 0.3 V in common mode. The differential charge is unaffected, and the plates are driven again in the next phase, so the summing-node charge is what counts.

CK and CKB must come from the same phase and reach the cell together. The switch is fully on about 0.4 ns after CK rises.
