# Static noise bench tests on the comparator's stand-in and on its schematic netlist

# Each figure that a test reads is a row here, with bounds wide enough to
# pass, except error, which holds the specification's 30 % so that a test
# sees the row fail. valdra is the command's script, which a test points
# at a copy with a planted fault.

kind = "analog"
kit = "sky130"

[vars]
comparator = "tests/cases/comparator_noise_standin.spice"
deck = "benches/noise_model.sp"
valdra = "bin/valdra"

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
name = "noise_model"
command = "tclsh $valdra noise-model --deck $deck"
cell = "comparator"
as_printed = ["xbias_v", "mid_ns", "decision_ns", "pair_current_transient_ua", "pair_current_static_ua",
    "current_gap_pct", "gm_ms", "gm_devices_ms", "noise_nv2hz", "model_nv2hz", "error_signed_pct", "error_pct"]

[[spec]]
name = "error"
figure = "noise_model.error_pct"
max = 30
unit = "%"
cell = "comparator"

[[spec]]
name = "error_signed"
figure = "noise_model.error_signed_pct"
min = -1000
max = 1000
unit = "%"
cell = "comparator"

[[spec]]
name = "gap"
figure = "noise_model.current_gap_pct"
min = -100
max = 100
unit = "%"
cell = "comparator"

[[spec]]
name = "current_static"
figure = "noise_model.pair_current_static_ua"
max = 10000
unit = "uA"
cell = "comparator"

[[spec]]
name = "current_transient"
figure = "noise_model.pair_current_transient_ua"
max = 10000
unit = "uA"
cell = "comparator"

[[spec]]
name = "gm"
figure = "noise_model.gm_ms"
max = 1000
unit = "mS"
cell = "comparator"

[[spec]]
name = "noise"
figure = "noise_model.noise_nv2hz"
max = 1e6
unit = "nV^2/Hz"
cell = "comparator"

[[spec]]
name = "model"
figure = "noise_model.model_nv2hz"
max = 1e6
unit = "nV^2/Hz"
cell = "comparator"

[[spec]]
name = "xbias"
figure = "noise_model.xbias_v"
max = 1.8
unit = "V"
cell = "comparator"
