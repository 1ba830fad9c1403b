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
C {devices/vsource.sym} 200 0 0 0 {name=vmid value="\{vmid\}"}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 400 0 0 0 {name=vrs value="pulse(0 \{vdd\} \{tstart\} \{tedge\} \{tedge\} 1 2)"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=rs}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=0}
C {dac_unit.sym} 0 400 0 0 {name=xa}
C {devices/lab_pin.sym} 0 310 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 0 490 0 0 {name=l8 lab=0}
C {devices/lab_pin.sym} 100 350 0 1 {name=l9 lab=mid}
C {devices/lab_pin.sym} 100 370 0 1 {name=l10 lab=mid}
C {devices/lab_pin.sym} -100 350 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} -100 370 0 0 {name=l12 lab=mid}
C {devices/lab_pin.sym} 100 390 0 1 {name=l13 lab=ba}
C {devices/lab_pin.sym} 100 410 0 1 {name=l14 lab=bb}
C {devices/lab_pin.sym} 100 430 0 1 {name=l15 lab=aa}
C {devices/lab_pin.sym} 100 450 0 1 {name=l16 lab=ab}
C {devices/lab_pin.sym} -100 390 0 0 {name=l17 lab=0}
C {devices/lab_pin.sym} -100 410 0 0 {name=l18 lab=0}
C {devices/lab_pin.sym} -100 430 0 0 {name=l19 lab=0}
C {devices/lab_pin.sym} -100 450 0 0 {name=l20 lab=rs}
C {dac_unit.sym} 400 400 0 0 {name=xb}
C {devices/lab_pin.sym} 400 310 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 400 490 0 0 {name=l22 lab=0}
C {devices/lab_pin.sym} 500 350 0 1 {name=l23 lab=mid}
C {devices/lab_pin.sym} 500 370 0 1 {name=l24 lab=mid}
C {devices/lab_pin.sym} 300 350 0 0 {name=l25 lab=mid}
C {devices/lab_pin.sym} 300 370 0 0 {name=l26 lab=mid}
C {devices/lab_pin.sym} 500 390 0 1 {name=l27 lab=mid}
C {devices/lab_pin.sym} 500 410 0 1 {name=l28 lab=mid}
C {devices/lab_pin.sym} 500 430 0 1 {name=l29 lab=ba}
C {devices/lab_pin.sym} 500 450 0 1 {name=l30 lab=bb}
C {devices/lab_pin.sym} 300 390 0 0 {name=l31 lab=0}
C {devices/lab_pin.sym} 300 410 0 0 {name=l32 lab=0}
C {devices/lab_pin.sym} 300 430 0 0 {name=l33 lab=0}
C {devices/lab_pin.sym} 300 450 0 0 {name=l34 lab=0}
C {devices/code_shown.sym} 1400 0 0 0 {name=control only_toplevel=false value="* Unit A holds half the reference and unit B is zeroed, as a unit that
* shares with the next one. RS of unit A joins them for a low phase, and
* each unit's voltage is compared with the same connection left ten times
* as long.
.param vmid=0.9 vhigh=1.125 vlow=0.675
.param tstart=1n tedge=0.2n tlow=30n
.csparam tread=\{tstart+tlow\}
.csparam tlong=\{tstart+10*tlow\}
.ic v(aa)=\{vhigh\} v(ab)=\{vlow\} v(ba)=\{vmid\} v(bb)=\{vmid\}

.control
set num_threads=1
tran 0.2n $&tlong
let unit_a = v(aa) - v(ab)
let unit_b = v(ba) - v(bb)
meas tran a_end find unit_a at=$&tread
meas tran b_end find unit_b at=$&tread
meas tran a_long find unit_a at=$&tlong
meas tran b_long find unit_b at=$&tlong
let error_a = 1e3 * abs(a_end - a_long)
let error_b = 1e3 * abs(b_end - b_long)
echo \\"unit A $&error_a mV, unit B $&error_b mV from the long connection\\"
let error_mv = error_a + (error_b - error_a) * (error_b gt error_a)
print error_mv
.endc"}
T {DAC unit reference sharing, written by tclsh bin/valdra bench from design/sizes.tcl} 0 -200 0 0 0.6 0.6 {}
