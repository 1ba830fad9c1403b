<!-- Written by tclsh bin/valdra size from the design targets, the characterised process and the specification's limits. Do not edit. -->

# Sizing

This note is written by `tclsh bin/valdra size` from the process constants that `tclsh bin/valdra characterise` measures with ngspice on the kit's models, so every figure below comes from that run. Equation and section numbers are those of "Passive Reference-Sharing SAR ADC for Ultra Low Power Applications" (Jara Toro, 2016).

## Result

| Quantity | Value | Set by |
|---|---|---|
| Node window | 0.45 to 1.35 V | the converter's targets |
| Vref | 0.9 V (VREFP 1.35 V, VREFN 0.45 V) | the largest that keeps both levels and the input inside the window |
| Code step | 14.0625 mV | Vref/64 |
| Unit capacitor | 75 fF, two MIM halves of 4.18 um square | full scale: +/-0.7797 V at ss_125 is under the +/-0.8 V of the full_scale row |
| k1, k8 | 1.228 at ss_125, 2.134 at ss_125 | the rails' capacitance to ground over 2 Cunit |
| Full scale | +/-0.8078 V at ss_125 | 2 Vref/(1 + k1) |
| LSB | 6.3107 mV at ss_125 | the full scale's span over 2^8 |
| Switch | 0.84/1.68 um at L 0.15 um in every role | reference: the reference time constant of 10.23 ns at ff_m40 is over its bound of 3.776 ns; sharing: the sharing time constant of 5.114 ns at ff_m40 is over its bound of 3.977 ns; rail: the rail time constant of 10.23 ns at ff_m40 is over its bound of 3.639 ns |

No design of the grid meets every bound. The one written to the sizes, with fits 0, misses its bounds by the least fraction of their limits, and these bounds are not met:

- Track: the track time constant of 11.79 ns at ff_m40 is over its bound of 3.109 ns.
- Beta: the switch's gate is 0.0638 of the unit, over the 0.0381 that the DNL row allows.

## Bounds

Every bound is taken at the three locked corners (tt 27 C, ss 125 C, ff -40 C), the leakage at ss 125 C and ff 125 C. The table gives the worst corner of each.

| Bound | Rule | Figure | Limit | Where | Met |
|---|---|---|---|---|---|
| Node window | VREFP, VREFN and the input at full scale inside the node window (distance outside, V) | 0 | 0 | VREFP | yes |
| Full scale | 2 Vref/(1 + k1) against the full_scale row (V) | 0.8078 | 0.8 | ss_125 | yes |
| Track | Rs (Cg + 2 C0) + Rc Cg (ns) to 0.05 LSB of the input from a full-scale step in the 24.4 ns track | 11.79 | 3.109 | ff_m40 | no |
| Reference settling | 2 R C0 (ns) to 0.1 code step from Vref in the 24.4 ns that SAMPLE is high | 3.506 | 3.776 | ff_m40 | yes |
| Sharing settling | R C0 (ns) to 0.1 code step from Vref in the 25.7 ns of RS | 1.753 | 3.977 | ff_m40 | yes |
| Rail settling | 2 R C0 (ns) to 0.1 LSB of the input at step 2, e (2 + k2)/(Vref/64), in the rails' 27.7 ns | 3.506 | 3.619 | ff_m40 | yes |
| Leakage | an open switch at the window's edges (pA) against 0.1 code step of droop over a conversion, four switches a plate | 8.667 | 54.94 | ff_125 | yes |
| Switch parasitic ratio | the switch's gate capacitance over the unit, against the largest that the DNL row allows | 0.06384 | 0.03811 | every corner | no |
| Noise | the least unit (fF) for the SNDR row with kT/C and the comparator's budget | 30.4 | 75 | ss_125 | yes |
| Switch power | every switch with its inverter (uW) against the 3 uW share | 2.301 | 3 | every corner | yes |

The track bound is the sum of the open-circuit time constants of C0 and the rails. It errs on the safe side: in the transient of test size-8.6 (0.84/1.68 um gates, 75 fF, tt 27 C) the response settles with a slow time constant 12 % under the sum, within 1 % of the network's exact slow pole.

## Rails and full scale

C0 stays on the rails while it tracks, so the rails' capacitance to ground Cg is sampled with it and the full scale shrinks to +/-2 Vref/(1 + k1), with k = Cg/(2 Cunit) at the step. Cg at step i holds i connected units, the other 9 - i open, the comparator's 33 fF and 25 fF of wiring outside the units, on the larger rail.

A unit's share comes from the `railcap` bench on the extracted unit of 65 fF with 0.84 um nfets, split at tt 27 C into the switches' devices, the rail wiring and the plates. The devices' share is scaled with the switch width, the plates' wiring with the unit's side and the MIM plate with its area, and each corner and rail keeps the ratio of its own bench figure. The VSS plane under the rails adds its measured increment to every unit. The split reproduces the extracted figures of that unit. Against the extracted 75 fF unit with 0.84 um nfets at L = 0.15 um, at the three locked corners on both rails, open and connected, it is +8.2 % off at worst (connected vcp at ss_125). It reads high, because the channel share of a shorter switch is taken in proportion to width alone. The split has not been held against a wider switch.

| Corner | Cg step 1 (fF) | k1 | Cg step 8 (fF) | k8 | Full scale (V) | LSB (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 180.4 | 1.202 | 308.3 | 2.055 | +/-0.8173 | 6.3850 |
| ss_125 | 184.3 | 1.228 | 320.1 | 2.134 | +/-0.8078 | 6.3107 |
| ff_m40 | 177.3 | 1.182 | 296.5 | 1.977 | +/-0.8249 | 6.4449 |
| ss_m40 | 181.3 | 1.208 | 302.7 | 2.018 | +/-0.8150 | 6.3675 |
| ff_125 (railcap of ff_125_1v62) | 181.1 | 1.207 | 314.0 | 2.094 | +/-0.8155 | 6.3711 |
| ff_125_1v62 | 181.1 | 1.207 | 314.0 | 2.094 | +/-0.8155 | 6.3711 |

## Switch candidates

Each candidate is a transmission gate of nfet_01v8 and pfet_01v8 with its bodies at VSS and VDD, measured directly at every corner over the window. The table gives each candidate at its best unit of the grid, 20 to 300 fF in steps of 5 fF.

| Switch | Peak tt 27 C | Peak ss 125 C | Peak ff -40 C | Peak ss -40 C | Leakage ss 125 C | Leakage ff 125 C | Leakage ff 125 C, 1.62 V | Best unit | Misses there |
|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.84 um at L 0.15 um | 28.5 kOhm | 21.6 kOhm | 40.4 kOhm | 537.7 kOhm | 3.34 pA | 5.02 pA | 154 pA | 70 fF | track, reference, rail |
| 0.42/0.84 um at L 0.18 um | 43.8 kOhm | 27.5 kOhm | 68.2 kOhm | 672.3 kOhm | 3.31 pA | 3.35 pA | 8.94 pA | 75 fF | track, reference, sharing, rail |
| 0.84/1.68 um at L 0.15 um | 14.3 kOhm | 9.1 kOhm | 23.4 kOhm | 171.8 kOhm | 5.05 pA | 8.67 pA | 305 pA | 75 fF | track, beta |
| 0.84/1.68 um at L 0.18 um | 24.5 kOhm | 12.7 kOhm | 52.5 kOhm | 294.8 kOhm | 5.01 pA | 5.03 pA | 7.56 pA | 75 fF | track, reference, rail, beta |
| 1.26/2.52 um at L 0.15 um | 9.5 kOhm | 6.0 kOhm | 15.3 kOhm | 116.7 kOhm | 6.76 pA | 12 pA | 432 pA | 85 fF | track, beta, power |
| 1.26/2.52 um at L 0.18 um | 18.7 kOhm | 9.0 kOhm | 42.7 kOhm | 247.2 kOhm | 6.73 pA | 6.74 pA | 8.63 pA | 40 fF | full_scale, track, beta, noise, power |
| 1.68/3.36 um at L 0.15 um | 7.0 kOhm | 4.4 kOhm | 11.5 kOhm | 82.9 kOhm | 8.48 pA | 14.7 pA | 526 pA | 105 fF | track, beta, power |
| 1.68/3.36 um at L 0.18 um | 14.7 kOhm | 6.9 kOhm | 34.8 kOhm | 195.3 kOhm | 8.44 pA | 8.45 pA | 9.75 pA | 50 fF | full_scale, track, beta, noise, power |
| 2.52/5.04 um at L 0.15 um | 4.6 kOhm | 2.9 kOhm | 7.6 kOhm | 55.9 kOhm | 11.9 pA | 19.1 pA | 650 pA | 175 fF | track, beta, power |
| 2.52/5.04 um at L 0.18 um | 10.6 kOhm | 4.8 kOhm | 25.5 kOhm | 138.2 kOhm | 11.9 pA | 11.9 pA | 12.7 pA | 110 fF | track, reference, rail, beta, power |
| 3.36/6.72 um at L 0.15 um | 3.4 kOhm | 2.1 kOhm | 6.0 kOhm | 42.5 kOhm | 15.3 pA | 27 pA | 1.02e+03 pA | 230 fF | track, beta, power |
| 3.36/6.72 um at L 0.18 um | 7.9 kOhm | 3.7 kOhm | 19.1 kOhm | 102.7 kOhm | 15.3 pA | 15.4 pA | 16.4 pA | 90 fF | full_scale, track, beta, power |

The crossings bound nothing. At ss -40 C every gate peaks far above the track's limit, and at ff 125 C with 1.62 V the pfet's gate is only 0.27 V above the window's top, so it leaks far more.

With one `tgate` cell a role, each role's least candidate at this unit, by its own settling and the leakage, would be: track none, reference 0.84/1.68 um at L 0.15 um, sharing 0.42/0.84 um at L 0.15 um, rail 0.84/1.68 um at L 0.15 um. The track bound takes the sampling and SCMP switches alike.

The switch power counts each switch's gate and its inverter (2.96 fF) charged once a conversion for every toggle of its role.

| Role | Toggles a conversion | Load (fF) | Energy (pJ) | Power (uW) |
|---|---|---|---|---|
| sampling | 2 | 7.75 | 0.050 | 0.105 |
| reference | 16 | 7.75 | 0.402 | 0.837 |
| sharing | 12 | 7.75 | 0.301 | 0.628 |
| rail | 14 | 7.75 | 0.351 | 0.732 |

## Thesis case

With Vref = 0.004687 x 2^8 V, LSB = Vref/2^8, T = 300 K and f(8) = 24.792, g = 80.79, the kT/C minimum is 60.9 fF against the thesis's 60 fF (section 2.2.4). The thesis chose 100 fF. The sky130 core differs in its reference, its LSB (the full scale's span over 2^8, with the rails' capacitance), its temperature (ss 125 C is the hottest locked corner) and its unit, which the full scale and the track set rather than the noise. Its noise rule is the SNDR row with the comparator's budget, because equation 2.28 adds B^2 times the comparator's noise, which the thesis's rule leaves out. C0's own kT/C reaches the input as sampled, and every other source is a voltage across a unit, divided by 1 + k1 at the input.

The largest switch parasitic ratio beta and cross-parasitic ratio gamma that keep every DNL within the row (section 2.1.6) are 0.038 and 0.019. The switch above gives beta = 0.064.

## Comparator

The offset model is Pelgrom's, with the pfet's AVT of 5.17 mV um from the device pairs of the characterisation and the pair's share of the variance measured on the extracted cell (0.89). It predicts 3.02 mV for the drawn pair, against 3.3 mV on the 40 sign-off samples (-9 %). For the aim of 3.4 mV the model asks for a pair of 34.6 um a side.

The pair's input-referred thermal noise density is 2.49e-17 V^2/Hz at mid-integration (gm 1.47e+03 uS, channel noise factor 1.11 from the .noise run).

An offset Vos gives code 128 a DNL of (7 + k8 - k1) Vos/(Vref/64), because its lower edge is decided at step 1 and its upper at step 8. That is 0.562 LSB a millivolt at ss_125, so 1.60 mV reaches the DNL row and 1.78 mV loses a code. The trim residual may cost 0.35 LSB, so it must stay within 0.62 mV and the step within 1.25 mV. One trim unit steps 0.77 mV at its hottest, inside that bound. The range of 11.5 mV is 3.5 times the measured offset and takes 26 units at the coldest step of 0.46 mV, so 5 bits on each side.

## Power budget

| Part | Budget | Figure |
|---|---|---|
| comparator | 8 uW | 10.90 uW |
| switches | 3 uW | 2.30 uW |
| references | 1 uW | 0.38 uW |
| margin | 3 uW |  |

The comparator's figure is its measured energy a decision at the worst locked corner, eight decisions a conversion. The references' figure is the charge of C1 and C2 from VREFP and VREFN.
