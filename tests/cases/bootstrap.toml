# Resistance bench of the bootstrapped switch study at one corner

# Each figure that a test reads is a row here, with bounds wide enough to pass,
# so that signoff writes it to values.csv.

kind = "analog"
kit = "sky130"

[vars]
bootstrap = "study/bootstrap_switch.spice"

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
schematic = "build/netlist/tgate.spice"

[[cell]]
name = "bootstrap_switch"
layout = ""
schematic = "$bootstrap"

[[bench]]
name = "resistance"
deck = "study/resistance.sp"
as_printed = ["boot_hold_droop_mv", "boot_settle_step_mv", "boot_boost_v"]

[[spec]]
name = "boot_sampling"
figure = "resistance.boot_sampling_kohm"
min = 0
max = 1e6
unit = "kOhm"
cell = "bootstrap_switch"

[[spec]]
name = "boot_reference"
figure = "resistance.boot_reference_kohm"
min = 0
max = 1e6
unit = "kOhm"
cell = "bootstrap_switch"

[[spec]]
name = "boot_sharing"
figure = "resistance.boot_sharing_kohm"
min = 0
max = 1e6
unit = "kOhm"
cell = "bootstrap_switch"

[[spec]]
name = "boot_settle"
figure = "resistance.boot_settle_kohm"
min = 0
max = 1e6
unit = "kOhm"
cell = "bootstrap_switch"

[[spec]]
name = "boot_tau"
figure = "resistance.boot_tau_ns"
min = 0
max = 1e6
unit = "ns"
cell = "bootstrap_switch"

[[spec]]
name = "boot_boost"
figure = "resistance.boot_boost_v"
min = -10
max = 10
unit = "V"
cell = "bootstrap_switch"

[[spec]]
name = "tgate_sampling"
figure = "resistance.tgate_sampling_kohm"
min = 0
max = 1e6
unit = "kOhm"
cell = "tgate"

[[spec]]
name = "tgate_reference"
figure = "resistance.tgate_reference_kohm"
min = 0
max = 1e6
unit = "kOhm"
cell = "tgate"

[[spec]]
name = "tgate_sharing"
figure = "resistance.tgate_sharing_kohm"
min = 0
max = 1e6
unit = "kOhm"
cell = "tgate"
