# Valdra

Valdra sizes the unit capacitor, the switches and the latched comparator of a SAR ADC on sky130, and proves the sizing on a real block: the analog core of an 8-bit, fully differential passive reference-sharing (PRS) SAR ADC. The core is a two-rail DAC of nine equal `sky130_fd_pr__cap_mim_m3_1` unit capacitors with their CMOS switches, plus a dynamic comparator, all in 1.8 V `nfet_01v8` and `pfet_01v8`. The core runs from a supply of 1.62 to 1.8 V with VMID, the rails' common mode, at 0.9 V. At -40 C and 1.62 V the comparator decides 0.3906 mV beyond its trip point in 1.72 ns at tt and 1.93 ns at ss (the row `crossing_decision_low_supply`, from the sign-off run of `make`). The reference design is the one of "Passive Reference-Sharing SAR ADC for Ultra Low Power Applications" (Jara Toro, 2016).

Valdra is a Tcl 8.6 program, `bin/valdra`, run by tclsh. It writes the xschem schematics, draws the layout with Magic Tcl scripts, and drives ngspice for the testbenches. Every view is built from source, and the block is judged by the sign-off command `signoff` against the specification in `signoff/prs_core.limits.toml`.

## Tools

You need these on your PATH:

| Tool | Version | Used for |
|---|---|---|
| tclsh with tcllib | 8.6, tcllib 2.0 | Valdra itself and its unit tests (tcltest) |
| ngspice | 45 | testbenches |
| Magic | 8.3 | layout, extraction inside sign-off |
| netgen | 1.5 | LVS inside sign-off |
| xschem | 3.4 | schematics and their netlists |
| KLayout | 0.30 | the kit's DRC deck inside sign-off |
| signoff | 1.6 | sign-off of the block |

`PDK_ROOT` must point at a folder that holds `sky130A`. `.ci/run` installs the Debian packages it needs (make, tcl, tcllib, rsync, git) where they are missing, and stops with a message naming any other tool that is not there.

## Use

Two commands cover normal work:

    make          # build the schematics, netlists and layouts, then sign off the PRS core
    make test     # unit tests, then the same build and sign-off

The last line that `signoff` prints is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails the build. Reports are in `build/signoff/prs_core/`, and the figures of the last run in `spec/table.md`.

The testbenches are xschem schematics written by `tclsh bin/valdra bench` from `design/sizes.tcl` into `design/xschem/tb_BENCH.sch`, and xschem netlists each into the deck `benches/BENCH.sp` that sign-off runs. The parameters and the `.control` part of each bench are kept in `lib/valdra/controls/`, and a changed size reaches the decks through `make update`.

The PRS SAR sequencing is the thesis's eight-state FSM, written by `valdra bench` as the XSPICE digital subcircuit `prs_fsm` into `benches/prs_fsm.sp`. Its states, controls and timing are in `doc/fsm.md`, and the `fsm` bench runs one conversion from a stand-in comparator with a fixed sequence of decisions. The first conversion after power-up is invalid, because the sampler's boost capacitor starts discharged. Discard it.

The `noise_model` bench is a command, `tclsh bin/valdra noise-model`, because it must hold the comparator's integration nets, which no deck can reach inside the subcircuit. It runs a decision transient and then the static deck `benches/noise_model.sp`, also written by `valdra bench`, and computes the noise model with the channel noise factor of its corner from `design/process.tcl`. `make decks` copies the fresh decks over the committed ones, as the planted fault `noise_kt` needs. The method and figures are in `doc/comparator.md`.

While you work on one bench, `signoff sim signoff/prs_core.toml offset --samples 40` runs it alone and prints its figures. Add `--schematic` to run it on the schematic netlist instead of the extracted one.

## Sizing

`make` first characterises the kit and sizes the core into `build/sizing/`:

    tclsh bin/valdra characterise    # ngspice on the kit's models, writes design/process.tcl
    tclsh bin/valdra size            # the thesis's equations, writes design/sizes.tcl and doc/sizing.md

`valdra characterise` runs one deck for the mismatch and one for each corner, at most `--jobs` ngspice processes at once with one thread each, and keeps every deck and log in its own folder under `--work` (default `build/characterise`). A full run takes about 30 s. The same targets and kit give a byte-identical file, and a run that fails writes nothing. It reads the corners, the mismatch geometries, the noise bias and the switch candidates from `design/targets.tcl`.

| Figure | Testbench |
|---|---|
| `avt_mv_um` | 200 diode-connected pairs at 0.1 uA a square on the `tt_mm` models with a fixed seed, spread of the gate voltage difference |
| `abeta_pct_um` | 200 pairs with the gate 0.5 V beyond the diodes' mean gate voltage, spread of the current difference less its threshold part |
| `cox_ff_um2` | gate capacitance of a 10 x 10 um device in inversion, from .ac |
| `gate_ff_um`, `overlap_ff_um` | gate capacitance of a 1 x 0.15 um device at Vgs = VDD and at Vgs = 0, from .ac |
| `junction_ff_um` | capbd of a 1 x 0.15 um device with 0.29 um of diffusion at 0.9 V reverse bias, from .op |
| `area_ff_um2`, `perimeter_ff_um` | MIM capacitors of 20 x 20 um and 5 x 80 um, from .ac |
| `gamma` | drain current noise density of the comparator's input nfet at 100 MHz over 4kT gm, at the `noise_bias` of the targets and at every corner, each at its own temperature |
| `kohm`, `leakage_pa` | each switch candidate at each corner with 1 mV across the closed gate, swept over the node window (`converter window`), and with the window's edges on the terminals of the open gate in both directions, the larger current at either terminal |
| `sampler` | the sampler's main nfet at each width and boost of the targets' `sampler` block, with its gate held at the input plus the boost and 1 mV across it, swept over the node window at every corner, and its leakage with the gate at VSS and the window's edges on its terminals at the hottest corners |

AVT and Abeta are quoted for one device, so they are the pair's spread over the square root of two. The kit models mismatch in threshold only, so Abeta comes out near zero. The capacitance figures are taken at the tt 27 C corner, and the noise figures at every corner. Because the diodes' drains follow their gates, DIBL takes about 8 % of each threshold shift, and with seed 1 the pfet's AVT reads 11 % below the kit's `sw_mm_vth0` parameter, the rest being the sampling error of 200 pairs. The nfet's reads 0.2 % below its parameter with the kit's geometry factor. The tests hold AVT within 20 % of that parameter.

`valdra size` reads those constants, the converter targets and design choices in `design/targets.tcl`, the railcap figures of the extracted DAC unit kept there, the sampler's measured gate node and energy, and the specification's limits. For every unit of a grid it sizes the sampler and each switch role by its own bounds, and sizes them again until the rails' capacitance that they set stops moving. The sampler takes the least boost whose track time constant Rs (Cg + 2 C0) meets its bound in the FSM's 24.4 ns with a margin of 2, then the least width, and its boost capacitor follows from VDD Cb/(Cb + Cp). The reference, sharing and rail roles each take the least transmission gate that settles in its own window and leaks under the ceiling. Each design is held at the three locked corners to the node window, the `full_scale` row with the rails' capacitance to ground, the sampler's track, its boost floor and the kit's device range, the reference, sharing and rail settling, the leakage ceiling, beta (the thesis's h with alpha from the rails' capacitance at every step), the SNDR row's noise and the 3 uW switch share. The command prints the thesis's case beside the sky130 one, Vref, the code step, the unit, k1, k8, the full scale, the LSB, the sampler, each role's own switch and every bound with its figure, and writes the sizes that the schematics and layouts are drawn from, with the note `doc/sizing.md`. When no design meets every bound, the one that misses the fewest, by the least, is written with `fits 0`, so that the cells can be drawn and measured while the miss stays open in `signoff/pending`. The DAC unit has one `tgate` cell, so every role is drawn at the largest of the roles' own sizes. After a change of targets run `make update`, which copies the fresh sizing and schematics over the committed ones.

## Layout of the project

| Folder | Contents |
|---|---|
| `bin/`, `lib/valdra/` | the Valdra command and its package |
| `design/` | targets and design choices (`targets.tcl`), process constants (`process.tcl`), device sizes (`sizes.tcl`) and the committed xschem schematics and symbols |
| `layout/` | Magic Tcl scripts that draw each cell from `design/sizes.tcl` |
| `benches/` | ngspice decks of the testbenches, run by sign-off |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the tcltest suite, with inputs written by the project in `tests/cases/` and files from elsewhere in `tests/fixtures/` |
| `doc/` | design notes, including the table of the plan's design review |

Generated files that are committed (the process constants, the sizes, the sizing note and the schematics) name their generator in the first line. Run `make update` after a change of targets to refresh them, because sign-off compares the committed copies with a fresh build.

## Noise in transient benches

ngspice has no device noise in `.tran`. In ngspice 45 `trnoise` sources do not repeat under a fixed `.option seed`, while Gaussian `trrandom` sources do. A figure that gates sign-off must repeat, so gating benches use `trrandom` in place of `trnoise`, and `trnoise` is kept for figures that are only reported. The offset, decision, kickback and energy benches carry no noise sources at all.

Each source is a Gaussian `trrandom` (type 2) held for a time step TS, with sigma squared equal to the one-sided density over 2 TS. `lib/valdra/noise_sources.tcl` sizes them: a voltage source of 4kTR in series with a switch, and a current source of 4kT gamma gm across a device, with kT and gamma taken through the comparator's model code. TS must be at most a tenth of the time constant that the source drives, because a longer hold leaves visibly less than kT/C on a capacitor. The switch sources serve the spectrum bench and no gating bench. A unit test samples a 100 fF capacitor 4000 times through a transmission gate with such a source and holds the variance to kT/C within 10 %.

`tclsh bin/valdra noise`, the `noise` bench's command, measures the comparator's input-referred noise. It takes the bias of the input pair and the latch at mid-integration from the `noise_model` bench's code, puts a current source across each of their devices into the comparator's subcircuit, and runs `benches/noise.sp`. That deck finds the trip point without noise, and then decides once every 11.5 ns with the input stepping through seven levels within +/-1.5 predicted sigmas of the trip point. Every cycle resamples the rails and resets the comparator. The counts of high decisions give sigma by a probit fit (`lib/valdra/probit.tcl`), printed as `vn_rms_mv` with its scatter `vn_scatter_mv`. The number of decisions is fixed in `signoff/prs_core.toml` from the measured time a decision takes, and never from the figure's distance to its limit.

The channel noise factor gamma of these sources, and of the model that the `noise_model` bench checks, is measured at every corner, because the input nfet's flicker noise still counts at 100 MHz and does not scale with kT gm, so gamma moves with the corner. Both commands take the gamma of the corner in `design/process.tcl` whose process, temperature and supply are those that signoff gives the run (`SIGNOFF_PROCESS`, `SIGNOFF_TEMP` and `SIGNOFF_VDD`). The corner's name is not matched, because `--at` changes a run's temperature or supply and keeps the name, and a run moved onto another characterised corner takes that corner's gamma. A run at a temperature or supply that no characterised corner has fails with the list of corners. Add such a corner to the targets and run `make update` before you run there.

## Sampler stress

`signoff` does not judge voltages across devices, so the `stress` bench (`benches/stress.sp`, written by `valdra bench` from the sampler's device table) holds every transistor of the sampler to the kit's model ranges: VGS, VGD and VDS within 1.95 V, and VBS from +0.3 to -1.95 V for the nfet and from -0.1 to +1.95 V for the pfet. It runs two conversions from reset and measures the second, with the inputs at the window's edges in both polarities and the rails preset to the window's middle and to the edges opposite the inputs. The run fails when the boost in the measured track is under 1.0 V, because the first track after reset has almost no boost and would pass every limit. `signoff/crossings.toml` runs the same bench at ss -40 C and at ff 125 C with 1.62 V.

## Status

The comparator, an NMOS input pair under a cross-coupled latch, is drawn, extracted and signed off for DRC, LVS and extraction. On its extracted netlist it meets offset sigma, decision time, input-referred noise and the noise model's distance from .noise at the three locked corners, and the project's own rows for the decision at -40 C at every process (`crossing_decision_cold`), at -40 C and 1.62 V (`crossing_decision_low_supply`) and for the kickback that it leaves on the rails (`budget_kickback`). Its energy a decision is over its share of the power row and stands in `signoff/pending`. Its design and figures are in `doc/comparator.md`, and the design review of the plan with what covers each finding is in `doc/design_review.rst`.

The transmission gate `tgate` and the DAC unit `dac_unit` (two MIM halves in anti-parallel with four tgates on each plate) are drawn from the sizing and signed off for DRC, LVS and extraction. The sizing closes the full scale at about +/-0.81 V with a 75 fF unit and Vref = 0.9 V. C0 is sampled by the bootstrapped `sampler` (a 0.75 um nfet on each plate with a 1.25 V boost), which is drawn with mirrored halves and signed off for DRC, LVS and extraction. On its extraction it meets its own rows at the three locked corners: the track leaves under 0.2 uV, the pedestal bends by at most 0.154 mV from its endpoint line, the hold droop is under 0.003 code step, and its `stress` bench keeps every device inside the kit's model ranges (at most 1.898 V against 1.95 V, also at -40 C at every process). The sampler's figures are taken from an ideal source. The sampler draws charge from VIP and VIM as it opens, so a resistive source bends the pedestal: from 100 Ohm it fails `budget_pedestal`, and from 1 kOhm it bends by more than one LSB. Drive the inputs from a low-impedance source. The sizing still misses beta, in the thesis's model, and the 3 uW switch share, because the drawn sampler draws 2.1 uW. The sharing, step and leakage budgets are met on the unit's benches, whose rails and windows are still best cases. The switch and sampler figures are in `doc/switches.md`.

The sizing commands, the testbench writer and the FSM are built. The whole core, its layout rule script and the settling, power, carry, trimmed and linearity benches are not built yet. Each of them, and every figure that is not met, stands in `signoff/pending` with its reason, so the sign-off verdict is `SIGNOFF OPEN` until they are.
