# Switch noise source on a sampled capacitor

# Each figure that the test reads is a row here, with bounds wide enough to
# pass, so that signoff writes it to values.csv.

kind = "analog"
kit = "sky130"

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
name = "tgate"
layout = ""
schematic = "tests/cases/switch_tgate.spice"

[[bench]]
name = "ktc"
deck = "tests/cases/switch_ktc.sp"
as_printed = ["r_kohm", "rc_ps", "ts_ps", "sigma_mv", "vrms_mv", "ktc_mv", "ratio", "temp_k", "count"]

[[spec]]
name = "r_kohm"
figure = "ktc.r_kohm"
max = 1e6
unit = "kOhm"
cell = "tgate"

[[spec]]
name = "rc_ps"
figure = "ktc.rc_ps"
max = 1e9
unit = "ps"
cell = "tgate"

[[spec]]
name = "ts_ps"
figure = "ktc.ts_ps"
max = 1e9
unit = "ps"
cell = "tgate"

[[spec]]
name = "sigma_mv"
figure = "ktc.sigma_mv"
max = 1e6
unit = "mV"
cell = "tgate"

[[spec]]
name = "vrms_mv"
figure = "ktc.vrms_mv"
max = 1e6
unit = "mV"
cell = "tgate"

[[spec]]
name = "ktc_mv"
figure = "ktc.ktc_mv"
max = 1e6
unit = "mV"
cell = "tgate"

[[spec]]
name = "ratio"
figure = "ktc.ratio"
max = 1e6
cell = "tgate"

[[spec]]
name = "temp_k"
figure = "ktc.temp_k"
max = 1e6
unit = "K"
cell = "tgate"

[[spec]]
name = "count"
figure = "ktc.count"
max = 1e9
cell = "tgate"
