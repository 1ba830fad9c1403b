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

    taskset -c 2,3 signoff sim signoff/prs_core.toml track sharing step leakage --samples 0 --out build/study/dac_budgets
    taskset -c 2,3 signoff sim signoff/crossings.toml switch railcap track sharing step leakage --samples 0 --out build/study/dac_study
    taskset -c 2,3 signoff sim signoff/crossings.toml track --corner ss_m40 --samples 0 --out build/study/dac_track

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

    taskset -c 2,3 signoff sim signoff/crossings.toml switch --corner ff_m40 --at temp=125 --samples 0 --out build/study/dac_hot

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

## Bootstrapped switch study

The bootstrapped switch is an nfet whose gate is lifted above the voltage at A by a boost capacitor that was charged to VDD while the switch was open. Because its gate-to-source voltage stays near 1.4 V over the whole range, its on-resistance no longer peaks in the weak band near 1 V, where the transmission gate `tgate` is slowest. The cell `bootstrap_switch` is in `study/bootstrap_switch.spice`, with the ports of `tgate`. It is a study cell: it has a schematic netlist only, and it is not placed in `dac_unit`.

| Port | Function |
|---|---|
| VDD, VSS | supply and ground |
| A | switch terminal that the boost follows (the driven side where there is one) |
| B | other switch terminal |
| EN | closes the switch while high |

### Circuit

| Device | Type, W/L (um) | Connection | Function |
|---|---|---|---|
| XMSWITCH | nfet 0.84/0.2 | A to B, gate `gate`, body VSS | the switch |
| XMFOLLOW | nfet 0.84/0.2 | `bottom` to A, gate `gate` | ties the boost capacitor's bottom plate to A while closed |
| XCBOOST | MIM 3.5 x 3.5 um (about 26 fF) | capm plate `top`, metal 3 plate `bottom` | boost capacitor |
| XMCHARGE | pfet 0.42/0.5, body `top` | VDD to `top`, gate `gate` | charges the capacitor to VDD while open |
| XMGROUND | nfet 0.42/0.15 | `bottom` to VSS, gate `enb` | holds the bottom plate at VSS while open |
| XMTOP | pfet 0.42/0.15, body `top` | `top` to `gate`, gate `drive` | places the charged capacitor on the gate |
| XMRELEASE | pfet 0.42/0.15 | VDD to `drive`, gate EN | keeps XMTOP off while open |
| XMSTART | nfet 0.42/0.15 | `drive` to `bottom`, gate EN | turns XMTOP on at the rising edge |
| XMHOLD | nfet 0.42/0.15 | `drive` to `bottom`, gate `gate` | holds `drive` at A when A is above VDD - Vt |
| XMSHIELD | nfet 0.42/0.15 | `gate` to `middle`, gate VDD | cascode that keeps the boosted gate off XMDISCHARGE |
| XMDISCHARGE | nfet 0.42/0.15 | `middle` to VSS, gate `enb` | discharges the gate while open |
| XMINVP, XMINVN | pfet 0.84/0.15, nfet 0.42/0.15 | EN to `enb` | complementary enable, as in `tgate` |

The bodies of the nfets are at VSS and that of XMINVP and XMRELEASE at VDD. XMCHARGE and XMTOP sit in their own n-well tied to `top`, as in the textbook circuit, because `top` rises above VDD while the switch is closed. Every diffusion is given the area of a contacted end (0.29 um), so the junctions count before a layout exists.

The switch device was sized for leakage first. With the gate at 0 V and VDD across it, the kit's models give 15 pA at ff 125 C (1.62 V) for 0.84/0.2 um against 64 pA for 0.42/0.25 um, so the wider device leaks less in its bin. XMFOLLOW is the same device, so the two leakages at A add to about 30 pA before junctions. The boost capacitor was then sized for the on-resistance of the sampling role at its top (1.8 V, where body effect lifts the threshold most). A 2 x 2 um capacitor meets 21.2 kOhm with no wiring, but 2 fF more on `gate` lifts its peak to 1.6 MOhm at ss -40 C. At 3.5 x 3.5 um the peak is 2.1 kOhm, and 8.0 kOhm with 4 fF more on `gate`. The boost then reaches 1.26 to 1.45 V.

### Running the study

The study configuration `signoff/bootstrap.toml` lists both cells and three decks under `study/`. Every row in it is a stretch row, so it gates nothing, and it is not part of `signoff/prs_core.toml`. You run one corner with:

    taskset -c 0,1 signoff sim signoff/bootstrap.toml resistance leakage cycle --corner C --samples 0 --schematic --out build/study/bootstrap_C

Without `--schematic`, `tgate` is simulated on its extracted netlist (build/layout/tgate.gds) and `bootstrap_switch` on its schematic. Every run empties its `--out` folder, so each corner has its own.

| Deck | Measures |
|---|---|
| `study/resistance.sp` | on-resistance with 1 mV across the switch at every 25 mV from 0 V to VDD, read 30 ns after each closing, the boost, the boost droop over 480 ns closed at 1.35 V, and the time constant of a 10 mV step into 1 pF at 0.9 V |
| `study/leakage.sp` | current at every terminal of the open switch with VDD across it, in both directions |
| `study/cycle.sp` | one on-off cycle (30 ns closed) at 0, 0.45, 0.675, 0.9, 1.125, 1.35 V and VDD: energy, charge left on a 65 fF unit, voltage across each device |

The bootstrapped switch is read at B alone, because the current at A also charges the follower. Both decks with a transient use Gear integration, because trapezoidal ringing on the floating boost nodes is larger than the 1 mV sense. The energy is the charge from VDD over the cycle times VDD, plus the charge into EN during its rising edge times VDD, as logic driving EN would draw. The charge is read in two set-ups. With A driven and the unit at B floating (sampling and reference), the figure is the pedestal left on B after turn-off. With a floating 65 fF unit on each side (sharing and rail), the figures are the shift of the joined units at turn-on and the further shift at B at turn-off.

### Results

The figures of `bootstrap_switch` below come from the `--schematic` runs. Those of `tgate` come from the runs without it (extracted netlist), except where a row says schematic. One LSB is 14.0625 mV.

| Figure | Switch | tt 27 C | ss 125 C | ff -40 C | ss -40 C | ff 125 C, 1.62 V | Limit |
|---|---|---|---|---|---|---|---|
| Peak on-resistance, 0 V to VDD (kOhm) | bootstrapped | 2.42 | 3.40 | 1.81 | 2.33 | 3.22 | 21.2 (sampling) |
| | tgate | 57.1 | 21.9 | 190 | 705 | 24.4 | |
| Peak on-resistance, 0.45 to 1.35 V (kOhm) | bootstrapped | 2.19 | 3.12 | 1.61 | 2.06 | 3.00 | 35.7 (reference), 30.5 (rail) |
| | tgate | 57.1 | 21.9 | 190 | 705 | 24.4 | |
| Peak on-resistance, 0.675 to 1.125 V (kOhm) | bootstrapped | 2.08 | 2.99 | 1.52 | 1.95 | 2.82 | 71.4 (sharing) |
| | tgate | 57.1 | 21.9 | 190 | 705 | 24.4 | |
| Least boost, gate less A (V) | bootstrapped | 1.41 | 1.45 | 1.36 | 1.42 | 1.26 | |
| Boost droop over 480 ns at 1.35 V (mV) | bootstrapped | 1.3 | 2.0 | 1.1 | 1.2 | 2.7 | |
| Time constant into 1 pF at 0.9 V (ns) | bootstrapped | 1.97 | 2.84 | 1.43 | 1.81 | 2.64 | |
| On-resistance at 0.9 V (kOhm) | bootstrapped | 1.97 | 2.85 | 1.43 | 1.82 | 2.66 | |
| Leakage into the low terminal, either direction (pA) | bootstrapped | | 5.6 | | | 15.2 | 47.6 |
| | tgate | | 27.6 | | | 56.5 | |
| | tgate, schematic | | 11.5 | | | 40.4 | |
| Leakage out of A, A at VDD (pA) | bootstrapped | | 34.3 | | | 53.4 | 47.6 |
| Leakage out of B, B at VDD (pA) | bootstrapped | | 17.2 | | | 26.7 | 47.6 |
| | tgate | | 22.3 | | | 51.2 | |
| Energy from VDD an on-off cycle, worst level (pJ) | bootstrapped | 0.0422 | 0.0451 | 0.0398 | 0.0393 | 0.0421 | |
| | tgate | 0.0248 | 0.0256 | 0.0247 | 0.0239 | 0.0250 | |
| Charge drawn from A a cycle, at VDD (fC) | bootstrapped | 14.2 | 16.0 | 12.5 | 14.8 | 12.1 | |
| Pedestal on B from a driven A, worst of 0 V to VDD (mV) | bootstrapped | -15.0 | -15.2 | -15.0 | -14.1 | -14.0 | |
| | tgate | 22.4 | 25.0 | 20.6 | 19.4 | 22.4 | |
| Pedestal on B from a driven A, worst of 0.45 to 1.35 V (mV) | bootstrapped | -14.0 | -14.4 | -14.1 | -13.3 | -13.5 | |
| | tgate | 9.5 | 12.5 | -8.9 | -8.4 | 14.9 | |
| Shift of two joined units at turn-on, worst of 0.45 to 1.35 V (mV) | bootstrapped | -52.2 | -55.6 | -48.2 | -53.6 | -47.6 | |
| | tgate | -12.3 | -15.1 | -10.4 | -9.3 | -17.2 | |
| Shift of B at turn-off, worst of 0.45 to 1.35 V (mV) | bootstrapped | -17.4 | -18.0 | -16.9 | -16.6 | -14.8 | |
| | tgate | -9.4 | 11.9 | -9.3 | -8.6 | 14.4 | |
| Shift at turn-on, worst of 0.675 to 1.125 V (mV) | bootstrapped | -46.9 | -49.8 | -43.3 | -48.1 | -42.3 | |
| | tgate | -6.2 | -8.6 | -4.6 | -3.8 | -10.9 | |
| Shift at turn-off, worst of 0.675 to 1.125 V (mV) | bootstrapped | -17.4 | -18.0 | -16.3 | -16.2 | -14.8 | |
| | tgate | -6.3 | -5.9 | -6.3 | -5.7 | 8.0 | |
| Largest voltage between two terminals, 0 V to VDD (V) | bootstrapped | 3.24 | 3.29 | 3.20 | 3.25 | 2.92 | 1.95 |
| | tgate | 1.82 | 1.83 | 1.82 | 1.82 | 1.64 | |
| Largest voltage between two terminals, 0.45 to 1.35 V (V) | bootstrapped | 2.82 | 2.85 | 2.77 | 2.82 | 2.66 | 1.95 |
| Largest gate to channel voltage of XMSWITCH (V) | bootstrapped | 1.52 | 1.55 | 1.48 | 1.52 | 1.36 | 1.95 |

Leakage is judged at ss 125 C and ff 125 C only. The tgate's resistance is the same on both netlists, and its peak sits between 0.975 and 1.05 V. On the 25 mV grid it is 190 kOhm at ff -40 C and 705 kOhm at ss -40 C, against 174.4 and 615.7 kOhm on the 50 mV grid of `valdra characterise`.

The charge figures in LSB, at the worst corner of each row, are given below with the part that differs between the two plates of a unit. That differential part is taken between levels placed symmetrically about 0.9 V, for example a plate at 1.35 V against its partner at 0.45 V.

| Charge figure | Bootstrapped, mV (LSB) | tgate, mV (LSB) | Budget |
|---|---|---|---|
| Pedestal on one plate, 0 V to VDD | -15.2 (-1.08) | 25.0 (1.78) | |
| Pedestal, plate at VDD less plate at 0 V | -3.0 to -3.8 (0.27) | 32.6 to 39.8 (2.83) | 0.7 mV track |
| Pedestal, plate at 1.35 V less plate at 0.45 V | -1.4 to -2.0 (0.14) | 14.9 to 22.6 (1.61) | 0.7 mV track |
| Net left on two joined units at 0.9 V, on and off | -51 to -61 (-4.4) | -2.9 to -3.2 (-0.23) | |
| Net left, unit at 1.125 V less unit at 0.675 V | -9.8 to -12.7 (-0.90) | under 0.02 | 1.4 mV sharing |
| Turn-on shift, rails at 1.35 V less rails at 0.45 V | -22 to -26 (-1.86) | -14.7 to -22.2 (-1.58) | 1.4 mV sharing |

The tgate's net charge after a sharing cycle cancels because its channel charge returns to the units. The bootstrapped switch does not return it: at turn-on the bottom plate and the follower take about 14 fC at 1 V from A, and at turn-off XMGROUND and XMDISCHARGE dump it to VSS. A sharing or rail switch joins two floating nodes, so all of that charge lands on a unit or on the rails.

The largest voltages of each device of the bootstrapped switch, at ss 125 C over 0 V to VDD, are these:

| Device | Largest voltage (V) | Between |
|---|---|---|
| XMSWITCH, XMFOLLOW, XMHOLD | 3.29 | gate and body (VSS), with the channel formed, so the oxide sees at most 1.55 V |
| XMSHIELD | 3.29 | drain and body, with 2.45 V from drain to source |
| XMSTART, XMRELEASE | 2.01 | `drive` against VDD or EN, because `drive` and `bottom` dip to -0.2 V while the switch opens |
| XMTOP, XMCHARGE | 1.88 | |
| XMINVN, XMGROUND, XMDISCHARGE | 1.87 | |
| XMINVP | 1.84 | |
| XCBOOST | 1.80 | |

The limit used is 1.8 V nominal for the 01v8 devices, and anything above 1.95 V is flagged. The gate-to-body stress of the switch and follower is that of every bootstrapped nfet with its body at VSS. XMSHIELD's 2.45 V from drain to source was read at ss 125 C over the whole sampling range. In the weak band the largest is 2.85 V.

### Cost in the core

The power counts each role's on-off cycles a conversion (sampling 2, reference 16, sharing 12, rail 16) at 2.0833 MS/s with the worst corner's energy, 0.0451 pJ for the bootstrapped switch and 0.0256 pJ for the extracted tgate.

| Switches | Power (uW) | Share |
|---|---|---|
| every role bootstrapped | 4.33 | 4 uW, exceeded |
| every role tgate | 2.46 | 4 uW |
| sampling and reference bootstrapped, the rest tgate | 3.19 | 4 uW |
| sampling bootstrapped, the rest tgate | 2.54 | 4 uW |

By role, bootstrapped switches take 0.19 uW for sampling, 1.50 uW for reference, 1.13 uW for sharing and 1.50 uW for rail. The charge taken from A also loads the references. At ss 125 C, C1 and C2 draw 13.4 fC from VREFP and 8.0 fC from VREFN, and C3 to C8 draw 11.4 fC from VMID on each plate, which adds 0.35 uW to the references' 0.33 uW against their 1 uW.

The devices of one bootstrapped switch cover 4.8 um2 of gate and contacted diffusion, and the boost capacitor 14.3 um2 with its metal 3 plate, about 19 um2 in all against 13.6 um2 for the drawn `tgate`. The 72 switches of nine units then take at least 1,380 um2 against 980 um2. A drawn cell will be larger than that sum, because the n-well tied to `top` must keep its spacing from the VDD well.

### Recommendation

A bootstrap closes the sampling and reference roles within the limits. With A on the driven side (the input or the reference) and B on the unit, the peak on-resistance is at most 3.4 kOhm against 21.2 and 35.7 kOhm at every corner and at both crossings, the unit at B sees at most 26.7 pA against 47.6 pA, and the switches draw 3.19 uW with tgates in the other roles. Its pedestal of about -15 mV is nearly the same on both plates, and the part that differs between them (at most 3.8 mV for sampling at full scale, 2.0 mV for the references) grows with the input like a gain error. It is still past the 0.7 mV track budget, but about ten times smaller than the tgate's. You must accept the gate-to-body stress of up to 3.29 V on XMSWITCH, XMFOLLOW and XMHOLD, and 2.45 V from drain to source on XMSHIELD, before you choose it.

The sharing and rail roles stay open. For them the bootstrapped switch leaves 51 to 61 mV on two joined units each cycle, of which 9.8 to 12.7 mV differs across a shared unit against the 1.4 mV budget. With both of its sides floating it leaks 53.4 pA out of A at ff 125 C, past the 47.6 pA ceiling, and bootstrapping every role takes 4.33 uW. The tgate in those roles keeps its figures: a peak of 190 kOhm at ff -40 C (71.4 and 30.5 kOhm needed) and 56.5 pA of leakage at ff 125 C on the extracted cell.

Two switch cells in the unit break the rule that every role uses one tgate size, so `dac_unit` must be drawn again with a bootstrapped switch on the driven side of each plate if you take this choice.

The project keeps the transmission gate for now. The bootstrap's overstress on four devices needs a thick-oxide device or a cascoded boost path, neither of which the core's three device types allow, and its charge on floating units would open the sharing and rail budgets wider than the tgate's settling does. The three budget rows and both crossings therefore stay in `signoff/pending` with the tgate's figures.
