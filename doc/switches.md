# DAC unit switches

Every switch of the DAC unit is a `tgate`, a transmission gate of `nfet_01v8` and `pfet_01v8` with its own inverter. Its bodies stay at VSS and VDD, never at a terminal. The unit carries eight of them, four on each plate, and every role uses the nearest candidate that `valdra size` found (0.84/1.68 um at L = 0.25 um), because no transmission gate fits the roles within the leakage ceiling (see the sizing note). This note gives the figures of those switches on the extracted unit at the three locked corners and at the crossings ss -40 C and ff 125 C at 1.62 V, and the budgets that the unit holds within the settling row.

## Testbenches

`valdra bench` writes each testbench from its control part in `lib/valdra/controls/` and places the DAC unit at the pin positions read from `dac_unit.sym`. The controls are ideal pulse sources with 0.2 ns edges, and each low phase is 30 ns (16.67 MHz clock). No bench has noise sources.

| Bench | Circuit | Figures |
|---|---|---|
| `switch` | one unit, each plate held 1 mV above the bias of every other pin, swept from 0 V to the supply | peak on-resistance of each role over its voltages, the larger of the two plates' switches; current from a plate held at the supply or at ground with the other side of its four open switches at the other rail; gate energy of each role a conversion |
| `railcap` | one unit, both rails moved together by 1 V at 100 kHz, every other pin held at 0.9 V | capacitance to ground that the unit adds to each rail, open and connected direct, and the totals of nine units at steps 1 and 8 |
| `track` | C0 on the rails through SAD, LD closed for one low phase | C0's error against the input as LD starts to open, worst of 0.1, 0.28, 0.4 and 0.6 V |
| `sharing` | a unit at 1.125/0.675 V joined to a zeroed unit through its RS | each unit's voltage after the low phase against the same connection left 300 ns, worse unit |
| `step` | C1 (VREFN on plate A) connected crossed through SAC onto C0 holding -0.1, -0.28, -0.4 or -0.6 V on the rails | VCP - VCM after the low phase against 300 ns, times two, worst input |
| `leakage` | a floating unit, one plate at the supply and the other at ground, with three open switches of each plate holding the supply | droop of the unit's voltage over a 480 ns conversion, either plate high |

The role voltages are those of the sizing: sampling 0 to 1.8 V (clipped to the supply), reference and rail 0.45 to 1.35 V, and sharing 0.675 to 1.125 V. LD serves sampling and the references, RS the sharing and SAD with SAC the rails.

Each track run starts with C0 and the rails holding the opposite input. That step is larger than the residue that a finished conversion leaves on the rails, so it bounds it. The error is read before LD opens, so charge injection is not counted here.

The rails of the `track` and `step` benches carry 25 fF each outside the cells, the estimate of the comparator benches, and 33 fF for the comparator's input. That capacitance was measured on the extracted comparator at tt 27 C with CLKC low and both inputs at 0.9 V (32.5 and 32.7 fF).

The gate energy of a control is its charge on the rising edge times the supply, as the logic that drives it would draw it, plus the charge from VDD over its whole cycle. A conversion toggles the LD of C0 once (sampling), the LD of C1 to C8 once (reference), RS[5:0] once (sharing) and one rail control of each of C1 to C7 (rail). SCMP holds the SAD of C0 closed throughout, so it costs nothing.

The `railcap` totals count every unit of the core on the rails. Step 1 has C0 connected and eight units open, and step 8 has C0 to C7 connected and C8 open.

## Running the benches

The four budget benches are rows of `signoff/prs_core.toml`, so `signoff run` runs them on the extracted unit at the three locked corners. `signoff/crossings.toml` is a study that takes no locked limits and holds only stretch rows, so it gates nothing. It runs all six benches at the locked corners and at both crossings:

    taskset -c 2,3 signoff sim signoff/prs_core.toml track sharing step leakage --samples 0 --out /tmp/dac_budgets
    taskset -c 2,3 signoff sim signoff/crossings.toml switch railcap track sharing step leakage --samples 0 --out /tmp/dac_study
    taskset -c 2,3 signoff sim signoff/crossings.toml track --corner ss_m40 --samples 0 --out /tmp/dac_track

Add `--schematic` to run on `build/netlist/dac_unit.spice`. Note that the schematic netlist carries no junction area, so it reads about half the hot leakage and a sixth of the extracted unit's rail capacitance when the unit is open. All six benches take about 11 s of CPU a corner on the extracted unit.

## Budgets

The budgets are rows of the project's own in `signoff/prs_core.toml`. `budget_leakage` runs each corner's process at 125 C, because leakage only matters hot. The figures below come from the first command above, on the extracted unit.

| Row | Limit | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| `budget_track` | 0.7 mV | 10.32 mV | 0.417 mV | 50.43 mV |
| `budget_sharing` | 1.4 mV | 0.008 mV | 0.055 mV | 2.36 mV |
| `budget_step` | 0.1 LSB | 0.0018 LSB | 0.0056 LSB | 0.299 LSB |
| `budget_leakage`, at 125 C | 0.1 LSB | 0.053 LSB | 0.036 LSB | 0.092 LSB |

Track misses at tt 27 C and ff -40 C, and sharing and step miss at ff -40 C. Each worst case lies where a plate ends near 1 V, in the band where both devices are close to threshold. At ff -40 C C0 is 50.4 mV off for 0.28 V and 40.1 mV off for 0.4 V, but only 0.42 mV off for 0.6 V, whose plates end at 0.6 and 1.2 V. The step error at ff -40 C is 0.24 LSB for -0.1 V and 0.30 LSB for -0.28 V, and 0.0010 LSB for -0.6 V. The leakage row holds with 7.5 % to spare at ff 125 C.

## Switch figures

The figures below come from the second command above, on the extracted unit. Every role uses the same switch, and its peak lies inside every role's range, so the four roles read the same on-resistance.

| Figure | tt 27 C | ss 125 C | ff -40 C | ss -40 C | ff 125 C, 1.62 V |
|---|---|---|---|---|---|
| Peak on-resistance, every role (kOhm) | 57.1 | 21.9 | 189.9 | 703.8 | 24.4 |
| At (V) | 1.000 | 0.975 | 1.025 | 1.025 | 0.875 |
| Plate current, supply across four open switches (pA) | 7.4 | 117.6 | 7.2 | 7.2 | 232.5 |
| Track error (mV) | 10.32 | 0.417 | 50.43 | 153.2 | 0.585 |
| Sharing error (mV) | 0.008 | 0.055 | 2.36 | 41.3 | 0.052 |
| Step 2 error (LSB) | 0.0018 | 0.0056 | 0.299 | 5.93 | 0.0018 |
| Droop at the corner's own temperature (LSB) | 0.0031 | 0.036 | 0.0035 | 0.0027 | 0.088 |

The sizing needs at most 21.2 kOhm for sampling, 35.7 kOhm for the references, 71.4 kOhm for sharing and 30.5 kOhm for the rails. With the supply across every open switch, a plate draws 117.6 pA at ss 125 C and 232.5 pA at ff 125 C and 1.62 V, against the 190 pA that the 0.1 LSB droop allows a plate over one conversion. At ff 125 C and 1.8 V it draws 244.6 pA, from this command:

    taskset -c 2,3 signoff sim signoff/crossings.toml switch --corner ff_m40 --at temp=125 --samples 0 --out /tmp/dac_hot

The droop bench, where three of each plate's four switches hold the supply, still meets its row. The cold plate currents of 7.2 pA are ngspice's gmin of 1 pS across the plate's junctions, not leakage. No plate current comes near what a forward-biased junction would draw, which proves that the bodies are at VSS and VDD.

### Gate energy

Energy a conversion, in pJ, from the `switch` bench on the extracted unit.

| Role | tt 27 C | ss 125 C | ff -40 C | ss -40 C | ff 125 C, 1.62 V |
|---|---|---|---|---|---|
| sampling | 0.058 | 0.059 | 0.057 | 0.056 | 0.051 |
| reference | 0.463 | 0.475 | 0.458 | 0.452 | 0.411 |
| sharing | 0.305 | 0.314 | 0.302 | 0.297 | 0.275 |
| rail | 0.403 | 0.414 | 0.399 | 0.394 | 0.359 |
| sum | 1.229 | 1.264 | 1.216 | 1.199 | 1.096 |

At 2.0833 MS/s the worst sum of the table is 2.63 uW, and ff 125 C at 1.8 V gives 1.407 pJ (2.93 uW, from the `--at temp=125` command above), both inside the switches' 4 uW share of the power row. The sizing estimates 1.38 pJ (2.87 uW) from the gate capacitance, with the 14 rail toggles that the FSM makes. The control tracks run under the switches, so each control's wiring is shorter than when they ran above them, which is why the energy is below the estimate.

### Rail capacitance

Capacitance to ground in fF that one unit adds to each rail, from the `railcap` bench on the extracted unit, with the totals of nine units at steps 1 and 8.

| Case | Rail | tt 27 C | ss 125 C | ff -40 C | ss -40 C | ff 125 C, 1.62 V |
|---|---|---|---|---|---|---|
| unit open | VCP | 8.6 | 8.8 | 8.3 | 8.7 | 8.5 |
| unit open | VCM | 9.3 | 9.6 | 9.1 | 9.5 | 9.3 |
| connected through SAD | VCP | 23.6 | 25.0 | 22.2 | 22.9 | 24.3 |
| connected through SAD | VCM | 23.8 | 25.2 | 22.4 | 23.1 | 24.5 |
| step 1, nine units | VCP | 92.0 | 95.4 | 88.7 | 92.4 | 92.1 |
| step 1, nine units | VCM | 98.4 | 101.9 | 95.1 | 98.8 | 98.6 |
| step 8, nine units | VCP | 197.1 | 208.8 | 186.1 | 191.9 | 202.6 |
| step 8, nine units | VCM | 199.5 | 211.2 | 188.5 | 194.3 | 205.0 |

These are the figures that the comparator benches take in place of the cells' part of their rail estimate. They are still far above the sizing's estimate of 29.1 fF for the fourteen switches on a rail. At step 1 the rail capacitance to ground with the 25 fF outside the cells and the comparator's 33 fF is 150 fF on VCP and 156 fF on VCM at tt 27 C, which gives k = Cg/(2 Cunit) = 1.15 to 1.20 and a full scale of about +/-0.82 V.

### Where the rail capacitance comes from

The unit is drawn so that VCP and VCM see as little as the plan allows. The control tracks of LD, SAD, SAC and RS run in metal 3 under the switches, so no control wire runs beside a rail or its risers. The rails are 0.3 um wide in metal 3 and lie 1.5 um from the VSS shields on either side, and every riser is metal 2 at 0.14 um. Over the rails the plates have two rows of tracks, and PA and PB change rows once at the centre of the unit. Each MIM half's bottom plate joins the upper row straight below it and its top plate joins the lower row in metal 4, and the four switches of PB are the mirror image of those of PA, so both halves join their plates in the same way.

The table splits the tt 27 C figures of one unit on VCP, for this layout and for the first layout of the unit, which ran the controls over the switches and 0.4 um rails 0.4 um from their shields. The device share is the `railcap` deck run on the extracted netlist with its wiring capacitors removed, and the junction share is the same run with the rail's drain and source areas set to zero. The wiring shares are the extracted netlist's capacitors between VCP and each net. An open unit's plates float, so its plate share is what remains of the bench figure. In a connected unit the plate joined to the rail brings all of its own capacitance to ground, and the shares add up to the bench figure within 0.3 fF.

| Share (fF) | Open, first layout | Open | Connected, first layout | Connected |
|---|---|---|---|---|
| junctions of the rail's two switches | 1.36 | 1.36 | 1.36 | 1.36 |
| other device capacitance (overlap, the closed channel, PA's switches) | 1.39 | 1.39 | 9.70 | 9.70 |
| rail wiring to VSS (shields, straps, substrate) | 4.13 | 2.49 | 4.13 | 2.49 |
| rail wiring to VDD (well, supply rail) | 0.68 | 0.84 | 0.68 | 0.84 |
| rail wiring to the controls and the switch inverters | 1.33 | 0.42 | 1.33 | 0.42 |
| through the floating plates | 2.49 | 2.06 | | |
| PA's wiring to every other net but VCM and PB | | | 11.43 | 8.77 |
| bench figure | 11.38 | 8.55 | 28.34 | 23.57 |

The connected device share holds PA's junctions (2.71 fF), the overlap of PA's other three switches and the channel of the closed SAD. What is left is set by the switch sizes and the rail spacing. Spacings of 1.0, 2.5 and 3.5 um gave an open VCP of 8.9, 8.4 and 8.4 fF and a connected VCP of 23.7, 23.8 and 24.2 fF, because the rail's fringe then goes to the substrate and the plate risers grow longer. Each rail switch could share its rail diffusion with the other switch on the same rail only with a new two-switch cell, which was not drawn.

PA's MIM bottom plate carries roughly 1 fF of PA's 4.70 fF to VSS, from the kit's metal 3 area and fringe coefficients. In the first layout PA had 5.26 fF of wiring to VSS and PB 4.42 fF, with 5.72 fF of wiring between them, because CPB's bottom plate reached PA through a metal 2 jumper under the PB track. Now PA has 4.70 fF and PB 4.70 fF to VSS, and 11.60 and 11.52 fF to every net but the other plate, with 6.24 fF of wiring between them. The connected figures of VCP and VCM differ by 0.2 fF, against 1.5 fF in the first layout.

The VSS plane under the rails is not drawn. A metal 1 plane under the rails and shields, tied at the straps, passes DRC and LVS but raises the tt 27 C figures from 8.6 to 9.8 fF (VCP) and 9.3 to 11.4 fF (VCM) for an open unit and from 23.6 to 28.1 fF and 23.8 to 29.1 fF for a connected one, because every plate and rail riser then crosses it.

## Windows

The benches give every connection the whole 30 ns low phase. The FSM asserts SAMPLE for 24.4 ns, holds RS closed for 25.7 ns and leaves the rails 27.7 ns between a change of SAD or SAC and the rise of CLKC (see the FSM note), so the settling figures above are the best that the core can reach.
