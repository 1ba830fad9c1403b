DAC unit capacitance to ground on each rail
* Both rails carry the same small signal, so the unit capacitor between them
* carries none and each rail's current is its capacitance to ground. Every
* other pin is held at mid supply. The unit is read open, as C1 to C8 are
* at step 1, and connected direct, as C0 is throughout and C0 to C7 are at
* step 8. Every unit of the core is counted on the rails.
.param vmid=0.9 frequency=100k
.csparam supply={vdd}
.csparam frequency={frequency}

.control
set num_threads=1
let vcp_off_ff = 0
let vcm_off_ff = 0
let vcp_on_ff = 0
let vcm_on_ff = 0

* read the unit open
ac lin 1 $&frequency $&frequency
let vcp_off_ff = 1e15 * imag(i(vvcp)) / (2 * pi * frequency)
let vcm_off_ff = 1e15 * imag(i(vvcm)) / (2 * pi * frequency)
destroy all

* read it connected through SAD
alter vsad dc = $&supply
ac lin 1 $&frequency $&frequency
let vcp_on_ff = 1e15 * imag(i(vvcp)) / (2 * pi * frequency)
let vcm_on_ff = 1e15 * imag(i(vvcm)) / (2 * pi * frequency)
destroy all

let vcp_step1_ff = vcp_on_ff + 8 * vcp_off_ff
let vcm_step1_ff = vcm_on_ff + 8 * vcm_off_ff
let vcp_step8_ff = 8 * vcp_on_ff + vcp_off_ff
let vcm_step8_ff = 8 * vcm_on_ff + vcm_off_ff
print vcp_off_ff vcm_off_ff vcp_on_ff vcm_on_ff
print vcp_step1_ff vcm_step1_ff vcp_step8_ff vcm_step8_ff
.endc
