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
C {devices/vsource.sym} 400 0 0 0 {name=vrefp value="\{vrefp\}"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=refp}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 600 0 0 0 {name=vrefn value="\{vrefn\}"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=refn}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 800 0 0 0 {name=vinp value="\{vmid+vin/2\}"}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 1000 0 0 0 {name=vinm value="\{vmid-vin/2\}"}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l11 lab=inm}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 0 200 0 0 {name=vsad value="\{vdd\}"}
C {devices/lab_pin.sym} 0 170 0 0 {name=l13 lab=sad}
C {devices/lab_pin.sym} 0 230 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 200 200 0 0 {name=vsac value="pulse(0 \{vdd\} \{tstart\} \{tedge\} \{tedge\} 1 2)"}
C {devices/lab_pin.sym} 200 170 0 0 {name=l15 lab=sac}
C {devices/lab_pin.sym} 200 230 0 0 {name=l16 lab=0}
C {devices/capa.sym} 0 400 0 0 {name=cgndp value=\{cgnd\} m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l17 lab=vcp}
C {devices/lab_pin.sym} 0 430 0 0 {name=l18 lab=0}
C {devices/capa.sym} 200 400 0 0 {name=cgndm value=\{cgnd\} m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l19 lab=vcm}
C {devices/lab_pin.sym} 200 430 0 0 {name=l20 lab=0}
C {devices/capa.sym} 400 400 0 0 {name=cinputp value=\{cinput\} m=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l21 lab=vcp}
C {devices/lab_pin.sym} 400 430 0 0 {name=l22 lab=0}
C {devices/capa.sym} 600 400 0 0 {name=cinputm value=\{cinput\} m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l23 lab=vcm}
C {devices/lab_pin.sym} 600 430 0 0 {name=l24 lab=0}
C {dac_unit.sym} 0 800 0 0 {name=xc0}
C {devices/lab_pin.sym} 0 710 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 0 890 0 0 {name=l26 lab=0}
C {devices/lab_pin.sym} 100 750 0 1 {name=l27 lab=vcp}
C {devices/lab_pin.sym} 100 770 0 1 {name=l28 lab=vcm}
C {devices/lab_pin.sym} -100 750 0 0 {name=l29 lab=inp}
C {devices/lab_pin.sym} -100 770 0 0 {name=l30 lab=inm}
C {devices/lab_pin.sym} 100 790 0 1 {name=l31 lab=mid}
C {devices/lab_pin.sym} 100 810 0 1 {name=l32 lab=mid}
C {devices/lab_pin.sym} 100 830 0 1 {name=l33 lab=c0a}
C {devices/lab_pin.sym} 100 850 0 1 {name=l34 lab=c0b}
C {devices/lab_pin.sym} -100 790 0 0 {name=l35 lab=0}
C {devices/lab_pin.sym} -100 810 0 0 {name=l36 lab=sad}
C {devices/lab_pin.sym} -100 830 0 0 {name=l37 lab=0}
C {devices/lab_pin.sym} -100 850 0 0 {name=l38 lab=0}
C {dac_unit.sym} 400 800 0 0 {name=xc1}
C {devices/lab_pin.sym} 400 710 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 400 890 0 0 {name=l40 lab=0}
C {devices/lab_pin.sym} 500 750 0 1 {name=l41 lab=vcp}
C {devices/lab_pin.sym} 500 770 0 1 {name=l42 lab=vcm}
C {devices/lab_pin.sym} 300 750 0 0 {name=l43 lab=refn}
C {devices/lab_pin.sym} 300 770 0 0 {name=l44 lab=refp}
C {devices/lab_pin.sym} 500 790 0 1 {name=l45 lab=mid}
C {devices/lab_pin.sym} 500 810 0 1 {name=l46 lab=mid}
C {devices/lab_pin.sym} 500 830 0 1 {name=l47 lab=c1a}
C {devices/lab_pin.sym} 500 850 0 1 {name=l48 lab=c1b}
C {devices/lab_pin.sym} 300 790 0 0 {name=l49 lab=0}
C {devices/lab_pin.sym} 300 810 0 0 {name=l50 lab=0}
C {devices/lab_pin.sym} 300 830 0 0 {name=l51 lab=sac}
C {devices/lab_pin.sym} 300 850 0 0 {name=l52 lab=0}
C {devices/code_shown.sym} 1400 0 0 0 {name=control only_toplevel=false value="* C0 holds a negative input on the rails through SAD, and C1, charged with
* VREFN on plate A, is connected crossed through SAC for one low phase, as
* after a low MSB decision. The rails carry cgnd outside the cells and the
* comparator's input capacitance, as in the track bench. The rails at the
* end of the low phase are compared with the same connection left ten
* times as long, and the difference counts twice at the converter input,
* in the 6.25 mV LSB of the locked rows.
.param vmid=0.9 vrefp=1.35 vrefn=0.45 vin=-0.1 cgnd=25f cinput=33f lsb=6.25m
.param tstart=1n tedge=0.2n tlow=30n
.csparam tread=\{tstart+tlow\}
.csparam tlong=\{tstart+10*tlow\}
.csparam lsb=\{lsb\}
.csparam cgnd=\{cgnd\}
.ic v(c0a)=\{vmid+vin/2\} v(c0b)=\{vmid-vin/2\} v(vcp)=\{vmid+vin/2\} v(vcm)=\{vmid-vin/2\}
.ic v(c1a)=\{vrefn\} v(c1b)=\{vrefp\}

.control
set num_threads=1
let cgnd_ff = 1e15 * cgnd
print cgnd_ff
let error_lsb = 0
foreach input -0.1 -0.28 -0.4 -0.6
  alterparam vin = $input
  reset
  tran 0.2n $&tlong
  let rails = v(vcp) - v(vcm)
  meas tran rails_end find rails at=$&tread
  meas tran rails_long find rails at=$&tlong
  let error = 2 * abs(rails_end - rails_long) / lsb
  let rails_mv = 1e3 * rails_long
  echo \\"input $input V: rails settle to $&rails_mv mV, step 2 error $&error LSB\\"
  if error gt error_lsb
    let error_lsb = error
  end
  destroy all
end
print error_lsb
.endc"}
T {DAC unit step 2 on the rails, written by tclsh bin/valdra bench from design/sizes.tcl} 0 -200 0 0 0.6 0.6 {}
