<!-- Written by tclsh bin/valdra size from the design targets, the characterised process and the specification's limits. Do not edit. -->

# Sizing

This note is written by `tclsh bin/valdra size` from the process constants that `tclsh bin/valdra characterise` measures with ngspice on the kit's models, so every figure below comes from that run. Equation and section numbers are those of "Passive Reference-Sharing SAR ADC for Ultra Low Power Applications" (Jara Toro, 2016).

## Result

| Quantity | Value | Set by |
|---|---|---|
| Node window | 0.45 to 1.35 V | the converter's targets |
| Vref | 0.9 V (VREFP 1.35 V, VREFN 0.45 V) | the largest that keeps both levels and the input inside the window |
| Code step | 14.0625 mV | Vref/64 |
| Unit capacitor | 75 fF, two MIM halves of 4.18 um square | full scale: +/-0.7773 V at ss_125 is under the +/-0.8 V of the full_scale row |
| k1, k8 | 1.235 at ss_125, 2.141 at ss_125 | the rails' capacitance to ground over 2 Cunit |
| Full scale | +/-0.8053 V at ss_125 | 2 Vref/(1 + k1) |
| LSB | 6.2917 mV at ss_125 | the full scale's span over 2^8 |
| Sampler | switch 0.75/0.15 um, boost 1.25 V, boost capacitor 37.16 fF (4.16 um square) | the least boost whose track meets its bound with the margin, then the least width; the next lower boost: 1.2 V, under the floor of 1.25 V |
| Switch, reference | 0.84/1.68 um at L 0.15 um by its own bounds | the next smaller, 0.42/0.84 um at L 0.18 um, misses reference: the reference time constant of 10.23 ns at ff_m40 is over its bound of 3.776 ns |
| Switch, sharing | 0.42/0.84 um at L 0.15 um by its own bounds | it is the smallest candidate |
| Switch, rail | 0.84/1.68 um at L 0.15 um by its own bounds | the next smaller, 0.42/0.84 um at L 0.18 um, misses rail: the rail time constant of 10.23 ns at ff_m40 is over its bound of 3.618 ns |
| Switch, drawn | 0.84/1.68 um at L 0.15 um in every role | the largest of the roles' own sizes, because the DAC unit has one `tgate` cell |

No design of the grid meets every bound. The one written to the sizes, with fits 0, misses its bounds by the least fraction of their limits, and these bounds are not met:

- Beta: the rail switch's gate, 0.0638 of the unit, gives a DNL of 1.169 LSB at ff_m40, over the 0.9 LSB of the DNL row.
- Power: the switches and their inverters draw 4.267 uW, over their 3 uW share.

## Bounds

Every bound is taken at the three locked corners (tt 27 C, ss 125 C, ff -40 C), the leakage at ss 125 C and ff 125 C. The table gives the worst corner of each.

| Bound | Rule | Figure | Limit | Where | Met |
|---|---|---|---|---|---|
| Node window | VREFP, VREFN and the input at full scale inside the node window (distance outside, V) | 0 | 0 | VREFP | yes |
| Full scale | 2 Vref/(1 + k1) against the full_scale row (V) | 0.8053 | 0.8 | ss_125 | yes |
| Track | Rs (Cg + 2 C0) (ns) through the sampler, to 0.05 LSB of the input from a full-scale step in the 24.4 ns track, over a margin of 2 | 1.401 | 1.555 | ss_125 | yes |
| Sampler boost | the sampler's boost at the window's top (V), the least gate-to-input voltage, against the floor of the targets | 1.25 | 1.25 | window top | yes |
| Sampler stress | the sampler's boost at the window's bottom (V), the largest gate-to-channel voltage of its switch, against the kit's device range | 1.328 | 1.95 | window bottom | yes |
| Reference settling | 2 R C0 (ns) to 0.1 code step from Vref in the 24.4 ns that SAMPLE is high | 3.506 | 3.776 | ff_m40 | yes |
| Sharing settling | R C0 (ns) to 0.1 code step from Vref in the 25.7 ns of RS | 1.753 | 3.977 | ff_m40 | yes |
| Rail settling | 2 R C0 (ns) to 0.1 LSB of the input at step 2, e (2 + k2)/(Vref/64), in the rails' 27.7 ns | 3.506 | 3.618 | ff_m40 | yes |
| Leakage | an open switch or the open sampler at the window's edges (pA) against 0.1 code step of droop over a conversion, four switches a plate | 10.55 | 54.94 | ff_125 | yes |
| Switch parasitic ratio | the worst DNL (LSB) that the rail switch's gate gives, with alpha from the rails' capacitance to ground at every step (equation 2.16) | 1.169 | 0.9 | ff_m40 | no |
| Noise | the least unit (fF) for the SNDR row with kT/C and the comparator's budget | 30.48 | 75 | ss_125 | yes |
| Switch power | every switch with its inverter, and the sampler (uW), against the 3 uW share | 4.267 | 3 | every corner | no |

## Rails and full scale

C0's plates are strapped to the rails, so the rails' capacitance to ground Cg is sampled with C0 and the full scale shrinks to +/-2 Vref/(1 + k1), with k = Cg/(2 Cunit) at the step. Cg at step i holds i connected units, the other 9 - i open, the comparator's 33 fF and 25 fF of wiring outside the units, and the open sampler's junction and gate overlap (1.01 fF), on the larger rail.

A unit's share comes from the `railcap` bench on the extracted unit of 65 fF with 0.84 um nfets, split at tt 27 C into the switches' devices, the rail wiring and the plates. The devices' share is scaled with the switch width, the plates' wiring with the unit's side and the MIM plate with its area, and each corner and rail keeps the ratio of its own bench figure. The VSS plane under the rails adds its measured increment to every unit. The split reproduces the extracted figures of that unit. Against the extracted 75 fF unit with 0.84 um nfets at L = 0.15 um, at the three locked corners on both rails, open and connected, it is +8.2 % off at worst (connected vcp at ss_125). It reads high, because the channel share of a shorter switch is taken in proportion to width alone. The split has not been held against a wider switch.

| Corner | Cg step 1 (fF) | k1 | Cg step 8 (fF) | k8 | Full scale (V) | LSB (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 181.4 | 1.209 | 309.3 | 2.062 | +/-0.8148 | 6.3655 |
| ss_125 | 185.3 | 1.235 | 321.1 | 2.141 | +/-0.8053 | 6.2917 |
| ff_m40 | 178.3 | 1.189 | 297.5 | 1.983 | +/-0.8224 | 6.4250 |
| ss_m40 | 182.3 | 1.215 | 303.7 | 2.025 | +/-0.8126 | 6.3481 |
| ff_125 (railcap of ff_125_1v62) | 182.1 | 1.214 | 315.0 | 2.100 | +/-0.8130 | 6.3516 |
| ff_125_1v62 | 182.1 | 1.214 | 315.0 | 2.100 | +/-0.8130 | 6.3516 |

## Sampler

C0 is sampled by a bootstrapped `nfet_01v8` on each plate (Abo and Gray), whose gate sits at the input plus the boost while SAMPLE is high. `valdra characterise` sweeps each width of the main switch over the window at every boost with its gate held at the input plus the boost. The track bound takes the peak over the window at each locked corner. The sizing takes the least boost whose track meets its bound with a margin of 2, then the least width at that boost. The boost capacitor follows from VDD Cb/(Cb + Cp), with Cp the gate node of the drawn sampler (16.4 fF at a 0.75 um switch, from the stress bench on its extraction) moved by the change of the switch's gate.

| Boost (V) | Peak tt 27 C | Peak ss 125 C | Peak ff -40 C | Peak ss -40 C | Peak ff 125 C, 1.62 V |
|---|---|---|---|---|---|
| 1 | 9.442 kOhm | 12.510 kOhm | 6.187 kOhm | 25.640 kOhm | 5.774 kOhm |
| 1.1 | 4.765 kOhm | 6.954 kOhm | 3.037 kOhm | 7.331 kOhm | 3.777 kOhm |
| 1.2 | 3.170 kOhm | 4.796 kOhm | 2.041 kOhm | 3.813 kOhm | 2.854 kOhm |
| 1.25 | 2.738 kOhm | 4.179 kOhm | 1.776 kOhm | 3.094 kOhm | 2.564 kOhm |
| 1.3 | 2.426 kOhm | 3.722 kOhm | 1.583 kOhm | 2.624 kOhm | 2.339 kOhm |
| 1.4 | 2.004 kOhm | 3.095 kOhm | 1.325 kOhm | 2.054 kOhm | 2.015 kOhm |
| 1.5 | 1.736 kOhm | 2.687 kOhm | 1.160 kOhm | 1.723 kOhm | 1.794 kOhm |
| 1.6 | 1.552 kOhm | 2.404 kOhm | 1.047 kOhm | 1.509 kOhm | 1.634 kOhm |

The table is the 0.75 um switch. Open, with its gate at VSS and the window's edges on its terminals, it leaks 10.5 pA at ss 125 C and 10.6 pA at ff 125 C. A conversion recharges both boost capacitors from the boost to VDD (0.074 pJ) and drives the control and the clock doubler (0.920 pJ), so the sampler draws 2.070 uW.

## Switch candidates

Each candidate is a transmission gate of nfet_01v8 and pfet_01v8 with its bodies at VSS and VDD, measured directly at every corner over the window. The last column gives the roles whose own settling, or the leakage, it misses at the chosen unit of 75 fF.

| Switch | Peak tt 27 C | Peak ss 125 C | Peak ff -40 C | Peak ss -40 C | Leakage ss 125 C | Leakage ff 125 C | Leakage ff 125 C, 1.62 V | Misses at the chosen unit |
|---|---|---|---|---|---|---|---|---|
| 0.42/0.84 um at L 0.15 um | 28.5 kOhm | 21.6 kOhm | 40.4 kOhm | 537.7 kOhm | 3.34 pA | 5.02 pA | 154 pA | reference, rail |
| 0.42/0.84 um at L 0.18 um | 43.8 kOhm | 27.5 kOhm | 68.2 kOhm | 672.3 kOhm | 3.31 pA | 3.35 pA | 8.94 pA | reference, sharing, rail |
| 0.84/1.68 um at L 0.15 um | 14.3 kOhm | 9.1 kOhm | 23.4 kOhm | 171.8 kOhm | 5.05 pA | 8.67 pA | 305 pA | nothing |
| 0.84/1.68 um at L 0.18 um | 24.5 kOhm | 12.7 kOhm | 52.5 kOhm | 294.8 kOhm | 5.01 pA | 5.03 pA | 7.56 pA | reference, rail |
| 1.26/2.52 um at L 0.15 um | 9.5 kOhm | 6.0 kOhm | 15.3 kOhm | 116.7 kOhm | 6.76 pA | 12 pA | 432 pA | nothing |
| 1.26/2.52 um at L 0.18 um | 18.7 kOhm | 9.0 kOhm | 42.7 kOhm | 247.2 kOhm | 6.73 pA | 6.74 pA | 8.63 pA | reference, rail |
| 1.68/3.36 um at L 0.15 um | 7.0 kOhm | 4.4 kOhm | 11.5 kOhm | 82.9 kOhm | 8.48 pA | 14.7 pA | 526 pA | nothing |
| 1.68/3.36 um at L 0.18 um | 14.7 kOhm | 6.9 kOhm | 34.8 kOhm | 195.3 kOhm | 8.44 pA | 8.45 pA | 9.75 pA | reference, rail |
| 2.52/5.04 um at L 0.15 um | 4.6 kOhm | 2.9 kOhm | 7.6 kOhm | 55.9 kOhm | 11.9 pA | 19.1 pA | 650 pA | nothing |
| 2.52/5.04 um at L 0.18 um | 10.6 kOhm | 4.8 kOhm | 25.5 kOhm | 138.2 kOhm | 11.9 pA | 11.9 pA | 12.7 pA | reference, rail |
| 3.36/6.72 um at L 0.15 um | 3.4 kOhm | 2.1 kOhm | 6.0 kOhm | 42.5 kOhm | 15.3 pA | 27 pA | 1.02e+03 pA | nothing |
| 3.36/6.72 um at L 0.18 um | 7.9 kOhm | 3.7 kOhm | 19.1 kOhm | 102.7 kOhm | 15.3 pA | 15.4 pA | 16.4 pA | nothing |

The crossings bound nothing. At ss -40 C every gate peaks far above the settling limits, and at ff 125 C with 1.62 V the pfet's gate is only 0.27 V above the window's top, so it leaks far more.

The switch power counts each switch's gate and its inverter (2.96 fF) charged once a conversion for every toggle of its role, and the sampler.

| Role | Toggles a conversion | Load (fF) | Energy (pJ) | Power (uW) |
|---|---|---|---|---|
| reference | 16 | 7.75 | 0.402 | 0.837 |
| sharing | 12 | 7.75 | 0.301 | 0.628 |
| rail | 14 | 7.75 | 0.351 | 0.732 |
| sampler | 1 | | 0.994 | 2.070 |

## Thesis case

With Vref = 0.004687 x 2^8 V, LSB = Vref/2^8, T = 300 K and f(8) = 24.792, g = 80.79, the kT/C minimum is 60.9 fF against the thesis's 60 fF (section 2.2.4). The thesis chose 100 fF. The sky130 core differs in its reference, its LSB (the full scale's span over 2^8, with the rails' capacitance), its temperature and its unit, which the full scale and the track set rather than the noise. Its noise rule is the SNDR row with the comparator's budget, because equation 2.28 adds B^2 times the comparator's noise, which the thesis's rule leaves out. C0's own kT/C reaches the input as sampled, and every other source is a voltage across a unit, divided by 1 + k1 at the input.

| Corner | Temperature (K) | LSB (mV) | kT/C minimum by the thesis's rule (fF) | Least unit by the SNDR row (fF) |
|---|---|---|---|---|
| tt_27 | 300 | 6.365 | 33.1 | 22.4 |
| ss_125 | 398 | 6.292 | 44.9 | 30.5 |
| ff_m40 | 233 | 6.425 | 25.2 | 16.9 |

The unit of 75 fF against the thesis's 100 fF is set by the next smaller unit's miss: full scale: +/-0.7773 V at ss_125 is under the +/-0.8 V of the full_scale row.

The largest switch parasitic ratio beta and cross-parasitic ratio gamma that keep every DNL within the row (section 2.1.6) are 0.049 and 0.027 with alpha taken from the rails' capacitance to ground at every step, at the corner where they are least, against 0.038 for beta at alpha = 0. The ground capacitance mitigates both (section 2.1.4). The drawn rail switch gives beta = 0.064. Gamma needs the core's layout and bounds nothing yet.

## Comparator

The offset model is Pelgrom's, with the input nfet's AVT of 4.66 mV um from the device pairs of the characterisation and the pair's share of the variance measured on the extracted cell (0.87). It predicts 3.04 mV for the drawn pair, against 3.39 mV on the 40 sign-off samples (-10 %). For the aim of 3.4 mV the model asks for a pair of 28.8 um a side.

The pair's input-referred noise density at 100 MHz is 2.62e-17 V^2/Hz at mid-integration (gm 3.04e+03 uS, channel noise factor 2.40 from the .noise run at tt 27 C).

An offset Vos gives code 128 a DNL of (7 + k8 - k1) Vos/(Vref/64), because its lower edge is decided at step 1 and its upper at step 8. That is 0.562 LSB a millivolt at ss_125, so 1.60 mV reaches the DNL row and 1.78 mV loses a code. The trim residual may cost 0.35 LSB, so it must stay within 0.62 mV and the step within 1.25 mV. In the model one trim unit steps 0.77 mV at its hottest, and a range of 11.9 mV, 3.5 times the measured offset, takes 26 units at its coldest step of 0.46 mV, so 5 bits on each side. The drawn trim falls short of this sizing. A unit steps about half the 0.77 mV that the model gives, inside the 1.25 mV bound, and code 31 reaches the 11.9 mV range at tt and ss 125 C and falls short at tt 27 C and most in the cold (the comparator design note, section Offset trim).

## Power budget

| Part | Budget | Figure |
|---|---|---|
| comparator | 8 uW | 9.82 uW |
| switches | 3 uW | 4.27 uW |
| references | 1 uW | 0.38 uW |
| margin | 3 uW |  |

The comparator's figure is its measured energy a decision at the worst locked corner, eight decisions a conversion. The references' figure is the charge of C1 and C2 from VREFP and VREFN.
