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

Add `--schematic` to run on `build/netlist/dac_unit.spice`. Note that the schematic netlist carries no junction area, so it reads about half the hot leakage and an eighth of the rail capacitance of the extracted unit. All six benches take about 11 s of CPU a corner on the extracted unit.

## Budgets

The budgets are rows of the project's own in `signoff/prs_core.toml`. `budget_leakage` runs each corner's process at 125 C, because leakage only matters hot. The figures below come from the first command above, on the extracted unit.

| Row | Limit | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| `budget_track` | 0.7 mV | 11.18 mV | 0.488 mV | 51.90 mV |
| `budget_sharing` | 1.4 mV | 0.012 mV | 0.064 mV | 2.02 mV |
| `budget_step` | 0.1 LSB | 0.0015 LSB | 0.0060 LSB | 0.317 LSB |
| `budget_leakage`, at 125 C | 0.1 LSB | 0.053 LSB | 0.036 LSB | 0.092 LSB |

Track misses at tt 27 C and ff -40 C, and sharing and step miss at ff -40 C. Each worst case lies where a plate ends near 1 V, in the band where both devices are close to threshold. At ff -40 C C0 is 51.9 mV off for 0.28 V and 42.3 mV off for 0.4 V, but only 0.57 mV off for 0.6 V, whose plates end at 0.6 and 1.2 V. The step error at ff -40 C is 0.27 LSB for -0.1 V and 0.32 LSB for -0.28 V, and 0.0003 LSB for -0.6 V. The leakage row holds with 8 % to spare at ff 125 C.

## Switch figures

The figures below come from the second command above, on the extracted unit. Every role uses the same switch, and its peak lies inside every role's range, so the four roles read the same on-resistance.

| Figure | tt 27 C | ss 125 C | ff -40 C | ss -40 C | ff 125 C, 1.62 V |
|---|---|---|---|---|---|
| Peak on-resistance, every role (kOhm) | 57.1 | 21.9 | 189.9 | 703.8 | 24.4 |
| At (V) | 1.000 | 0.975 | 1.025 | 1.025 | 0.875 |
| Plate current, supply across four open switches (pA) | 7.4 | 117.6 | 7.2 | 7.2 | 232.5 |
| Track error (mV) | 11.18 | 0.488 | 51.90 | 154.8 | 0.663 |
| Sharing error (mV) | 0.012 | 0.064 | 2.02 | 42.4 | 0.058 |
| Step 2 error (LSB) | 0.0015 | 0.0060 | 0.317 | 6.03 | 0.0024 |
| Droop at the corner's own temperature (LSB) | 0.0031 | 0.036 | 0.0035 | 0.0027 | 0.088 |

The sizing needs at most 21.2 kOhm for sampling, 35.7 kOhm for the references, 71.4 kOhm for sharing and 30.5 kOhm for the rails. With the supply across every open switch, a plate draws 117.6 pA at ss 125 C and 232.5 pA at ff 125 C and 1.62 V, against the 190 pA that the 0.1 LSB droop allows a plate over one conversion. At ff 125 C and 1.8 V it draws 244.6 pA, from this command:

    taskset -c 2,3 signoff sim signoff/crossings.toml switch --corner ff_m40 --at temp=125 --samples 0 --out /tmp/dac_hot

The droop bench, where three of each plate's four switches hold the supply, still meets its row. The cold plate currents of 7.2 pA are ngspice's gmin of 1 pS across the plate's junctions, not leakage. No plate current comes near what a forward-biased junction would draw, which proves that the bodies are at VSS and VDD.

### Gate energy

Energy a conversion, in pJ, from the `switch` bench on the extracted unit.

| Role | tt 27 C | ss 125 C | ff -40 C | ss -40 C | ff 125 C, 1.62 V |
|---|---|---|---|---|---|
| sampling | 0.061 | 0.063 | 0.061 | 0.060 | 0.054 |
| reference | 0.489 | 0.501 | 0.484 | 0.478 | 0.433 |
| sharing | 0.338 | 0.348 | 0.335 | 0.330 | 0.302 |
| rail | 0.427 | 0.438 | 0.423 | 0.418 | 0.378 |
| sum | 1.316 | 1.350 | 1.303 | 1.286 | 1.166 |

At 2.0833 MS/s the worst sum of the table is 2.81 uW, and ff 125 C at 1.8 V gives 1.493 pJ (3.11 uW, from the `--at temp=125` command above), both inside the switches' 4 uW share of the power row. The sizing estimates 1.44 pJ (3.0 uW) from the gate capacitance, but it counts 16 rail toggles where the FSM makes 14.

### Rail capacitance

Capacitance to ground in fF that one unit adds to each rail, from the `railcap` bench on the extracted unit, with the totals of nine units at steps 1 and 8.

| Case | Rail | tt 27 C | ss 125 C | ff -40 C | ss -40 C | ff 125 C, 1.62 V |
|---|---|---|---|---|---|---|
| unit open | VCP | 11.4 | 11.6 | 11.1 | 11.5 | 11.3 |
| unit open | VCM | 11.9 | 12.1 | 11.6 | 12.0 | 11.8 |
| connected through SAD | VCP | 28.3 | 29.8 | 27.0 | 27.7 | 29.0 |
| connected through SAD | VCM | 26.9 | 28.3 | 25.5 | 26.2 | 27.6 |
| step 1, nine units | VCP | 119.3 | 122.8 | 116.0 | 119.8 | 119.5 |
| step 1, nine units | VCM | 121.7 | 125.2 | 118.4 | 122.1 | 121.8 |
| step 8, nine units | VCP | 238.1 | 249.8 | 227.1 | 232.9 | 243.6 |
| step 8, nine units | VCM | 226.9 | 238.5 | 215.9 | 221.6 | 232.3 |

These are the figures that the comparator benches take in place of the cells' part of their rail estimate. They are far above the sizing's estimate of 29.1 fF for the fourteen switches on a rail. At step 1 the rail capacitance to ground with the 25 fF outside the cells and the comparator's 33 fF is about 180 fF, which gives k = Cg/(2 Cunit) = 1.38 and a full scale of about +/-0.76 V.

## Windows

The benches give every connection the whole 30 ns low phase. The FSM asserts SAMPLE for 24.4 ns, holds RS closed for 25.7 ns and leaves the rails 27.7 ns between a change of SAD or SAC and the rise of CLKC (see the FSM note), so the settling figures above are the best that the core can reach.
