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
C {devices/vsource.sym} 400 0 0 0 {name=vinp value="\{vmid+vin/2\}"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 600 0 0 0 {name=vinm value="\{vmid-vin/2\}"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=inm}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 0 200 0 0 {name=vld value="pulse(0 \{vdd\} \{tstart\} \{tedge\} \{tedge\} 1 2)"}
C {devices/lab_pin.sym} 0 170 0 0 {name=l9 lab=ld}
C {devices/lab_pin.sym} 0 230 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 200 200 0 0 {name=vsad value="\{vdd\}"}
C {devices/lab_pin.sym} 200 170 0 0 {name=l11 lab=sad}
C {devices/lab_pin.sym} 200 230 0 0 {name=l12 lab=0}
C {devices/capa.sym} 0 400 0 0 {name=cgndp value=\{cgnd\} m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l13 lab=vcp}
C {devices/lab_pin.sym} 0 430 0 0 {name=l14 lab=0}
C {devices/capa.sym} 200 400 0 0 {name=cgndm value=\{cgnd\} m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 200 430 0 0 {name=l16 lab=0}
C {devices/capa.sym} 400 400 0 0 {name=cinputp value=\{cinput\} m=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l17 lab=vcp}
C {devices/lab_pin.sym} 400 430 0 0 {name=l18 lab=0}
C {devices/capa.sym} 600 400 0 0 {name=cinputm value=\{cinput\} m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l19 lab=vcm}
C {devices/lab_pin.sym} 600 430 0 0 {name=l20 lab=0}
C {dac_unit.sym} 400 800 0 0 {name=xc0}
C {devices/lab_pin.sym} 400 710 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 400 890 0 0 {name=l22 lab=0}
C {devices/lab_pin.sym} 500 750 0 1 {name=l23 lab=vcp}
C {devices/lab_pin.sym} 500 770 0 1 {name=l24 lab=vcm}
C {devices/lab_pin.sym} 300 750 0 0 {name=l25 lab=inp}
C {devices/lab_pin.sym} 300 770 0 0 {name=l26 lab=inm}
C {devices/lab_pin.sym} 500 790 0 1 {name=l27 lab=mid}
C {devices/lab_pin.sym} 500 810 0 1 {name=l28 lab=mid}
C {devices/lab_pin.sym} 500 830 0 1 {name=l29 lab=c0a}
C {devices/lab_pin.sym} 500 850 0 1 {name=l30 lab=c0b}
C {devices/lab_pin.sym} 300 790 0 0 {name=l31 lab=ld}
C {devices/lab_pin.sym} 300 810 0 0 {name=l32 lab=sad}
C {devices/lab_pin.sym} 300 830 0 0 {name=l33 lab=0}
C {devices/lab_pin.sym} 300 850 0 0 {name=l34 lab=0}
C {devices/code_shown.sym} 1400 0 0 0 {name=control only_toplevel=false value="* C0 is on the rails through SAD and tracks the input through LD for one low
* phase. Each run starts with C0 and the rails holding the opposite input,
* a larger step than the residue that a finished conversion leaves. The
* rails carry cgnd outside the cells and the comparator's input, 32.5 fF
* on each input as measured on its extracted netlist at tt 27 C in reset.
* The error is read as LD starts to open, so charge injection is left out.
.param vmid=0.9 vin=0.1 cgnd=25f cinput=33f
.param tstart=1n tedge=0.2n tlow=30n
.csparam tread=\{tstart+tlow\}
.csparam cgnd=\{cgnd\}
.csparam cinput=\{cinput\}
.ic v(c0a)=\{vmid-vin/2\} v(c0b)=\{vmid+vin/2\} v(vcp)=\{vmid-vin/2\} v(vcm)=\{vmid+vin/2\}

.control
set num_threads=1
let cgnd_ff = 1e15 * cgnd
let cinput_ff = 1e15 * cinput
print cgnd_ff cinput_ff
let error_mv = 0
foreach input 0.1 0.28 0.4 0.6
  alterparam vin = $input
  reset
  tran 50p $&tread
  let last = length(time) - 1
  let error = 1e3 * abs(v(c0a)[last] - v(c0b)[last] - $input)
  echo \\"input $input V: C0 holds $&error mV off\\"
  if error gt error_mv
    let error_mv = error
  end
  destroy all
end
print error_mv
.endc"}
T {DAC unit track phase, written by tclsh bin/valdra bench from design/sizes.tcl} 0 -200 0 0 0.6 0.6 {}
