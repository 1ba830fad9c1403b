# FSM bench tests on the XSPICE sequencer and the comparator's stand-ins

# Each figure that a test reads is a row here, with bounds wide enough to pass,
# so that signoff writes it to values.csv. The bench itself fails on a gap
# under 1 ns, a control change while CLKC is high or a mismatch.

kind = "analog"
kit = "sky130"

[vars]
fsm = "benches/prs_fsm.sp"
comparator = "tests/cases/comparator_sequence.spice"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_125"
process = "ss"
vdd = 1.8
temp = 125

[[corner]]
name = "ff_m40"
process = "ff"
vdd = 1.8
temp = -40

[[cell]]
name = "prs_fsm"
layout = ""
schematic = "$fsm"

[[cell]]
name = "comparator"
layout = ""
schematic = "$comparator"

[[bench]]
name = "fsm"
deck = "benches/fsm.sp"
as_printed = ["code", "gap_sample_ns", "gap_rs_ns", "gap_track_ns", "violations", "mismatches"]

[[spec]]
name = "code"
figure = "fsm.code"
min = 0
max = 255
cell = "prs_fsm"

[[spec]]
name = "gap_sample"
figure = "fsm.gap_sample_ns"
min = -1000
max = 1000
unit = "ns"
cell = "prs_fsm"

[[spec]]
name = "gap_rs"
figure = "fsm.gap_rs_ns"
min = -1000
max = 1000
unit = "ns"
cell = "prs_fsm"

[[spec]]
name = "gap_track"
figure = "fsm.gap_track_ns"
min = -1000
max = 1000
unit = "ns"
cell = "prs_fsm"

[[spec]]
name = "violations"
figure = "fsm.violations"
min = 0
max = 1000
cell = "prs_fsm"

[[spec]]
name = "mismatches"
figure = "fsm.mismatches"
min = 0
max = 1000
cell = "prs_fsm"
