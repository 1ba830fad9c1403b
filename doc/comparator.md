# Comparator

The comparator of the PRS core is the dynamic latch of the thesis's section 3.3, drawn in sky130 1.8 V devices. A PMOS tail switched by the inverted clock feeds a PMOS input pair, whose drains (xp, xm) are the integration nodes. These are the sources of the PMOS half of a cross-coupled inverter latch (lp, lm). NMOS resets hold xp, xm, lp and lm at VSS while CLKC is low, and two output inverters buffer the latch, so both outputs are high in reset and one of them falls at the decision.

CLKC high evaluates. OUTP stays high when VIP is above VIM by more than the offset, and OUTM falls.

Two MIM capacitors (CKP and CKM) join clkb to VIP and to VIM. They cancel most of the common-mode kickback of the input pair, which is described under Kickback cancellation below.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| VIP, VIM | input | the rails VCP and VCM of the DAC |
| CLKC | input | evaluate while high |
| TRIMP[4:0], TRIMN[4:0] | input | offset trim codes of the xp and xm sides, 0 for no trim |
| OUTP, OUTM | output | decision, both high in reset |

## Offset trim

Each trim bit k loads its integration node with 2^k unit nfets (0.42/0.15 um) whose gates sit on the node. Source and drain of the units are driven by an inverter from the trim pin, so a bit at 1 pulls the channel side to VSS and the unit adds its channel capacitance once the node rises above threshold. A bit at 0 leaves only overlap capacitance. Because the channel forms only part way into the integration, the step is smaller than with the usual connection, where the gate sits on the trim pin, and it stays inside the 1.4 mV that the DNL row allows. The exploratory figures, and the range that falls short at -40 C, are in the design review table. The search that sets the codes comes with the trimmed benches.

## Sizes

The sizes are in `design/sizes.tcl`. The schematic (`design/xschem/comparator.sch`), its netlist and the layout are built from that file.

| Role | W (um) | L (um) |
|---|---|---|
| input pair, each side | 44 | 0.15 |
| tail | 8 | 0.15 |
| latch PMOS | 8 | 0.15 |
| latch NMOS | 2 | 0.15 |
| resets | 0.42 | 0.15 |
| clock inverter, P and N | 4, 1 | 0.15 |
| output inverters, P and N | 0.84, 0.42 | 0.15 |
| trim unit | 0.42 | 0.15 |
| kickback cancellation MIM, each side | 1.5 | 1.5 |

The pair was widened from 32 um to 44 um on the offset bench of the extracted cell, and the tail from 4 um to 8 um for decision time at ff -40 C. L = 0.15 um is used because at L = 0.2 um the pfet is too slow at ff -40 C. The MIM's W and L are the sides of its capm, about 5.6 fF each with the kit's area and edge terms.

## Kickback cancellation

The rails VCP and VCM float while the comparator evaluates, with only tens of fF to ground beside the comparator's own input capacitance. When CLKC rises, the tail pulls the pair's sources from about 1.4 V to 1.78 V and the pair's channels form, and the gate charge that they take lifts both rails. As the integration nodes rise, the pair's gate-drain capacitance lifts them further. At -40 C the pfet threshold is higher, so a rail lifted by 0.12 to 0.15 V leaves the pair in weak inversion and the decision slows down by an order of magnitude. The lift is a common-mode step, so the input capacitors between the rails do not hold it.

CKP and CKM inject the opposite charge. clkb falls from VDD to VSS as the tail turns on, so each capacitor pulls its rail down by about C x 1.8 V over the rail's total capacitance, at the same moment as the pair lifts it. Because the capacitors are linear, they remove the same charge at every corner, which is more than enough in the cold, where the lift is smallest and does most harm, and leaves part of the larger lift at hot corners, where the decision is fast anyway. clkb rises again at the reset, which returns the charge, so the rails keep no common-mode residue.

Note that each capacitor is also part of its rail's capacitance while the DAC tracks, because clkb is then held at VDD. With 100 fF units this adds 0.028 to k = Cg/(2 Cunit) and shrinks the full scale by about 2.7 %. The capacitors were chosen over the alternatives below for that reason too, because none of them adds less rail capacitance for the same decision time. Extra capacitance from the rails to ground is not used, because it shrinks the full scale by far more and only makes the decision and kickback rows read easier.

These fixes were compared with single transients outside CI, at 1 mV of input from zero, on the extracted cell of the previous layout with the added elements put into its netlist. The decision time is from CLKC at half supply to the first output at half supply, and the energy is the VDD energy of one evaluate and reset cycle.

| Fix | tt -40 C | ss -40 C | Energy at tt 27 C |
|---|---|---|---|
| none | 16.3 ns | no decision in 30 ns | 0.495 pJ |
| pfet on each rail, source and drain on clkb, 8/0.15 um | 8.5 ns | 20.6 ns | 0.537 pJ |
| pfet on each rail, source and drain on clkb, 24/0.15 um | 3.5 ns | 7.7 ns | 0.617 pJ |
| pfet on each rail, source and drain on clkb, 7.2/0.5 um | 8.6 ns | 20.7 ns | 0.536 pJ |
| capacitor from clkb to each rail, 3 fF | 5.3 ns | 11.6 ns | 0.529 pJ |
| capacitor from clkb to each rail, 4 fF | 3.9 ns | 8.1 ns | 0.539 pJ |
| capacitor from clkb to each rail, 5 fF | 3.0 ns | 5.8 ns | 0.551 pJ |
| capacitor from clkb to each rail, 7.5 fF | 1.9 ns | 3.0 ns | 0.580 pJ |

A pfet on each rail with its source and drain on clkb releases a charge that tracks the pair's threshold, which seemed the better match at first. It cancels least in the cold, however, because its channel charge falls with the threshold, and its junctions on clkb cost energy without cancelling anything. The linear capacitor gives the same decision time for about half the added energy. A tail of 4 um in place of 8 um was also tried on the fixed cell, and saved about 0.025 pJ a decision for about 0.9 ns more at ss -40 C. It was not taken, because it does not close the energy budget either.

## Layout

`layout/comparator.tcl` draws the cell with the procedures of `layout/devices.tcl`. The input pair is one row of ABBA segments, every device row ends in a dummy on each side, and the cell sits in a closed p+ guard ring on VSS with n+ taps on VDD along the n-well. The xp and xm tracks, and the lp and lm tracks, have equal length. The cell measures 787 um2.

The two cancellation capacitors sit over the empty n-well on either side of the pair, mirrored about the axis. Their metal3 bottom plates reach the VIP and VIM gate tracks through via2 and metal2, and clkb reaches their top plates in metal4 from the clkb trunk on the axis. The two bottom-plate routes cannot be exact mirror images, because both gate tracks span the axis, so they meet their tracks 0.45 um apart in height. The extracted capacitance from clkb to each input is 6.02 fF (VIP) and 6.04 fF (VIM) with the wiring.

## Testbenches

Every bench drives the comparator from floating rails, because in the core VCP and VCM carry only tens of fF to ground and the comparator's own kickback moves them during the evaluation. Each rail has 25 fF to ground, which counts only what lies outside the comparator, because the comparator's input capacitance is in its extracted netlist. Each bench prints this value as `cgnd_ff`. It stays at 25 fF until the whole core is extracted, and then takes the rails' capacitance with the switches set as at the bench's step. The rails are joined by one unit capacitor in the offset bench and the first kickback step (the input capacitor alone, step 1) and by eight in the decision and energy benches and the second kickback step (step 8), and 0.5 fC of common-mode switch injection enters each rail when the sampling switches open. Only the noise bench carries noise sources.

Each transient may run for the converter's whole 30 ns evaluate phase, and ends as soon as an output has fallen below 0.36 V (ngspice's `stop when`). A slow decision near the trip point is therefore timed, while a fast one costs no more than before. A comparator that has not decided by the end of the phase fails the bench.

A decision is read only from a transient that ran past the clock edge. On another machine of the project's kind, the offset bench on a stand-in comparator ended one bisection step at its first time point with the stop condition met, though the stand-in's outputs are at VDD there. Whether it happened depended only on the length of HOME, and the stale vector of the step before then gave ngspice's "indexing a scalar" error. The cause inside ngspice was not found. The same deck gave the right figures on this machine for every HOME from 5 to 80 characters, with the environment padded by up to 400 characters and with glibc's `MALLOC_PERTURB_` set to five values, so no smaller deck that shows it could be written. ngspice keeps a stop condition across `tran` commands and leaves an interrupted analysis suspended, and the bisection destroys that analysis's plot before the next `tran`, which is one place where state from one step could reach the next. Every bench that ends a transient on `stop when` (offset, decision, kickback and the noise model's decision transient) therefore checks the last time point against the clock edge, runs a transient that ended before it again once without the stop conditions, and fails with a message if that one also ends early. The swing is cleared before each step, so no figure comes from the step before. The test benches-1.4 holds this with a stand-in whose outputs start at 0 V, which meets the stop condition at the first time point on every run.

Each bench is an xschem testbench written by `valdra bench` (`design/xschem/tb_BENCH.sch`) and netlisted into `benches/BENCH.sp`. The capacitance between the rails is one or eight of the DAC's unit capacitors from `design/sizes.tcl`.

| Bench | Method | Figure |
|---|---|---|
| `benches/offset.sp` | bisection of the differential input over +/-30 mV in 12 steps, one evaluation each | `vos_mv` |
| `benches/decision.sp` | the trip point by the same bisection, then 0.3906 mV beyond it on each side (half of a 6.25 mV LSB over eight) | `tdec_ns`, the slower side |
| `benches/kickback.sp` | the trip point to 0.25 mV, then inputs 1 mV and 10 mV beyond it on each side at steps 1 and 8. The rails' difference is taken at the clock edge and again at the end of the 30 ns reset phase that follows, and the change is multiplied by the step number | `residue_lsb`, the worst of the eight |
| `benches/energy.sp` | two cycles of 30 ns evaluate and 30 ns reset at 1 mV of input, the second measured | `e_pj`, VDD times the supply charge |
| `benches/noise_model.sp` | static bias at mid-integration, run by `valdra noise-model` (see below) | `error_pct`, the model's distance from .noise |
| `benches/noise.sp` | run by `valdra noise`: the trip point without noise, then decisions every 9 ns at seven levels about it with a noise source across each pair and latch device | `vn_rms_mv`, the probit sigma, with `vn_scatter_mv` |

## Static noise bench

The comparator has no DC operating point in either clock state, so `.noise` cannot be run on it as it stands. `valdra noise-model` therefore runs two decks at each corner. It first copies the comparator subcircuit with xp and xm as extra ports and a zero-volt source in series with the tail device, and runs a decision transient from reset with ideal rails and 0.9 V +/- 0.5 mV at the inputs. The integration ends when the first output falls through half supply, and mid-integration is the time at which the mean of xp and xm reaches half its rise from the clock edge to that decision. The second deck is `benches/noise_model.sp`, written by `valdra bench`. It holds CLKC at VDD and both integration nets at that mean voltage with DC sources, and an H source gives the difference of their currents. `.noise` at 100 MHz refers that difference to the differential input through the pair's transconductance. The deck carries the model's coefficient 2 x 4 k gamma from `valdra::comparator::noise_density` at 1 S and 1 K, so the bench scales it by T / gm at its own corner, and a change in the model reaches the deck through `make update`. The bench fails when the static pair current lies more than 10 % from the transient's at mid-integration.

The density at 100 MHz is on the thermal plateau. At tt 27 C on the extracted cell it reads 41.3, 27.4, 26.06 and 25.98 nV^2/Hz at 1, 10, 100 and 1000 MHz. At the static bias the latch settles in a decided state with no current, so its devices add almost nothing, and .noise is the pair's own.

The figures come from `signoff sim signoff/prs_core.toml noise_model --samples 0` on the extracted cell, with the channel noise factor of 1.107 that `valdra characterise` measures on one side of the pair at this bias (tail 1.70 V, integration nets 0.79 V).

| Figure | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|
| xp and xm at mid-integration | 0.794 V | 0.821 V | 0.752 V |
| Pair current, transient | 215.7 uA | 300.7 uA | 189.0 uA |
| Pair current, static | 228.8 uA | 317.3 uA | 201.2 uA |
| Transconductance (one side) | 1.416 mS | 1.491 mS | 1.507 mS |
| .noise density | 26.06 nV^2/Hz | 32.11 nV^2/Hz | 21.23 nV^2/Hz |
| Model density | 25.92 nV^2/Hz | 32.66 nV^2/Hz | 18.92 nV^2/Hz |
| Model against .noise | -0.5 % | +1.7 % | -10.9 % |

The static current reads 5.5 % to 6.4 % above the transient's. In the transient the tail node sits about 5 mV closer to VDD at mid-integration, so the tail device, which works in triode, delivers less. With the kT term of the model doubled, the planted fault `noise_kt`, the model density doubles, so it reads 78 % (ff -40 C) to 103 % (ss 125 C) above .noise and the row fails at every corner.

## Noise

The `noise` bench is the command `tclsh bin/valdra noise`, because its sources sit inside the comparator's subcircuit. For each corner it first runs the decision transient and the static bias of the `noise_model` bench, which give the gm of every device of the input pair and the latch with CLKC high and both integration nets held at their mid-integration voltage. A Gaussian `trrandom` current source of 4kT gamma gm, held for 80 ps, is then put across each of those devices. gamma is the pfet's channel noise factor from `design/process.tcl`, used for the latch's nfets too. At that bias the latch has decided and carries no current, so its sources come out near 0.1 nA and the pair's eight fingers carry nearly all the noise.

The deck finds the trip point by a 14-step bisection with the sources at zero, on the first cycle. It then runs one transient in which each 9 ns cycle resets the comparator for 3.3 ns while the rails are sampled again, steps the input to the next of seven levels at -1.5 to +1.5 predicted sigmas about the trip point, and evaluates for 5 ns. The command refuses a cycle whose outputs are not both high 0.5 ns before the clock edge, and one that has not decided when it ends. A reset of 1.8 ns was too short at ss 125 C, where every decision then took the opposite sign of the one before over the whole +/-0.2 mV range. With 2.8 ns, levels 6.6 uV apart were decided in order whatever came before.

The counts of high decisions at the levels give sigma and its standard error by a probit fit. The hold of 80 ps is at most a tenth of the integration phase at every corner (0.86 ns at ff -40 C), and the command refuses a longer one. The model's prediction is `valdra::comparator::noise_rms` of the pair's input-referred density 2 x 4kT gamma / gm over the integration phase. The integration phase is taken as twice the time from the clock edge to mid-integration, so that the static bias lies at its middle, and gm is one side's fingers summed at that bias.

The table gives the figures of 203 decisions a corner (29 at each level) on the extracted cell, from `signoff sim signoff/prs_core.toml noise --samples 0`, which took 3.6 minutes for the three corners on three cores. The scatter is the probit fit's standard error.

| Figure | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|
| Input-referred noise (`vn_rms_mv`) | 0.122 mV | 0.212 mV | 0.112 mV |
| Its scatter (`vn_scatter_mv`) | 0.015 mV | 0.035 mV | 0.014 mV |
| Model, noise_rms over the integration phase | 0.114 mV | 0.126 mV | 0.104 mV |
| Distance of the model from the figure | 6.4 % | 40.6 % | 6.7 % |
| Integration phase | 0.98 ns | 1.02 ns | 0.86 ns |

Every corner meets the 1.0 mV row and the 0.5 mV budget. At ss 125 C the bench reads 1.7 times the model, outside the 30 % agreement, and runs of 189 and 280 decisions gave 0.243 +/- 0.045 and 0.229 +/- 0.033 mV there too. The model counts only the pair's channel noise over the integration phase, while the bench also sees whatever the sources add after it, so the miss is listed rather than fitted away.

The decision count is fixed at 203 (29 at each level) in `signoff/prs_core.toml`. A decision takes about 0.87 s of one core, and the bench has 8 minutes of CI for its three corners on two cores, of which 6 go to decisions. 280 decisions took 8.1 minutes.

## Results

The figures below come from `signoff run` of `make` on the extracted cell (parasitics "c"), with eight of the sizing's 75 fF unit capacitors between the rails at step 8. The decision rows take 0.3906 mV beyond the trip point, 0.5 LSB of 6.25 mV over eight. The rows at -40 C are the project's own row `crossing_decision_cold`.

| Row | Limit | tt 27 C | ss 125 C | ff -40 C | tt -40 C | ss -40 C |
|---|---|---|---|---|---|---|
| Decision time at 0.3906 mV | at most 10 ns | 1.34 ns | 1.04 ns | 2.11 ns | 3.27 ns | 4.21 ns |
| Kickback, input-referred | at most 0.1 LSB | 0.0264 LSB | 0.0156 LSB | 0.0330 LSB | | |
| Energy a decision | at most 0.48 pJ (budget) | 0.585 pJ | 0.654 pJ | 0.540 pJ | | |

The offset sigma over the 40 sign-off samples at tt 27 C is 3.29 mV, inside the 4.0 mV row and at the lower end of the plan's aim of 3.3 to 3.5 mV. With the pair halved, the planted fault of the sign-off configuration, it reads 4.67 mV and the row fails as it must.

## The cold repair

The cancellation was measured before the sizing existed, with 100 fF units between the rails (100 fF at step 1 and 800 fF at step 8). The rows at -40 C below were run with `signoff sim --at temp=-40`, which keeps each corner's process, resistor and capacitor models, so the ss -40 C column has the MIM at its high corner. "Before" is the previous layout, without the cancellation capacitors, measured with the same benches.

| Row | Limit | Cell | tt 27 C | ss 125 C | ff -40 C | tt -40 C | ss -40 C |
|---|---|---|---|---|---|---|---|
| Decision time at 0.8789 mV, as measured then | at most 10 ns | before | 3.31 ns | 1.66 ns | 7.43 ns | no decision near the trip point | no decision near the trip point |
| | | after | 1.29 ns | 1.01 ns | 1.99 ns | 3.05 ns | 3.92 ns |
| Kickback, input-referred | at most 0.1 LSB | before | 0.0068 LSB | 0.0048 LSB | 0.0104 LSB | no decision near the trip point | no decision near the trip point |
| | | after | 0.0088 LSB | 0.0053 LSB | 0.0110 LSB | 0.0089 LSB | 0.0072 LSB |
| Energy a decision | at most 0.48 pJ (budget) | before | 0.508 pJ | 0.557 pJ | 0.467 pJ | 0.396 pJ | no decision in each cycle |
| | | after | 0.587 pJ | 0.655 pJ | 0.541 pJ | 0.545 pJ | 0.554 pJ |

"No decision near the trip point" means that the trip search met an input, 10 uV from the trip point, that the comparator had not decided by the end of the 30 ns evaluate phase. At 1 mV of input, a single transient of the previous cell at tt -40 C took 16.3 ns.

With 100 fF units the offset sigma read 3.28 mV (3.40 mV before the capacitors, which draw mismatch too and so reshuffle the samples), and the halved-pair fault 4.66 mV. The input pair carries 89 % of the offset variance: the same 40 samples with the pair's threshold mismatch switched off (its devices given `mult=1e12`, which only scales the mismatch term of the kit's model) read 1.08 mV. This was run outside CI on the extracted netlist.

With 100 fF units the kickback left after the reset stayed under 0.011 LSB at every corner, so the cold is not the worst case and has no row of its own. The bench measures at the end of the reset phase, when the next step begins. During the evaluation the rails' difference moves by more than a millivolt, but that step returns at the reset.

The energy a decision misses the plan's budget of 0.48 pJ (8 uW at eight decisions a conversion) at every locked corner, by 36 % at ss 125 C, and the cancellation added 0.075 to 0.10 pJ of it. About 0.04 pJ is the capacitors' own charge from clkb. Most of the rest is the pair's larger channel charge, because its gates now sit lower, and the metal4 that carries clkb to the capacitors. At 0.654 pJ the comparator takes 10.9 uW of the 15 uW power row, which leaves 4.1 uW for the switches, the references and the margin against the plan's 7 uW. The largest remaining load is the integration nodes, each with about 22 fF of wiring, mostly to the trim array. The budget row `budget_comparator_energy` stands in `signoff/pending` with its figure until the cell is redrawn.
