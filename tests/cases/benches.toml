# Bench tests on the comparator's stand-ins and on its schematic netlist

# Each figure that a test reads is a row here, with bounds wide enough to pass,
# so that signoff writes it to values.csv. The limits of the design are in
# signoff/prs_core.toml, not here.

kind = "analog"
kit = "sky130"

[vars]
comparator = "tests/cases/comparator_standin.spice"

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
name = "comparator"
layout = ""
schematic = "$comparator"

[[bench]]
name = "offset"
deck = "benches/offset.sp"
as_printed = ["vos_mv"]

[[bench]]
name = "decision"
deck = "benches/decision.sp"
as_printed = ["trip_mv", "tdec_pos_ns", "tdec_neg_ns", "tdec_ns"]

[[bench]]
name = "kickback"
deck = "benches/kickback.sp"
as_printed = ["residue_lsb", "cgnd_ff"]

[[bench]]
name = "energy"
deck = "benches/energy.sp"
as_printed = ["e_pj"]

[[spec]]
name = "vos"
figure = "offset.vos_mv"
min = -100
max = 100
unit = "mV"
cell = "comparator"

[[spec]]
name = "vos_mismatch"
figure = "offset.vos_mv"
min = -100
max = 100
unit = "mV"
cell = "comparator"
samples = 2

[[spec]]
name = "trip"
figure = "decision.trip_mv"
min = -100
max = 100
unit = "mV"
cell = "comparator"

[[spec]]
name = "tdec_pos"
figure = "decision.tdec_pos_ns"
max = 100
unit = "ns"
cell = "comparator"

[[spec]]
name = "tdec_neg"
figure = "decision.tdec_neg_ns"
max = 100
unit = "ns"
cell = "comparator"

[[spec]]
name = "tdec"
figure = "decision.tdec_ns"
max = 100
unit = "ns"
cell = "comparator"

[[spec]]
name = "residue"
figure = "kickback.residue_lsb"
max = 100
unit = "LSB"
cell = "comparator"

[[spec]]
name = "cgnd"
figure = "kickback.cgnd_ff"
max = 1000
unit = "fF"
cell = "comparator"

[[spec]]
name = "energy"
figure = "energy.e_pj"
max = 100
unit = "pJ"
cell = "comparator"
