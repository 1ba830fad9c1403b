v {xschem version=3.4.7 file_version=1.2 * Written by tclsh bin/valdra bench from design/sizes.tcl. Do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 0 0 0 0 {name=vsupply value="\{vdd\}"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 200 0 0 0 {name=vrail value="dc \{vmid\} ac 1"}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=rail}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 400 0 0 0 {name=vvcp value="0"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=rail}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=vcp}
C {devices/vsource.sym} 600 0 0 0 {name=vvcm value="0"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=rail}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=vcm}
C {devices/vsource.sym} 800 0 0 0 {name=vother value="\{vmid\}"}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=other}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 0 200 0 0 {name=vld value="0"}
C {devices/lab_pin.sym} 0 170 0 0 {name=l11 lab=ld}
C {devices/lab_pin.sym} 0 230 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 200 200 0 0 {name=vsad value="0"}
C {devices/lab_pin.sym} 200 170 0 0 {name=l13 lab=sad}
C {devices/lab_pin.sym} 200 230 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 400 200 0 0 {name=vsac value="0"}
C {devices/lab_pin.sym} 400 170 0 0 {name=l15 lab=sac}
C {devices/lab_pin.sym} 400 230 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 600 200 0 0 {name=vrs value="0"}
C {devices/lab_pin.sym} 600 170 0 0 {name=l17 lab=rs}
C {devices/lab_pin.sym} 600 230 0 0 {name=l18 lab=0}
C {dac_unit.sym} 400 600 0 0 {name=xdut}
C {devices/lab_pin.sym} 400 510 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 400 690 0 0 {name=l20 lab=0}
C {devices/lab_pin.sym} 500 550 0 1 {name=l21 lab=vcp}
C {devices/lab_pin.sym} 500 570 0 1 {name=l22 lab=vcm}
C {devices/lab_pin.sym} 300 550 0 0 {name=l23 lab=other}
C {devices/lab_pin.sym} 300 570 0 0 {name=l24 lab=other}
C {devices/lab_pin.sym} 500 590 0 1 {name=l25 lab=other}
C {devices/lab_pin.sym} 500 610 0 1 {name=l26 lab=other}
C {devices/lab_pin.sym} 500 630 0 1 {name=l27 lab=pa}
C {devices/lab_pin.sym} 500 650 0 1 {name=l28 lab=pb}
C {devices/lab_pin.sym} 300 590 0 0 {name=l29 lab=ld}
C {devices/lab_pin.sym} 300 610 0 0 {name=l30 lab=sad}
C {devices/lab_pin.sym} 300 630 0 0 {name=l31 lab=sac}
C {devices/lab_pin.sym} 300 650 0 0 {name=l32 lab=rs}
C {devices/code_shown.sym} 1400 0 0 0 {name=control only_toplevel=false value="* Both rails carry the same small signal, so the unit capacitor between them
* carries none and each rail's current is its capacitance to ground. Every
* other pin is held at mid supply. The unit is read open, as C1 to C8 are
* at step 1, and connected direct, as C0 is throughout and C0 to C7 are at
* step 8. Every unit of the core is counted on the rails.
.param vmid=0.9 frequency=100k
.csparam supply=\{vdd\}
.csparam frequency=\{frequency\}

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
.endc"}
T {DAC unit capacitance to ground on each rail, written by tclsh bin/valdra bench from design/sizes.tcl} 0 -200 0 0 0.6 0.6 {}
