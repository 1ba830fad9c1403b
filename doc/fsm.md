# SAR sequencer

The PRS core carries no SAR logic, so its testbenches drive it from `prs_fsm`, the eight-state machine of section 3.4.1 of "Passive Reference-Sharing SAR ADC for Ultra Low Power Applications", written afresh in ngspice's XSPICE digital primitives. `valdra::fsm::subcircuit` returns its netlist for the bench writer (`valdra bench`), which puts it in `benches/prs_fsm.sp`. Until the bench writer exists, the committed file is written from the same procedure, and the FSM tests check that the two agree. The inputs pass through `adc_bridge` at mid supply and every output through `dac_bridge`, from 0 to 1.8 V with 0.2 ns edges.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | master clock, 16.67 MHz |
| OUTP, OUTM | input | comparator outputs, both high in reset |
| SAMPLE | output | track phase in S0 (r in the thesis) |
| SCMP | output | sw_cmp of the thesis, tied to 1 (the core has no SCMP pin) |
| SAD[6:0], SAC[6:0] | output | direct and crossed connection of C1 to C7 |
| RS[5:0] | output | RS[i] shares C(i+2) with C(i+3) |
| CLKC | output | comparator clock, evaluate while high |
| B[7:0] | output | stored code, B[7] the MSB |

The state register is also bridged to the internal nodes `probe_state2` to `probe_state0`, which the testbench reads as `v(xfsm.probe_state0)`.

## Operation

A conversion takes eight periods of CLK (2.0833 MS/s). CLKC follows CLK 2.5 ns late on both edges, so the comparator evaluates for 30 ns in every high phase. Two clocks run the registers, as in section 3.4.2. The decision clock is the XOR of OUTP and OUTM, which rises only when the comparator has decided. On that edge the decision (1 when OUTP stays high) and the next state are stored. The low-phase clock is CLK inverted, and on its rising edge the rail connections and the stored bits are loaded from the state and the decision. SAMPLE and RS are decoded from the state and gated by the low-phase clock, so they are asserted only in the low phase.

Every register starts at 0, which is S0 with every switch open and SAMPLE asserted, so a transient starts in the track phase and needs no reset pin. A comparator that never decides gives no decision clock, and the FSM holds its state.

| State (low phase) | SAMPLE | SCMP | Connection set | RS | Bit stored | Bit decided in the next high phase |
|---|---|---|---|---|---|---|
| S0 | 1 | 1 | all opened | none | B[0] | B[7], from C0 alone |
| S1 | 0 | 1 | SAD[0] or SAC[0] (C1) | RS[0] (C2 with C3) | B[7] | B[6] |
| S2 | 0 | 1 | SAD[1] or SAC[1] (C2) | RS[1] (C3 with C4) | B[6] | B[5] |
| S3 | 0 | 1 | SAD[2] or SAC[2] (C3) | RS[2] (C4 with C5) | B[5] | B[4] |
| S4 | 0 | 1 | SAD[3] or SAC[3] (C4) | RS[3] (C5 with C6) | B[4] | B[3] |
| S5 | 0 | 1 | SAD[4] or SAC[4] (C5) | RS[4] (C6 with C7) | B[3] | B[2] |
| S6 | 0 | 1 | SAD[5] or SAC[5] (C6) | RS[5] (C7 with C8) | B[2] | B[1] |
| S7 | 0 | 1 | SAD[6] or SAC[6] (C7) | none | B[1] | B[0] |

In state S(i+1) the decision of the previous high phase sets SAD[i] when it was high and SAC[i] when it was low, as in the pseudo code of section 3.4.1. A connection stays set until the next S0. Because a direct connection follows a high decision, it must subtract the unit's reference from the rails, so the DAC unit must charge C1 and C2 with VREFN on the plate that a direct connection puts on VCP. In the core C0's plates are strapped to VCP and VCM, so the rails are sampled with C0 and the MSB is decided from it. This differs from sw_cmp in the thesis's logic, which is cleared in S0. The FSM keeps its SCMP output, tied to 1, and `prs_core` has no SCMP pin. The code is complete in the low phase of the S0 that ends the conversion, and stays until S1 loads the next MSB.

## Registers

| Register | Clock | Loaded with |
|---|---|---|
| state, 3 bits | decision clock | state plus 1 |
| decision | decision clock | OUTP |
| sa_d[i], sa_c[i] | low-phase clock | the decision and its complement in S(i+1), 0 in S0 |
| SCMP | none | tied to 1 |
| b[j] | low-phase clock | the decision in S(8-j) for j from 1 to 7, and in S0 for b[0] |

## Timing

All timing comes from CLK through the gate delays below, with no other clock. Delays are in ns, and `valdra::fsm::timing` returns them as a dict.

| Delay | Rise | Fall |
|---|---|---|
| adc_bridge on CLK, OUTP and OUTM | 0.1 | 0.1 |
| CLKC buffer | 2.5 | 2.5 |
| low-phase inverter | 4.5 | 0.2 |
| SAMPLE gate | 1.5 | 0.2 |
| RS gates | 0.2 | 0.2 |
| other gates | 0.2 | 0.2 |
| flop, clock to output | 0.3 | 0.3 |
| dac_bridge edge | 0.2 | 0.2 |

The low-phase inverter is the key element. Its fast falling edge opens SAMPLE and RS well before CLKC rises, and its slow rising edge holds every register until CLKC has fallen. The SAMPLE gate rises slowly so that the track phase starts only after the rail connections have opened.

The events below are the outputs' mid-supply crossings, timed from the mid-supply crossing of CLK.

| Event | After CLK | Time (ns) |
|---|---|---|
| SAMPLE falls (S0), RS opens | rises | 0.6 |
| CLKC rises | rises | 2.7 |
| CLKC falls | falls | 2.7 |
| RS closes | falls | 4.9 |
| SAD, SAC and B change | falls | 5.0 |
| SAMPLE rises (S0) | falls | 6.2 |

These give the rules that the core needs (design review R13). The figures were measured by the fsm testbench with the sequence stand-in at tt 27 C.

| Rule | Limit | Measured |
|---|---|---|
| SAMPLE falls before CLKC rises for the MSB decision | at least 1 ns | 2.1 ns |
| RS[i] opens before the rail connection of a unit it joins closes | at least 1 ns | 34.4 ns |
| SAD, SAC, SCMP and SAMPLE change only while CLKC is low | no change while CLKC is high | none, 2.3 ns after CLKC falls at the earliest |
| SAMPLE rises after the rail connections open, so the track starts in S0's low phase only | at least 1 ns | 1.2 ns |

RS may change while CLKC is high, because the units it joins are off the rails then, but with these delays it never does.

A decision is stored when the falling output crosses mid supply while CLKC is high, up to about 0.25 ns before CLKC falls. With the stand-in, a decision 29.75 ns after CLKC rises is stored and one at 29.85 ns is not. The decision row of the comparator (10 ns) leaves a wide margin.

## Testbench

`benches/fsm.sp` runs one conversion of `prs_fsm` with a comparator whose inputs are tied to mid supply and whose trims are at zero. Both cells come from signoff, so the deck holds only sources and the two instances. For each step it prints the state, the controls of its low phase and the stored bit, and then these figures.

| Figure | Meaning |
|---|---|
| `code` | B[7:0] in the low phase of the next S0, as an integer |
| `gap_sample_ns` | smallest time from SAMPLE falling to the next rise of CLKC |
| `gap_rs_ns` | smallest time from an RS pair opening to a connection of one of its units closing, negative if the pair is still closed |
| `gap_track_ns` | smallest time from the last rail connection (SAD or SAC) opening to a rise of SAMPLE, negative if a connection is still closed |
| `violations` | changes of SAMPLE, SCMP, SAD or SAC while CLKC is high |
| `mismatches` | state bits, controls and stored bits of the nine low phases that differ from the state table and from the decisions read at the comparator outputs |

The decision of each step is read from OUTP and OUTM at the end of its evaluate phase. The testbench fails with a message that starts with `Error:` when a gap is under 1 ns, when `violations` or `mismatches` is not 0, and when the comparator does not decide, in which case it also says whether the FSM held its state.

## Tests

`tests/fsm.test` runs the testbench through `signoff sim` on `tests/cases/fsm.toml`, with the stand-in `tests/cases/comparator_sequence.spice`. Its `.param` line holds eight decisions (1 for high) and the decision delay, and each test writes its own copy. You can run one case by hand:

    signoff sim tests/cases/fsm.toml fsm --schematic --corner tt_27 --samples 0 --out build/fsm

The sequences 11010000 and 01100111 must give codes 208 and 103. Neither is the other's reverse or complement, so an FSM with a reversed bit order or an inverted comparator sense cannot pass both. The planted faults are copies of the FSM with one delay changed and a first line that says so.

| Case | Change | Message |
|---|---|---|
| SAMPLE gap | SAMPLE gate falls in 1.4 ns | `Error: SAMPLE falls 0.9 ns before CLKC rises, less than 1 ns` |
| RS gap | RS gates fall in 33.7 ns | `Error: an RS pair opens 0.9 ns before a rail control of its unit closes, less than 1 ns` |
| track gap | SAMPLE gate rises in 1.2 ns | `Error: SAMPLE rises 0.9 ns after a rail connection opens, less than 1 ns` |
| overlap | low-phase inverter rises in 2.1 ns | `Error: 16 changes of SAMPLE, SCMP, SAD or SAC while CLKC is high` |
| no decision | `comparator_undecided.spice` | `Error: the comparator did not decide in step 0, and the FSM held S0` |
| missing or garbled FSM | no file, `prs_fsm_garbled.sp` | signoff's own error |
