# Noise bench tests on a stand-in comparator with a known input noise

# Each figure that a test reads is a row here, with bounds wide enough to pass,
# so that signoff writes it to values.csv.

kind = "analog"
kit = "sky130"

[vars]
comparator = "tests/cases/comparator_noisy.spice"
expected = "0.5"
decisions = "2100"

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

# The stand-in carries its own noise, so the bench sizes no sources and
# spaces the levels from the noise that the stand-in is given
[[bench]]
name = "noise"
command = "tclsh bin/valdra noise --deck benches/noise.sp --sources none --expected-mv $expected --decisions $decisions"
cell = "comparator"
as_printed = ["vn_rms_mv", "vn_scatter_mv", "trip_mv", "mu_mv"]

[[spec]]
name = "vn"
figure = "noise.vn_rms_mv"
max = 100
unit = "mV"
cell = "comparator"

[[spec]]
name = "scatter"
figure = "noise.vn_scatter_mv"
max = 100
unit = "mV"
cell = "comparator"

[[spec]]
name = "trip"
figure = "noise.trip_mv"
min = -100
max = 100
unit = "mV"
cell = "comparator"

[[spec]]
name = "mu"
figure = "noise.mu_mv"
min = -100
max = 100
unit = "mV"
cell = "comparator"

[[spec]]
name = "decisions"
figure = "noise.decisions"
max = 1000000
cell = "comparator"
