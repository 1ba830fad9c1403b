<!-- Written by tclsh bin/valdra size from the design targets, the characterised process and the specification's limits. Do not edit. -->

# Sizing

This note is written by `tclsh bin/valdra size` from the process constants that `tclsh bin/valdra characterise` measures with ngspice on the kit's models, so every figure below comes from that run. Equation and section numbers are those of "Passive Reference-Sharing SAR ADC for Ultra Low Power Applications" (Jara Toro, 2016).

## Thesis case and sky130 case

The thesis takes the unit capacitor as the smallest one whose sampling, reference-sharing and charge-sharing noise, g(B) kT/C, stays within (LSB/2)^2 (section 2.2.4). Valdra repeats that case first and then sizes the sky130 core. The table gives every quantity where the two differ.

| Quantity | Thesis | sky130 core | Reason |
|---|---|---|---|
| Reference and full scale | Vref = 1.2 V | 3.6 V differential | the core's references give +/-1.8 V |
| LSB | 4.6875 mV (Vref / 2^8) | 14.0625 mV (full scale / 2^8) | LSB definition and full scale |
| Temperature | 300 K | 398 K | the hottest locked corner, ss 125 C |
| f(8) and g(8) | 24.792 and 80.79 | the same | both depend on the resolution only |
| kT/C minimum | 60.9 fF (quoted as 60 fF) | 9.0 fF | the larger LSB outweighs the higher temperature |
| Noise rule | (LSB/2)^2 | SNDR of 44 dB with 0.6 mV rms of comparator noise, 24.7 fF | equation 2.28 multiplies the comparator's noise by B^2, which the thesis's rule leaves out |
| Unit capacitor | 100 fF, 1.64 times the minimum | 65 fF | the larger of the noise minimum with the thesis's margin (40.6 fF) and the beta limit of the smallest switch candidate (62.8 fF), rounded up to 5 fF |
| Switch parasitic ratio beta | not given | 0.103 for the rail switch below, at most 0.038 | the rail switch's gate capacitance against the unit |
| Track time | equation 2.32 with R C / 2 | 7.9 time constants of 2 R (C0 + rail) within the 30 ns low phase | the rails are sampled with C0, and R is the peak over 0 to 1.8 V |

The thesis chose 100 fF, above its minimum, to reduce the effect of the switches' parasitic capacitance and to tolerate the layout's cross parasitics (section 2.5). Valdra keeps that margin over the noise minimum and checks the switches' parasitic ratio beta directly.

The kT/C minimum of the sky130 core at each corner's temperature is below.

| Corner | kT/C minimum |
|---|---|
| tt_27 | 6.8 fF |
| ss_125 | 9.0 fF |
| ff_m40 | 5.3 fF |
| ss_m40 | 5.3 fF |
| ff_125 | 9.0 fF |

The largest switch parasitic ratio beta and cross-parasitic ratio gamma that keep every DNL within the row (section 2.1.6) are 0.038 and 0.019. The smallest switch candidate has 2.39 fF of gate, which sets the unit's floor. At the chosen unit the rail switch below gives beta = 0.103, and the attenuation h of equation 2.16 at step 8 is 0.1196 against the ideal 0.125. No rail switch fits yet, so that beta is the nearest candidate's, and the unit capacitor must be sized again with the switch that closes the rail role.

## Switches

Each switch is a transmission gate of nfet_01v8 and pfet_01v8 with its bodies at VSS and VDD. Each role is sized from its peak on-resistance over the voltages that it passes, at every locked corner, and must leak less than the ceiling at ss 125 C and ff 125 C. The ceiling is 47.6 pA a switch, the 0.1 LSB droop of one plate of the unit over one conversion shared by its four switches. Of the candidates that meet both, the one with the least gate capacitance is taken. The crossings ss -40 C and ff 125 C at 1.62 V bound nothing and are reported.

| Role | Voltages | nfet/pfet W (um) | L (um) | Largest R allowed | tt 27 C | ss 125 C | ff -40 C | ss -40 C | ff 125 C, 1.62 V | Leakage |
|---|---|---|---|---|---|---|---|---|---|---|
| sampling | 0.0 to 1.8 V | none fits, nearest 0.84/1.68 | 0.25 | 21.2 kOhm | 57.1 kOhm at 1 V, too slow | 21.9 kOhm at 0.975 V, too slow | 190.3 kOhm at 1.025 V, too slow | 705.2 kOhm at 1.025 V, too slow | 24.4 kOhm at 0.875 V, too slow | 40.4 pA |
| reference | 0.45 to 1.35 V | none fits, nearest 0.84/1.68 | 0.25 | 35.7 kOhm | 57.1 kOhm at 1 V, too slow | 21.9 kOhm at 0.975 V | 190.3 kOhm at 1.025 V, too slow | 705.2 kOhm at 1.025 V, too slow | 24.4 kOhm at 0.875 V | 40.4 pA |
| sharing | 0.675 to 1.125 V | none fits, nearest 0.84/1.68 | 0.25 | 71.4 kOhm | 57.1 kOhm at 1 V | 21.9 kOhm at 0.975 V | 190.3 kOhm at 1.025 V, too slow | 705.2 kOhm at 1.025 V, too slow | 24.4 kOhm at 0.875 V | 40.4 pA |
| rail | 0.45 to 1.35 V | none fits, nearest 0.84/1.68 | 0.25 | 30.5 kOhm | 57.1 kOhm at 1 V, too slow | 21.9 kOhm at 0.975 V | 190.3 kOhm at 1.025 V, too slow | 705.2 kOhm at 1.025 V, too slow | 24.4 kOhm at 0.875 V | 40.4 pA |

These bounds are not met. The sizes file carries the nearest candidate of each role named below with fits 0, so that the cells can be drawn and measured, and the role stays open:

- No switch size fits role sampling: settling needs at most 21.2 kOhm at every locked corner, but the lowest peak within the leakage ceiling of 48 pA is 190.3 kOhm at ff_m40 (0.84/1.68 um, L 0.25 um).
- No switch size fits role reference: settling needs at most 35.7 kOhm at every locked corner, but the lowest peak within the leakage ceiling of 48 pA is 190.3 kOhm at ff_m40 (0.84/1.68 um, L 0.25 um).
- No switch size fits role sharing: settling needs at most 71.4 kOhm at every locked corner, but the lowest peak within the leakage ceiling of 48 pA is 190.3 kOhm at ff_m40 (0.84/1.68 um, L 0.25 um).
- No switch size fits role rail: settling needs at most 30.5 kOhm at every locked corner, but the lowest peak within the leakage ceiling of 48 pA is 190.3 kOhm at ff_m40 (0.84/1.68 um, L 0.25 um).

Width alone does not close a role, because the kit's models are binned and a wider gate at the same length does not lower the peak in proportion, while the leakage grows with the width. The next step is a bootstrapped nfet sampling switch, and a bootstrap costed for every role that passes the weak band near 1 V.

The switch power counts each switch's gate and its inverter (2.96 fF) charged once a conversion for every toggle of its role. A role that no size fits is counted with its nearest candidate.

| Role | Toggles a conversion | Load (fF) | Energy (pJ) | Power (uW) |
|---|---|---|---|---|
| sampling | 2 | 9.67 | 0.063 | 0.131 |
| reference | 16 | 9.67 | 0.501 | 1.045 |
| sharing | 12 | 9.67 | 0.376 | 0.783 |
| rail | 14 | 9.67 | 0.439 | 0.914 |

## Comparator

The offset model is Pelgrom's, with the pfet's AVT of 5.17 mV um from the device pairs of the characterisation and the pair's share of the variance measured on the extracted cell (0.89). It predicts 3.02 mV for the drawn pair, against 3.3 mV on the 40 sign-off samples (-9 %). For the aim of 3.4 mV the model asks for a pair of 34.6 um a side. The pair stays as closed on the offset bench, because the plan closes it on the measured figure.

The pair's input-referred thermal noise density is 2.49e-17 V^2/Hz at mid-integration (gm 1.47e+03 uS, channel noise factor 1.11 from the .noise run).

An offset of 1.81 mV costs the 0.9 LSB of the DNL row at codes 127 and 128, and 2.01 mV loses a code (equation 2.33). The trim residual may cost 0.35 LSB, so it must stay within 0.70 mV and the step within 1.41 mV. The step of one trim unit is 0.77 mV at its hottest, which is inside that bound. The range of 11.5 mV is 3.5 times the measured offset, and takes 26 units at the coldest step of 0.46 mV, so 5 bits on each side.

## Power budget

| Part | Budget | Figure |
|---|---|---|
| comparator | 8 uW | 10.90 uW |
| switches | 4 uW | 2.87 uW |
| references | 1 uW | 0.33 uW |
| margin | 2 uW |  |

The comparator's figure is its measured energy a decision at the worst locked corner, eight decisions a conversion. The references' figure is the charge of C1 and C2 from VREFP and VREFN.

## Full scale

Each rail's capacitance to ground is sampled with C0, so the full scale shrinks to +/-1.8/(1+k) V with k = Cg/(2 Cunit). Cg is estimated from 25 fF outside the comparator (the benches' figure until the core is extracted), 29.1 fF of the fourteen switches on the rail and 5.4 fF of the comparator's cancellation capacitor. This gives k = 0.458 and a full scale of +/-1.235 V.
