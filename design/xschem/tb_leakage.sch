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
C {devices/vsource.sym} 200 0 0 0 {name=vsidea value="\{vlow+(vhigh-vlow)*(1-platea)\}"}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=sidea}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 400 0 0 0 {name=vsideb value="\{vlow+(vhigh-vlow)*platea\}"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=sideb}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=0}
C {dac_unit.sym} 400 400 0 0 {name=xu}
C {devices/lab_pin.sym} 400 310 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 400 490 0 0 {name=l8 lab=0}
C {devices/lab_pin.sym} 500 350 0 1 {name=l9 lab=sidea}
C {devices/lab_pin.sym} 500 370 0 1 {name=l10 lab=sideb}
C {devices/lab_pin.sym} 300 350 0 0 {name=l11 lab=sidea}
C {devices/lab_pin.sym} 300 370 0 0 {name=l12 lab=sideb}
C {devices/lab_pin.sym} 500 390 0 1 {name=l13 lab=sidea}
C {devices/lab_pin.sym} 500 410 0 1 {name=l14 lab=sideb}
C {devices/lab_pin.sym} 500 430 0 1 {name=l15 lab=ua}
C {devices/lab_pin.sym} 500 450 0 1 {name=l16 lab=ub}
C {devices/lab_pin.sym} 300 390 0 0 {name=l17 lab=0}
C {devices/lab_pin.sym} 300 410 0 0 {name=l18 lab=0}
C {devices/lab_pin.sym} 300 430 0 0 {name=l19 lab=0}
C {devices/lab_pin.sym} 300 450 0 0 {name=l20 lab=0}
C {devices/code_shown.sym} 1400 0 0 0 {name=control only_toplevel=false value="* The unit floats with every switch open, one plate at the node window's
* top and the other at its bottom. Every pin beside the high plate is low
* and every pin beside the low plate is high, the rails split the same way,
* so three switches of each plate hold the window across them and every
* leakage path widens the droop. Plate A is taken high and then low. The
* droop is read in code steps of Vref/64.
.param platea=1 vhigh=1.35 vlow=0.45 lsb=14.0625m tconversion=480n
.csparam tconversion=\{tconversion\}
.csparam lsb=\{lsb\}
.ic v(ua)=\{vlow+(vhigh-vlow)*platea\} v(ub)=\{vlow+(vhigh-vlow)*(1-platea)\}

.control
set num_threads=1
let droop_mv = 0
foreach level 1 0
  alterparam platea = $level
  reset
  tran 1n $&tconversion
  let last = length(time) - 1
  let droop = 1e3 * abs(v(ua)[last] - v(ub)[last] - v(ua)[0] + v(ub)[0])
  echo \\"plate A at $level of the window: droop $&droop mV\\"
  if droop gt droop_mv
    let droop_mv = droop
  end
  destroy all
end
let droop_lsb = 1e-3 * droop_mv / lsb
print droop_mv droop_lsb
.endc"}
T {DAC unit droop over a conversion, written by tclsh bin/valdra bench from design/sizes.tcl} 0 -200 0 0 0.6 0.6 {}
