# Bench tests of the DAC unit on its stand-ins and on its schematic netlist

# Each figure that a test reads is a row here, with bounds wide enough to pass,
# so that signoff writes it to values.csv. The limits of the design are in
# signoff/prs_core.toml, not here.

kind = "analog"
kit = "sky130"

[vars]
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
name = "tgate"
layout = ""
schematic = "build/netlist/tgate.spice"

[[cell]]
name = "dac_unit"
layout = ""
schematic = "$dac_unit"

[[bench]]
name = "switch"
deck = "benches/switch.sp"
as_printed = ["ron_sampling_kohm", "ron_reference_kohm", "ron_sharing_kohm", "ron_rail_kohm",
    "leak_pa", "e_sampling_pj", "e_reference_pj", "e_sharing_pj", "e_rail_pj", "e_switches_pj"]

[[bench]]
name = "railcap"
deck = "benches/railcap.sp"
as_printed = ["vcp_off_ff", "vcm_off_ff", "vcp_on_ff", "vcm_on_ff",
    "vcp_step1_ff", "vcm_step1_ff", "vcp_step8_ff", "vcm_step8_ff"]

[[bench]]
name = "sharing"
deck = "benches/sharing.sp"
as_printed = ["error_mv"]

[[bench]]
name = "step"
deck = "benches/step.sp"
as_printed = ["error_lsb"]

[[bench]]
name = "leakage"
deck = "benches/leakage.sp"
as_printed = ["droop_mv", "droop_lsb"]

[[bench]]
name = "switch_rc"
deck = "tests/cases/switch_rc.sp"
as_printed = ["rc_peak_kohm"]

[[spec]]
name = "ron_sampling"
figure = "switch.ron_sampling_kohm"
max = 1e9
unit = "kOhm"
cell = "dac_unit"

[[spec]]
name = "ron_reference"
figure = "switch.ron_reference_kohm"
max = 1e9
unit = "kOhm"
cell = "dac_unit"

[[spec]]
name = "ron_sharing"
figure = "switch.ron_sharing_kohm"
max = 1e9
unit = "kOhm"
cell = "dac_unit"

[[spec]]
name = "ron_rail"
figure = "switch.ron_rail_kohm"
max = 1e9
unit = "kOhm"
cell = "dac_unit"

[[spec]]
name = "leak"
figure = "switch.leak_pa"
max = 1e9
unit = "pA"
cell = "dac_unit"

[[spec]]
name = "e_sampling"
figure = "switch.e_sampling_pj"
max = 1e9
unit = "pJ"
cell = "dac_unit"

[[spec]]
name = "e_reference"
figure = "switch.e_reference_pj"
max = 1e9
unit = "pJ"
cell = "dac_unit"

[[spec]]
name = "e_sharing"
figure = "switch.e_sharing_pj"
max = 1e9
unit = "pJ"
cell = "dac_unit"

[[spec]]
name = "e_rail"
figure = "switch.e_rail_pj"
max = 1e9
unit = "pJ"
cell = "dac_unit"

[[spec]]
name = "e_switches"
figure = "switch.e_switches_pj"
max = 1e9
unit = "pJ"
cell = "dac_unit"

[[spec]]
name = "vcp_off"
figure = "railcap.vcp_off_ff"
max = 1e9
unit = "fF"
cell = "dac_unit"

[[spec]]
name = "vcm_off"
figure = "railcap.vcm_off_ff"
max = 1e9
unit = "fF"
cell = "dac_unit"

[[spec]]
name = "vcp_on"
figure = "railcap.vcp_on_ff"
max = 1e9
unit = "fF"
cell = "dac_unit"

[[spec]]
name = "vcm_on"
figure = "railcap.vcm_on_ff"
max = 1e9
unit = "fF"
cell = "dac_unit"

[[spec]]
name = "vcp_step1"
figure = "railcap.vcp_step1_ff"
max = 1e9
unit = "fF"
cell = "dac_unit"

[[spec]]
name = "vcm_step1"
figure = "railcap.vcm_step1_ff"
max = 1e9
unit = "fF"
cell = "dac_unit"

[[spec]]
name = "vcp_step8"
figure = "railcap.vcp_step8_ff"
max = 1e9
unit = "fF"
cell = "dac_unit"

[[spec]]
name = "vcm_step8"
figure = "railcap.vcm_step8_ff"
max = 1e9
unit = "fF"
cell = "dac_unit"

[[spec]]
name = "sharing"
figure = "sharing.error_mv"
max = 1e9
unit = "mV"
cell = "dac_unit"

[[spec]]
name = "step"
figure = "step.error_lsb"
max = 1e9
unit = "LSB"
cell = "dac_unit"

[[spec]]
name = "droop_mv"
figure = "leakage.droop_mv"
max = 1e9
unit = "mV"
cell = "dac_unit"

[[spec]]
name = "droop"
figure = "leakage.droop_lsb"
max = 1e9
unit = "LSB"
cell = "dac_unit"

[[spec]]
name = "rc_peak"
figure = "switch_rc.rc_peak_kohm"
max = 1e9
unit = "kOhm"
cell = "dac_unit"
