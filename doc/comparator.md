# Comparator

The comparator of the PRS core is the dynamic latch of the thesis's section 3.3, drawn in sky130 1.8 V devices. A PMOS tail switched by the inverted clock feeds a PMOS input pair, whose drains (xp, xm) are the integration nodes. These are the sources of the PMOS half of a cross-coupled inverter latch (lp, lm). NMOS resets hold xp, xm, lp and lm at VSS while CLKC is low, and two output inverters buffer the latch, so both outputs are high in reset and one of them falls at the decision.

CLKC high evaluates. OUTP stays high when VIP is above VIM by more than the offset, and OUTM falls.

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

The pair was widened from 32 um to 44 um on the offset bench of the extracted cell, and the tail from 4 um to 8 um for decision time at ff -40 C. L = 0.15 um is used because at L = 0.2 um the pfet is too slow at ff -40 C.

## Layout

`layout/comparator.tcl` draws the cell with the procedures of `layout/devices.tcl`. The input pair is one row of ABBA segments, every device row ends in a dummy on each side, and the cell sits in a closed p+ guard ring on VSS with n+ taps on VDD along the n-well. The xp and xm tracks, and the lp and lm tracks, have equal length. The cell measures 787 um2.

## Testbenches

Both benches drive the comparator from floating rails, because in the core VCP and VCM carry only tens of fF to ground and the comparator's own kickback lifts their common mode during the evaluation. Each rail has 25 fF to ground, the rails are joined by 100 fF in the offset bench (the input capacitor alone) and 800 fF in the decision bench (the eighth step), and 0.5 fC of common-mode switch injection enters each rail when the sampling switches open. These are estimates until the whole core is extracted. Neither bench carries noise sources.

| Bench | Method | Figure |
|---|---|---|
| `benches/offset.sp` | bisection of the differential input over +/-30 mV in 12 steps, one evaluation each | `vos_mv` |
| `benches/decision.sp` | the trip point by the same bisection, then 0.8789 mV beyond it on each side | `tdec_ns`, the slower side |

## Results

The figures below come from the sign-off run of `make` on the extracted cell (parasitics "c").

| Row | Limit | tt 27 C | ss 125 C | ff -40 C |
|---|---|---|---|---|
| Offset sigma, 40 samples | at most 4.0 mV | 3.40 mV | | |
| Decision time at 0.8789 mV | at most 10 ns | 3.31 ns | 1.66 ns | 7.43 ns |

With the pair halved, the planted fault of the sign-off configuration, the offset sigma reads 4.68 mV and the row fails as it must. Note that the decision time is longest at ff -40 C, because the pfet threshold rises in the cold and the lifted rail common mode takes more of the pair's gate drive. At the crossing ss -40 C, which is not a locked corner, an exploratory run on the first-cut sizes took about 16.5 ns.
