# DAC unit switches

Every switch of the DAC unit is a `tgate`, a transmission gate of `nfet_01v8` and `pfet_01v8` with its own inverter. Its bodies stay at VSS and VDD, never at a terminal. The unit carries eight of them, four on each plate. `valdra size` gives each role its own least gate (0.84/1.68 um for the reference and rail roles and 0.42/0.84 um for sharing, at L = 0.15 um), and the unit draws every role at the largest of them, because it has one `tgate` cell. C0 is sampled by the bootstrapped `sampler` instead, so no transmission gate carries the input. This note gives the figures of the unit's switches on the extracted unit at the three locked corners and at the crossings ss -40 C and ff 125 C at 1.62 V, the budgets that the unit holds within the settling row, and the sampler.

## Testbenches

`valdra bench` writes each testbench from its control part in `lib/valdra/controls/` and places the DAC unit at the pin positions read from `dac_unit.sym`. The controls are ideal pulse sources with 0.2 ns edges, and each low phase is 30 ns (16.67 MHz clock). No bench has noise sources.

| Bench | Circuit | Figures |
|---|---|---|
| `switch` | one unit, each plate held 1 mV above the bias of every other pin, swept from 0 V to the supply | peak on-resistance of each role over the node window, the larger of the two plates' switches; current from a plate held at the supply or at ground with the other side of its four open switches at the other rail; gate energy of each role a conversion |
| `railcap` | one unit, both rails moved together by 1 V at 100 kHz, every other pin held at 0.9 V | capacitance to ground that the unit adds to each rail, open and connected direct, and the totals of nine units at steps 1 and 8 |
| `track` | C0 on the rails through SAD, LD closed for one low phase | C0's error against the input as LD starts to open, worst of 0.1, 0.28, 0.4 and 0.6 V |
| `sharing` | a unit at 1.125/0.675 V joined to a zeroed unit through its RS | each unit's voltage after the low phase against the same connection left 300 ns, worse unit |
| `step` | C1 (VREFN on plate A) connected crossed through SAC onto C0 holding -0.1, -0.28, -0.4 or -0.6 V on the rails | VCP - VCM after the low phase against 300 ns, times two, worst input |
| `leakage` | a floating unit, one plate at 1.35 V and the other at 0.45 V, with three open switches of each plate holding the node window | droop of the unit's voltage over a 480 ns conversion in code steps, either plate high |

Every role passes voltages inside the node window, 0.45 to 1.35 V, as in the sizing. LD serves sampling and the references, RS the sharing and SAD with SAC the rails.

Each track run starts with C0 and the rails holding the opposite input. That step is larger than the residue that a finished conversion leaves on the rails, so it bounds it. The error is read before LD opens, so charge injection is not counted here.

The rails of the `track` and `step` benches carry 25 fF each outside the cells, the estimate of the comparator benches, and 33 fF for the comparator's input. That capacitance was measured on the extracted comparator at tt 27 C with CLKC low and both inputs at 0.9 V (32.5 and 32.7 fF).

The gate energy of a control is its charge on the rising edge times the supply, as the logic that drives it would draw it, plus the charge from VDD over its whole cycle. A conversion toggles the LD of C0 once (sampling), the LD of C1 to C8 once (reference), RS[5:0] once (sharing) and one rail control of each of C1 to C7 (rail). C0's plates are strapped to the rails, so its rail switches never toggle.

The `railcap` totals count every unit of the core on the rails. Step 1 has C0 connected and eight units open, and step 8 has C0 to C7 connected and C8 open.

## Running the benches

The four budget benches are rows of `signoff/prs_core.toml`, so `signoff run` runs them on the extracted unit at the three locked corners. `signoff/crossings.toml` is a study that takes no locked limits and holds only stretch rows, so it gates nothing. It runs all six benches at the locked corners and at both crossings:

    taskset -c 2,3 signoff sim signoff/prs_core.toml track sharing step leakage --samples 0 --out build/study/dac_budgets
    taskset -c 2,3 signoff sim signoff/crossings.toml switch railcap track sharing step leakage --samples 0 --out build/study/dac_study
    taskset -c 2,3 signoff sim signoff/crossings.toml track --corner ss_m40 --samples 0 --out build/study/dac_track

Add `--schematic` to run on `build/netlist/dac_unit.spice`. Note that the schematic netlist carries no junction area, so it reads about half the hot leakage and a sixth of the extracted unit's rail capacitance when the unit is open. All six benches take about 11 s of CPU a corner on the extracted unit.

## Budgets

The budgets are rows of the project's own in `signoff/prs_core.toml`. `budget_leakage` runs each corner's process at 125 C, because leakage only matters hot, and holds the node window's edges (1.35 and 0.45 V) across three open switches of each plate. The track row takes 0.05 LSB of 6.25 mV, because a sampling error reaches the input as it is, and the step row reads the locked 6.25 mV LSB. Sharing and leakage are voltages across a unit, read in code steps of Vref/64 (14.0625 mV). The figures below come from `signoff run` of `make`, on the extracted 75 fF unit with 0.84/1.68 um gates at L = 0.15 um.

| Row | Limit | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| `budget_track` | 0.3125 mV | 0.0154 mV | 0.0011 mV | 0.0585 mV |
| `budget_sharing` | 1.4 mV | 0.0095 mV | 0.027 mV | 0.0059 mV |
| `budget_step` | 0.1 LSB | 0.0020 LSB | 0.0016 LSB | 0.0020 LSB |
| `budget_leakage`, at 125 C | 0.1 code step | 0.0014 | 0.0013 | 0.0064 |

Every budget is met on these benches, but they still give each connection the whole 30 ns low phase and each rail 25 fF outside the cells with the comparator's 33 fF. The whole core puts about 180 fF on each rail at step 1, and the FSM leaves the track 24.4 ns. With those, `valdra size` puts the track time constant at 11.8 ns at ff -40 C against the 3.11 ns that 0.05 LSB allows, so the track bench reads a best case until it takes the real windows and rails.

## Switch figures

The figures below come from the second command above (`signoff/crossings.toml`, whose ff 125 C corner is at 1.62 V), on the extracted unit. Every role uses the same switch, so the four roles read the same on-resistance.

| Figure | tt 27 C | ss 125 C | ff -40 C | ss -40 C | ff 125 C, 1.62 V |
|---|---|---|---|---|---|
| Peak on-resistance over 0.45 to 1.35 V, every role (kOhm) | 14.3 | 9.09 | 23.4 | 171.6 | 7.16 |
| Plate current, supply across four open switches (pA) | 1557 | 30944 | 215 | 11.3 | 655651 |
| Track error (mV) | 0.0154 | 0.0011 | 0.0585 | 68.1 | 0.00006 |
| Sharing error (mV) | 0.0095 | 0.027 | 0.0059 | 2.24 | 0.0073 |
| Step 2 error (LSB of 6.25 mV) | 0.0020 | 0.0016 | 0.0020 | 2.52 | 0.011 |
| Droop at the corner's own temperature, window's edges (code step) | 0.0014 | 0.0013 | 0.0016 | 0.0012 | 0.383 |

With the supply across them the short gates leak far past any ceiling, but the node window never puts it there. With the window's edges on its terminals one gate leaks 8.7 pA at ff 125 C and 1.8 V (`budget_leakage` reads 0.0064 code step) and 305 pA at 1.62 V, where the pfet's gate is only 0.27 V above the window's top. The droop of 0.383 code step at that crossing stands in `signoff/pending`. At ss -40 C every budget misses, as the plan expects for any transmission gate.

### Gate energy

Energy a conversion, in pJ, from the `switch` bench on the extracted unit.

| Role | tt 27 C | ss 125 C | ff -40 C | ss -40 C | ff 125 C, 1.62 V |
|---|---|---|---|---|---|
| sampling | 0.055 | 0.056 | 0.055 | 0.053 | 0.049 |
| reference | 0.439 | 0.450 | 0.436 | 0.427 | 0.394 |
| sharing | 0.289 | 0.297 | 0.286 | 0.279 | 0.262 |
| rail | 0.383 | 0.392 | 0.380 | 0.372 | 0.343 |
| sum | 1.165 | 1.195 | 1.158 | 1.132 | 1.049 |

At 2.0833 MS/s the worst sum is 2.49 uW, inside the switches' 3 uW share of the power row. The sizing estimates 2.30 uW from the gate capacitance, with the 14 rail toggles that the FSM makes.

## Windows

The benches give every connection the whole 30 ns low phase. The FSM asserts SAMPLE for 24.4 ns, holds RS closed for 25.7 ns and leaves the rails 27.7 ns between a change of SAD or SAC and the rise of CLKC (see the FSM note), so the settling figures above are the best that the core can reach.

## Sampler

C0's plates are strapped to VCP and VCM, and each is driven from its input by a bootstrapped `nfet_01v8` in the topology of Abo and Gray ("A 1.5-V, 10-bit, 14.3-MS/s CMOS Pipeline Analog-to-Digital Converter", 1999). While SAMPLE is low the boost capacitor is charged to VDD through an nfet whose gate comes from a small clock doubler, and the main gate is held at VSS through a cascode. While SAMPLE is high the capacitor is placed between the input and the gate, so the gate sits at the input plus the boost. The cell `sampler` is written by `valdra schematic` from the `sampler` block of `design/sizes.tcl`, from one device table (`valdra::sampler::devices`) that the stress bench reads too. `layout/sampler.tcl` draws it from the same table.

| Port | Function |
|---|---|
| VDD, VSS | supply and ground |
| VIP, VIM | inputs |
| VCP, VCM | C0's top and bottom plates, strapped to the rails |
| SAMPLE | track while high (the FSM's SAMPLE) |

### Circuit

Each half has its own devices (suffix `_p` for VIP to VCP, `_m` for VIM to VCM). The control and the clock doubler are shared. Every length is 0.15 um except MSTOP's.

| Device | Type, W (um) | Connection | Function |
|---|---|---|---|
| MSWITCH | nfet, from the sizing | input to rail, gate `gate`, body VSS | the switch |
| CBOOST | MIM, from the sizing | `top` over `bottom` | boost capacitor |
| MFOLLOW | nfet 0.42 | input to `bottom`, gate `gate` | puts the input on the bottom plate while closed |
| MJOIN | pfet 1.0, body `top` | `top` to `gate`, gate `drive` | places the charged capacitor on the gate |
| MKEEP | nfet 0.42 | `drive` to `bottom`, gate `gate` | holds `drive` at the input while closed |
| MSTART | nfet 0.42 | `drive` to `bottom`, gate `sample_delayed` | turns MJOIN on at the start |
| MSTOP | pfet 0.42, L 0.5 | VDD to `drive`, gate `sample_delayed` | holds MJOIN off while open |
| MCHARGE | nfet 0.42 | VDD to `top`, gate `boosted` | charges the top plate to VDD while open |
| MGROUND | nfet 0.42 | `bottom` to VSS, gate `sample_bar` | grounds the bottom plate while open |
| MCASCODE | nfet 0.84 | `gate` to `middle`, gate VDD | keeps the boosted gate off MRELEASE |
| MRELEASE | nfet 0.42 | `middle` to VSS, gate `release` | releases the gate while open |
| CBOTTOM | MIM 5 x 5 um | `bottom` to VSS | slows the bottom plate at turn-on |
| MDOUBLER_A, _B, MPRIME_A, _B, CDOUBLER_A, _B | nfets 0.42, MIMs 3.2 x 3.2 um | VDD to `boosted` and `boosted_bar` | clock doubler, primed to VDD, that drives both MCHARGE gates |
| inverters, NAND, NOR | nfet 0.42, pfet 0.42 | from SAMPLE | `sample_bar`, the delay chain to `sample_delayed` and `sample_late`, `release`, `release_bar` and `release_late` |
| CLOAD, CRELEASE | MIMs 1.5 x 1.5 um, 3 x 3 um | logic nodes and `release` to VSS | slow every logic edge |

The order of the edges is the point of the circuit (design review R27). At turn-off the bottom plate is grounded first (`sample_bar` is the NAND of SAMPLE and `sample_late`, so it rises one gate after SAMPLE falls), which brings the gate down from the input plus the boost to about the boost. Only then, after the delay chain, does `release` rise and pull the gate to VSS through MCASCODE, so the cascode never holds the boosted gate against a source at VSS. The doubler follows `release`, so MCHARGE cannot conduct while the top plate sits above VDD. At turn-on `release` falls at once, `sample_bar` falls after `sample_late`, and MSTART and MSTOP switch after the delay, so nothing fights the gate as it rises. The grounded MIM loads on the logic nodes slow each edge, because a fast edge on a lightly loaded node overshoots a rail by 0.1 to 0.16 V through the next device's gate overlap and forward biases its junction. The doubler's nodes are primed to VDD by two nfets, because at reset they start near 0 V and the first open phase would charge the top plate only to about 1 V.

The main switch and the boost capacitor come from `valdra size`: a 0.75/0.15 um switch and a 37.2 fF boost capacitor (4.16 um square), for a boost of 1.25 V at the window's top (see the sizing note). The sizing takes the gate node Cp from the stress bench on the extraction (16.4 fF at tt 27 C), because the wiring on the gate, top and middle nets roughly doubles the schematic's 7.2 fF. The boost floor of 1.25 V keeps the boost above 1.0 V at ff 125 C and 1.62 V, where it is about 0.82 of its 1.8 V value. The doubler's capacitors are 3.2 um square, because `boosted` spans the cell and carries about 12 fF of wiring, and with 1.4 um capacitors it lifted by only 0.08 V on the extraction, so the boost capacitors never charged. The track time constant Rs (Cg + 2 C0) is 1.40 ns at ss 125 C against the 3.11 ns that 0.05 LSB in the 24.4 ns of SAMPLE allows, with 185 fF a rail at step 1. Test `size-8.6` holds that formula against a transient of C0 and the rails through the sampler's switch with its gate held at the input plus the boost (0.747 ns against 0.745 ns at tt 27 C), and test `sampler_layout-2.2` holds the `track` bench on the extraction against the network's slow pole with the characterised on-resistance (0.865 ns against 0.888 ns).

### Layout

The two halves are mirror images in devices and routing, with the shared control and the doubler between them, because the differential pedestal bends wherever the halves differ. A first draw, mirrored in placement only, left the gate and top nets of the two halves 9 and 18 % apart in wiring and bent the pedestal by 0.50 mV at tt 27 C. Each half's `join` pfet sits in its own n-well tied to its `top` net, apart from the VDD well, and a closed ring of substrate taps surrounds the cell. VCP and VCM leave at the top over the ring beside grounded metal 3 shields, and VIP and VIM at the bottom. A grounded metal 3 column runs between each half's `drive` and `middle` trunks. The cell is about 40 x 30 um.

| Net, extracted wiring (fF) | Half p | Half m |
|---|---|---|
| gate | 3.67 | 3.67 |
| top | 5.58 | 5.59 |
| bottom | 12.08 | 11.90 |
| drive | 5.99 | 5.99 |
| middle | 3.18 | 3.17 |

The table was read on the mirrored draw before the `middle` shield was added, which moved `middle` to 2.45 fF to VSS and cut its coupling to `drive` from 1.08 to 0.18 fF.

### Benches

Every bench holds the sampler with C0, an extracted `dac_unit` whose plates are strapped to VCP and VCM and whose own switches are open, and 185 fF from each rail to ground (the whole core's Cg at step 1, which counts C0's own unit twice and so errs on the slow side). Each runs two conversions from reset and measures the second. The first conversion after power-up is invalid, because the sampler's boost capacitor starts discharged. Discard it.

| Bench | Measures | Row |
|---|---|---|
| `stress` | the largest VGS, VGD and VDS of every device, and its VBS, with the inputs at the window's edges in both polarities and the rails preset to the window's middle and to the edges opposite the inputs | `budget_stress` (1.95 V), `budget_stress_body` (inside the range) |
| `track` | C0's differential error at the end of SAMPLE after a step from 0 V to +/-0.1, 0.4 and 0.8 V, and the step's time constant | `budget_track` (0.3125 mV) |
| `pedestal` | the differential left on C0 10 ns after SAMPLE falls, less the input, at five inputs from -FS to +FS, and its bend from the endpoint line (`tclsh bin/valdra pedestal`) | `budget_pedestal` (0.3125 mV) |
| `hold` | the droop of C0 over an open conversion with the rails at the window's edges and the inputs at the opposite edges, at 125 C | `budget_hold` (0.1 code step) |

`signoff` does not judge voltages across devices, so `stress` holds the sampler to the kit's model ranges (VGS, VGD and VDS within 1.95 V, and VBS from +0.3 to -1.95 V for the nfet and from -0.1 to +1.95 V for the pfet, from the SkyWater PDK's device details for the 1.8 V NMOS and PMOS FETs). It fails the run when the gate-to-input voltage in the last 10 ns of the measured track is under 1.0 V, because a sampler that never boosted passes every limit (design review R28), and `track` does the same. You run a corner with:

    signoff sim signoff/prs_core.toml stress track pedestal hold --corner tt_27
    signoff sim signoff/crossings.toml stress track pedestal hold --corner ss_m40

The figures below come from those commands on the extracted sampler. The sampler's figures are taken from an ideal source. The sampler draws charge from VIP and VIM as it opens, so a resistive source bends the pedestal: from 100 Ohm it fails `budget_pedestal`, and from 1 kOhm it bends by more than one LSB. Drive the inputs from a low-impedance source.

| Figure | tt 27 C | ss 125 C | ff -40 C | ss -40 C | ff 125 C, 1.62 V |
|---|---|---|---|---|---|
| Largest VGS, VGD or VDS (V) | 1.892 | 1.890 | 1.898 | 1.898 | 1.702 |
| Least VBS margin (V) | 0.017 | 0.010 | 0.025 | 0.013 | 0.027 |
| Boost at 1.35 V (V) | 1.262 | 1.311 | 1.187 | 1.182 | 1.042 |
| Track error (uV) | 0.059 | 0.16 | 0.052 | 0.50 | 1.4 |
| Pedestal bend (mV) | 0.097 | 0.154 | 0.094 | 0.142 | 0.068 |
| Hold droop (code step) | 0.0011 at 125 C | 0.0010 at 125 C | 0.0027 at 125 C | 0.0010 | 0.125 |

The cascode's source (`middle`) dips below VSS at turn-on, when `drive` falls and couples onto it. With the two nets side by side in metal 3 the cascode saw a VGS of 1.978 V at ss -40 C, so a grounded metal 3 column now runs between them, which cut their coupling from 1.08 to 0.18 fF. The cold case stays as the rows `crossing_stress_cold` and `crossing_stress_body_cold`, which repeat the stress rows at -40 C at every process (1.898 V at tt, ss and ff). At ff 125 C and 1.62 V the hold droop reaches 0.125 code step, past the 0.1 of its row, because C0's own transmission gates leak more when their pfet gates sit only 0.27 V above the window's top, and that crossing stands in `signoff/pending`. The least VBS margin is on the delay chain's pfets, whose drains still overshoot VDD by up to 0.09 V on SAMPLE's edges, so ss 125 C keeps 10 mV of margin. The bench's 0.1 ns step reads the turn-on peak about 0.01 V low. The pedestal's offset is under 0.005 mV, and its gain of about -0.1 % moves no transition.

Test `sampler_layout-1.1` holds the boost against VDD Cb/(Cb + Cp), with Cp from a small-signal run of the extraction at each edge of the window (design review R30): the formula reads 1.372 V against the bench's 1.262 V at the window's top (+8.7 %) and 1.370 against 1.348 V at its bottom (+1.6 %), at tt 27 C.

The main switch's gate rises to the input plus the boost, up to 2.67 V against its body at VSS, while its channel holds the oxide at the boost. The device details do not bound that, so it is printed and gates nothing. An open sampler leaks 10.5 pA at ss 125 C (0.75 um, characterised with its gate at VSS and the window's edges on its terminals), almost all of it junction current.

A conversion takes 0.99 pJ from VDD on the extraction at tt 27 C, 2.1 uW at 2.0833 MS/s in the sizing note. The table splits the charge of the second conversion by the supply pins of each group.

| Group | Charge (fC) |
|---|---|
| delay chain, six stages | 206 |
| `sample_bar` gate | 43 |
| `release` gate | 75 |
| doubler drive (`release_bar`, `release_late`) | 81 |
| doubler and prime nfets | 13 |
| boost capacitors' recharge | 47 |
| stop pfets (`drive`) | 86 |

Note that the schematic, which has none of the layout's wiring, boosts about 0.27 V more with the same boost capacitor, and with the long MSTOP it reads up to 1.994 V on MJOIN and a VBS of -0.159 V on MSTOP at turn-on. The drawn cell is the one that sign-off judges.

The logic's edges draw almost no crowbar current, so their share is the charge of their MIM loads, gates and wiring. After SAMPLE falls, the stop pfet pulls `drive` up while the keep nfet still ties it to the grounded bottom plate, until `release` discharges the gate. The stop pfet is drawn at L = 0.5 um to limit that current, which cut the conversion from 1.13 pJ. Its longer gate lifted the delay chain's overshoot at ff -40 C past the VBS limit, so the logic's load capacitors were grown from 1.4 to 1.5 um to restore the margin. The switches' 3 uW share is still missed (see the sizing note).

The sampler replaces the study cell below for C0. The study cell left 2.77 to 2.85 V between two terminals over the window and 2.45 V across its cascode, and its pedestal differed between the plates by 1.4 to 2.0 mV at the window's edges.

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
