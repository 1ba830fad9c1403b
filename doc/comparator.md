# Comparator

The comparator of the PRS core is a dynamic latch, a differential pair under a cross-coupled inverter latch as in the thesis's section 3.3, drawn in sky130 1.8 V devices. An NMOS tail switched by the clock feeds an NMOS input pair, whose drains (xp, xm) are the integration nodes. These are the sources of the NMOS half of the latch, whose outputs (lp, lm) are pulled up by cross-coupled PMOS devices. PMOS resets hold xp, xm, lp and lm at VDD while CLKC is low. Two inverters in series buffer each latch output, so both outputs are high in reset and one of them falls at the decision.

CLKC high evaluates. OUTP stays high when VIP is above VIM by more than the offset, and OUTM falls.

The input pair is an NMOS pair because the rails sit at VMID, 0.9 V, at every supply. The pair's gate-source voltage is then about 0.9 V less the tail's drop, whatever the supply, while a PMOS pair would keep only VDD - 0.9 V, about 0.7 V at 1.62 V, against a cold pfet threshold of 0.85 to 0.92 V. In sky130 the wide nfet also matches better than the pfet of the same area. Two inverters in series (clkb, then clk) drive the tail, the resets and the kickback cancellation from CLKC, so CLKC sees only the first inverter's gates and the clock's energy is drawn from VDD.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.8 V and ground |
| VIP, VIM | input | the rails VCP and VCM of the DAC, at 0.9 V common mode |
| CLKC | input | evaluate while high |
| TRIMP[4:0], TRIMN[4:0] | input | offset trim codes of the xp and xm sides, 0 for no trim |
| OUTP, OUTM | output | decision, both high in reset |

## Offset trim

Each trim bit k loads its integration node with 2^k unit nfets (0.42/0.15 um) whose gates sit on the node. Source and drain of the units are driven by an inverter from the trim pin, so a bit at 1 pulls the channel side to VSS and the unit adds its channel capacitance while the node stays above threshold, which is most of the integration. A bit at 0 leaves only overlap capacitance. A trim code on TRIMP slows xp and moves the trip point towards positive inputs.

The offset bench on the nominal extracted cell, with only the trim pins changed, gives these shifts of the trip point. They were run outside CI.

| Corner | One unit | Code 15 | Code 16 | Code 31 |
|---|---|---|---|---|
| tt 27 C | 0.38 mV | 5.65 mV | 6.28 mV | 11.4 mV |
| ss 125 C | 0.41 mV | 5.99 mV | 6.48 mV | 12.0 mV |
| ff -40 C | 0.32 mV | 4.70 mV | 5.29 mV | 9.5 mV |
| tt -40 C | 0.32 mV | 4.85 mV | 5.46 mV | 9.9 mV |
| tt 125 C | 0.44 mV | 6.55 mV | 7.12 mV | 13.1 mV |

Code 16 trips above code 15 at every corner, and a unit stays inside the 1.25 mV step that the sizing allows from the DNL row. Code 31 falls short of the 11.9 mV range that the sizing asks for at tt 27 C and in the cold. The search that sets the codes comes with the trimmed benches.

## Sizes

The sizes are in `design/sizes.tcl`. The schematic (`design/xschem/comparator.sch`), its netlist and the layout are built from that file.

| Role | Devices | W (um) | L (um) |
|---|---|---|---|
| input pair, each side | nfet | 36 | 0.15 |
| tail | nfet | 2 | 0.15 |
| latch, on the integration nodes | nfet | 2 | 0.3 |
| latch, to VDD | pfet | 4 | 0.15 |
| resets | pfet | 0.42 | 0.15 |
| clock inverters, P and N (two) | pfet, nfet | 2, 1 | 0.15 |
| output inverters, P and N (two a side) | pfet, nfet | 0.84, 0.42 | 0.15 |
| trim unit | nfet | 0.42 | 0.15 |
| kickback cancellation MIM, each side | capm | 1.5 | 1.5 |

The pair is sized for the offset row. The latch nfets' threshold mismatch reaches the input in proportion to the pair's overdrive, so the small tail keeps the pair near weak inversion and the latch nfets are long. Over 160 samples the pair carries 87 % of the offset variance. The latch pfets are twice as wide as the latch nfets. With weaker pfets the latch outputs both fell below the output inverters' threshold before the latch had resolved an input within a few microvolts of the trip point, and both outputs fell together. The MIM's W and L are the sides of its capm, about 5.6 fF each with the kit's area and edge terms.

## Kickback cancellation

The rails VCP and VCM float while the comparator evaluates. When CLKC rises, the tail pulls the pair's sources to VSS and the pair's channels form, and then the falling integration nodes pull on the gates through the pair's gate-drain capacitance. Both draw the rails down. A lower common mode leaves the NMOS pair less overdrive, which slows the decision most in the cold. The pull is a common-mode step, so the capacitors between the rails do not hold it.

CKP and CKM inject the opposite charge. clk rises from VSS to VDD as the tail turns on, so each capacitor lifts its rail by about C x VDD over the rail's total capacitance. clk falls again at the reset, which returns the charge, so the rails keep no common-mode residue. On the decision bench at tt 27 C, with 25 fF from each rail to ground, the rails fall from 0.91 V to 0.49 V by the end of an evaluation without the capacitors and to 0.64 V with them. With 230 fF from each rail to ground, about what the core puts there at step 8, they fall by 0.11 V without the capacitors and by 0.075 V with them.

Note that each capacitor is also part of its rail's capacitance while the DAC tracks, because clk is then held at VSS. The comparator's input capacitance in reset, with both rails moving together at 100 kHz, is 32.4 fF at tt 27 C, 33.1 fF at ss 125 C and 31.6 fF at ff -40 C, with the capacitors included. The sizing takes 33 fF. Extra capacitance from the rails to ground is not used, because it shrinks the full scale and only makes the decision and kickback rows read easier.

## Layout

`layout/comparator.tcl` draws the cell with the procedures of `layout/devices.tcl`. The input pair is one row of ABBA segments at the bottom of the cell, eight fingers of 9 um with a dummy at each end. The tail, latch and reset rows lie above it, and every device row ends in a dummy on each side. The cell sits in a closed p+ guard ring on VSS, with n+ taps on VDD along the n-well. The halves are mirror images about the axis, and the xp and xm tracks, and the lp and lm tracks, have equal length. The trim units sit in four rows beside the xp and xm trunks, so each integration node carries 12.9 fF of wiring. The two cancellation capacitors sit in the lower corners beside the pair, and their wiring adds 0.37 fF from clk to each input. The cell measures 609 um2.

## Testbenches

Every bench drives the comparator from floating rails, because in the core VCP and VCM carry only tens of fF to ground and the comparator's own kickback moves them during the evaluation. The rails' common mode is VMID, 0.9 V, which stays put when the supply is lowered, as in the core. Each rail has 25 fF to ground, which counts only what lies outside the comparator, because the comparator's input capacitance is in its extracted netlist. Each bench prints this value as `cgnd_ff`. It stays at 25 fF until the whole core is extracted, and then takes the rails' capacitance with the switches set as at the bench's step. The rails are joined by one unit capacitor in the offset bench and the first kickback step (the input capacitor alone, step 1) and by eight in the decision and energy benches and the second kickback step (step 8), and 0.5 fC of common-mode switch injection enters each rail when the sampling switches open. Only the noise bench carries noise sources.

Each transient may run for the converter's whole 30 ns evaluate phase, and ends as soon as an output has fallen below 0.2 VDD (ngspice's `stop when`). A slow decision near the trip point is therefore timed, while a fast one costs no more than before. A comparator that has not decided by the end of the phase fails the bench, and so does one whose outputs are less than VDD/2 apart when the transient stops.

A decision is read only from a transient that ran past the clock edge. Every bench that ends a transient on `stop when` (offset, decision, kickback and the noise model's decision transient) checks the last time point against the clock edge, runs a transient that ended before it again once without the stop conditions, and fails with a message if that one also ends early. The test benches-1.4 holds this with a stand-in whose outputs start at 0 V, which meets the stop condition at the first time point on every run. The stand-ins delay their outputs through lossless LTRA lines, because with a T line ngspice 45 reads freed memory in every transient that follows one ended at its first point (valgrind shows it), and has crashed there depending on the heap's layout. On another machine of the project's kind, the offset bench on a T-line stand-in once ended a bisection step at its first time point though the stand-in's outputs were at VDD, depending only on the length of HOME. That fault was never reproduced here, and may have been the same one.

Each bench is an xschem testbench written by `valdra bench` (`design/xschem/tb_BENCH.sch`) and netlisted into `benches/BENCH.sp`. The capacitance between the rails is one or eight of the DAC's unit capacitors from `design/sizes.tcl`.

| Bench | Method | Figure |
|---|---|---|
| `benches/offset.sp` | bisection of the differential input over +/-30 mV in 12 steps, one evaluation each | `vos_mv` |
| `benches/decision.sp` | the trip point by the same bisection, then 0.3906 mV beyond it on each side (half of a 6.25 mV LSB over eight) | `tdec_ns`, the slower side |
| `benches/kickback.sp` | the trip point to 0.25 mV, then inputs 1 mV and 10 mV beyond it on each side at steps 1 and 8. The rails' difference is taken at the clock edge and again at the end of the 30 ns reset phase that follows, and the change is multiplied by the step number | `residue_lsb`, the worst of the eight |
| `benches/energy.sp` | two cycles of 30 ns evaluate and 30 ns reset at 1 mV of input, the second measured | `e_pj`, VDD times the supply charge |
| `benches/noise_model.sp` | static bias at mid-integration, run by `valdra noise-model` (see below) | `error_pct`, the model's distance from .noise |
| `benches/noise.sp` | run by `valdra noise`: the trip point without noise, then decisions every 11.5 ns at seven levels about it with a noise source across each pair and latch device | `vn_rms_mv`, the probit sigma, with `vn_scatter_mv` |

## Static noise bench

The comparator has no DC operating point in either clock state, so `.noise` cannot be run on it as it stands. `valdra noise-model` therefore runs two decks at each corner. It first copies the comparator subcircuit with xp and xm as extra ports and a zero-volt source in series with the tail device, and runs a decision transient from reset with ideal rails and 0.9 V +/- 0.5 mV at the inputs. The integration ends when the first output falls through half supply, and mid-integration is the time at which the mean of xp and xm has fallen half of the way from its value at the clock edge to its value at that decision. The second deck is `benches/noise_model.sp`, written by `valdra bench`. It holds CLKC at VDD and both integration nets at that mean voltage with DC sources, and an H source gives the difference of their currents. `.noise` at 100 MHz refers that difference to the differential input through the pair's transconductance. The command computes the model, 2 x 4kT gamma / gm, with `valdra::comparator::noise_density` and the channel noise factor gamma of its own corner, which it finds in `design/process.tcl` by the run's process, temperature and supply. The bench fails when the static pair current lies more than 10 % from the transient's at mid-integration.

`valdra characterise` measures gamma on one nfet of the pair at every corner, at the mid-integration bias of the schematic at tt 27 C (tail 0.17 V, integration nets 0.94 V), close to the extracted cell's (0.18 V and 0.94 V). At 100 MHz the nfet's flicker noise is still a large part of its density, and more so in the cold, so gamma is taken at each corner instead of being scaled from tt 27 C. At the static bias the latch settles in a decided state with no current, so its devices add almost nothing, and .noise is the pair's own.

The figures come from the sign-off run of `make` on the extracted cell.

| Figure | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|
| xp and xm at mid-integration | 0.947 V | 0.965 V | 0.939 V |
| Mid-integration after the clock edge | 0.450 ns | 0.593 ns | 0.353 ns |
| Pair current, transient | 321.6 uA | 243.2 uA | 412.3 uA |
| Pair current, static | 326.3 uA | 246.6 uA | 418.8 uA |
| Transconductance (one side) | 2.575 mS | 1.832 mS | 4.148 mS |
| Channel noise factor gamma | 2.405 | 2.362 | 2.804 |
| .noise density | 28.37 nV^2/Hz | 46.19 nV^2/Hz | 19.13 nV^2/Hz |
| Model density | 30.96 nV^2/Hz | 56.71 nV^2/Hz | 17.41 nV^2/Hz |
| Model against .noise | +9.1 % | +22.8 % | -9.0 % |

The static current reads 1.4 % to 1.6 % above the transient's. gamma is measured at fixed voltages, so where the pair carries another current than at that bias the model moves away from .noise, and the flicker part makes it sensitive: with the tail at 0.18 V instead of 0.17 V, ff -40 C reads -22 %. With the kT term of the model doubled, the planted fault `noise_kt`, the model density doubles, so it reads +82 % to +146 % (ss 125 C) above .noise and the row fails at every corner.

## Noise

The `noise` bench is the command `tclsh bin/valdra noise`, because its sources sit inside the comparator's subcircuit. For each corner it first runs the decision transient and the static bias of the `noise_model` bench, which give the gm of every device of the input pair and the latch with CLKC high and both integration nets held at their mid-integration voltage. A Gaussian `trrandom` current source of 4kT gamma gm, held for 60 ps, is then put across each of those devices, with the gamma of the corner. At that bias the latch has decided and carries almost no current, so the pair's fingers carry nearly all the noise.

The deck finds the trip point by a 14-step bisection with the sources at zero, on the first cycle. It then runs one transient in which each 11.5 ns cycle resets the comparator for 5.8 ns while the rails are sampled again, steps the input to the next of seven levels at -1.5 to +1.5 predicted sigmas about the trip point, and evaluates for 5 ns. The command refuses a cycle whose outputs are not both high 0.5 ns before the clock edge, and one that has not decided when it ends. At ss 125 C a decision moved the trip point of the next by 27 uV after a 4.8 ns reset and by 3 uV after 5.8 ns.

The counts of high decisions at the levels give sigma and its standard error by a probit fit. The hold of 60 ps is at most a tenth of the integration phase at every corner (0.71 ns at ff -40 C), and the command refuses a longer one. The model's prediction is `valdra::comparator::noise_rms` of the pair's input-referred density 2 x 4kT gamma / gm over the integration phase. The integration phase is taken as twice the time from the clock edge to mid-integration, so that the static bias lies at its middle, and gm is one side's fingers summed at that bias.

The table gives the figures of 161 decisions a corner on the extracted cell, from the sign-off run of `make`. `signoff sim signoff/prs_core.toml noise` gives the same figures, and took 221 to 248 s of one core a corner. The scatter is the probit fit's standard error.

| Figure | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|
| Input-referred noise (`vn_rms_mv`) | 0.221 mV | 0.256 mV | 0.179 mV |
| Its scatter (`vn_scatter_mv`) | 0.041 mV | 0.047 mV | 0.032 mV |
| Model, noise_rms over the integration phase | 0.131 mV | 0.154 mV | 0.110 mV |
| Distance of the model from the figure | 40.7 % | 39.8 % | 38.3 % |
| Integration phase | 0.90 ns | 1.19 ns | 0.71 ns |

Every corner meets the 1.0 mV row and the 0.5 mV budget. The bench reads well above the model at every corner, outside the 30 % agreement. The model counts only the pair's noise over the integration phase, while the bench also sees what the sources add after it, and the sources are white at the density of 100 MHz, where the nfet's flicker noise is larger than across the integration's bandwidth. The miss is listed rather than fitted away.

The decision count is fixed at 161 (23 at each level) in `signoff/prs_core.toml`. A decision takes about 1.45 s of one core, and the bench has 8 minutes of CI for its three corners on two cores, of which 6 go to decisions.

## Results

The figures below come from the sign-off run of `make` on the extracted cell (parasitics "c"), with eight of the sizing's 75 fF unit capacitors between the rails at step 8. The decision rows take 0.3906 mV beyond the trip point, 0.5 LSB of 6.25 mV over eight. The columns at -40 C are the project's own rows `crossing_decision_cold` and, at 1.62 V, `crossing_decision_low_supply`.

| Row | Limit | tt 27 C | ss 125 C | ff -40 C | tt -40 C | ss -40 C | tt -40 C, 1.62 V | ss -40 C, 1.62 V | ff -40 C, 1.62 V |
|---|---|---|---|---|---|---|---|---|---|
| Decision time at 0.3906 mV | at most 10 ns | 1.27 ns | 1.37 ns | 1.22 ns | 1.41 ns | 1.57 ns | 1.72 ns | 1.93 ns | 1.47 ns |
| Kickback, input-referred | at most 0.1 LSB | 0.0217 LSB | 0.0249 LSB | 0.0277 LSB | | | | | |
| Energy a decision | at most 0.48 pJ (budget) | 0.537 pJ | 0.589 pJ | 0.500 pJ | | | | | |

The offset sigma over the 40 sign-off samples at tt 27 C is 3.39 mV, inside the 4.0 mV row and in the plan's aim of 3.3 to 3.5 mV. Over 160 samples (`signoff sim signoff/prs_core.toml offset --samples 160`) it reads 3.27 mV. With the pair halved, the planted fault of the sign-off configuration, it reads 5.25 mV and the row fails as it must.

Outside CI, the decision bench was run at every crossing of tt, ss and ff with -40, 27 and 125 C and 1.62 and 1.8 V (`signoff sim signoff/prs_core.toml decision --at temp=-40,27,125 --at vdd=1.62,1.8`). The slowest decision took 1.93 ns, at ss -40 C and 1.62 V. With the rails loaded as in the core at step 8 (nine extracted DAC units, C0 to C7 connected, the open extracted sampler and 25 fF of wiring on each rail) and a decision of the opposite sign before it, the comparator decided 0.3906 mV beyond its trip point in 0.81 to 1.63 ns at every one of those crossings, the slowest at ss -40 C and 1.62 V. That run found each trip point after a decision. It lay 0.38 to 2.0 mV from zero, because the core's rails have unequal capacitance to ground, so the evaluation's common-mode pull leaves a difference between them. The trim takes that offset with the rest.

The energy a decision misses the plan's budget of 0.48 pJ (8 uW at eight decisions a conversion) at every locked corner, by 23 % at ss 125 C. At 0.589 pJ the comparator takes 9.8 uW of the 15 uW power row. The integration nodes are recharged from VDD at every decision, and their junctions, the trim units' overlap and 12.9 fF of wiring each are the largest load. The budget row `budget_comparator_energy` stands in `signoff/pending` with its figure.
