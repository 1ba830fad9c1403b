# Track, pedestal and hold bench tests on the sampler's stand-ins

# Each figure that a test reads is a row here, with bounds wide enough to pass,
# so that signoff writes it to values.csv. The limits of the design are in
# signoff/prs_core.toml, not here.

kind = "analog"
kit = "sky130"

[vars]
sampler = "tests/cases/sampler_rc_standin.spice"
dac_unit = "tests/cases/dac_unit_standin.spice"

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

[[cell]]
name = "dac_unit"
layout = ""
schematic = "$dac_unit"

[[bench]]
name = "track"
deck = "benches/track.sp"
as_printed = ["error_mv", "tau_ns", "boost_v", "cgnd_ff"]

[[bench]]
name = "pedestal"
deck = "benches/pedestal.sp"
post = "tclsh bin/valdra pedestal --file $SIGNOFF_DIR/pedestal.txt"
as_printed = ["bend_mv", "gain_pct", "offset_mv", "cgnd_ff", "k1", "fs_v"]

[[bench]]
name = "hold"
deck = "benches/hold.sp"
as_printed = ["droop_mv", "droop_lsb", "cgnd_ff", "lsb_mv"]

[[spec]]
name = "error"
figure = "track.error_mv"
max = 1e9
unit = "mV"
cell = "sampler"

[[spec]]
name = "tau"
figure = "track.tau_ns"
max = 1e9
unit = "ns"
cell = "sampler"

[[spec]]
name = "boost"
figure = "track.boost_v"
min = -1e9
unit = "V"
cell = "sampler"

[[spec]]
name = "cgnd_track"
figure = "track.cgnd_ff"
max = 1e9
unit = "fF"
cell = "sampler"

[[spec]]
name = "bend"
figure = "pedestal.bend_mv"
max = 1e9
unit = "mV"
cell = "sampler"

[[spec]]
name = "gain"
figure = "pedestal.gain_pct"
min = -1e9
unit = "%"
cell = "sampler"

[[spec]]
name = "offset"
figure = "pedestal.offset_mv"
min = -1e9
unit = "mV"
cell = "sampler"

[[spec]]
name = "cgnd_pedestal"
figure = "pedestal.cgnd_ff"
max = 1e9
unit = "fF"
cell = "sampler"

[[spec]]
name = "k1"
figure = "pedestal.k1"
max = 1e9
unit = "1"
cell = "sampler"

[[spec]]
name = "full_scale"
figure = "pedestal.fs_v"
max = 1e9
unit = "V"
cell = "sampler"

[[spec]]
name = "droop_mv"
figure = "hold.droop_mv"
max = 1e9
unit = "mV"
cell = "sampler"

[[spec]]
name = "droop"
figure = "hold.droop_lsb"
max = 1e9
unit = "LSB"
cell = "sampler"

[[spec]]
name = "cgnd_hold"
figure = "hold.cgnd_ff"
max = 1e9
unit = "fF"
cell = "sampler"

[[spec]]
name = "lsb"
figure = "hold.lsb_mv"
max = 1e9
unit = "mV"
cell = "sampler"
