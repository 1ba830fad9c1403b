# Stress bench tests on the sampler's stand-ins

# Each figure that a test reads is a row here, with bounds wide enough to pass,
# so that signoff writes it to values.csv. The limits of the design are in
# signoff/prs_core.toml, not here.

kind = "analog"
kit = "sky130"

[vars]
sampler = "tests/cases/sampler_standin.spice"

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
name = "sampler"
layout = ""
schematic = "$sampler"

[[bench]]
name = "stress"
deck = "benches/stress.sp"
as_printed = ["stress_v", "body_margin_v", "switch_gate_body_v", "boost_high_v", "boost_low_v", "boost_v",
    "cunit_ff", "cgnd_ff"]

[[spec]]
name = "stress"
figure = "stress.stress_v"
max = 1e9
unit = "V"
cell = "sampler"

[[spec]]
name = "body_margin"
figure = "stress.body_margin_v"
min = -1e9
unit = "V"
cell = "sampler"

[[spec]]
name = "gate_body"
figure = "stress.switch_gate_body_v"
max = 1e9
unit = "V"
cell = "sampler"

[[spec]]
name = "boost_high"
figure = "stress.boost_high_v"
min = -1e9
unit = "V"
cell = "sampler"

[[spec]]
name = "boost_low"
figure = "stress.boost_low_v"
min = -1e9
unit = "V"
cell = "sampler"

[[spec]]
name = "boost"
figure = "stress.boost_v"
min = -1e9
unit = "V"
cell = "sampler"

[[spec]]
name = "cunit"
figure = "stress.cunit_ff"
max = 1e9
unit = "fF"
cell = "sampler"

[[spec]]
name = "cgnd"
figure = "stress.cgnd_ff"
max = 1e9
unit = "fF"
cell = "sampler"
