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
C {devices/vsource.sym} 200 0 0 0 {name=vinp value="\{vlow+(vhigh-vlow)*swap\}"}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=vip}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 400 0 0 0 {name=vinm value="\{vhigh-(vhigh-vlow)*swap\}"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=vim}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 600 0 0 0 {name=vsample value="pulse(\{vdd\} 0 \{ttrack-tedge/2\} \{tedge\} \{tedge\} 1 2)"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=sample}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 800 0 0 0 {name=vmid value="\{(vhigh+vlow)/2\}"}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 600 200 0 0 {name=vrailp value="\{vhigh-(vhigh-vlow)*swap\}"}
C {devices/lab_pin.sym} 600 170 0 0 {name=l11 lab=railp}
C {devices/lab_pin.sym} 600 230 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 800 200 0 0 {name=vrailm value="\{vlow+(vhigh-vlow)*swap\}"}
C {devices/lab_pin.sym} 800 170 0 0 {name=l13 lab=railm}
C {devices/lab_pin.sym} 800 230 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 1000 200 0 0 {name=vpreset value="pulse(0 \{vdd\} \{tpreset\} \{tedge\} \{tedge\} \{tpreset_width\} 1)"}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l15 lab=preset}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l16 lab=0}
C {devices/switch_ngspice.sym} 1200 200 0 0 {name=spresetp model=preset}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l17 lab=vcp}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l18 lab=railp}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l19 lab=preset}
C {devices/lab_pin.sym} 1160 220 0 0 {name=l20 lab=0}
C {devices/switch_ngspice.sym} 1400 200 0 0 {name=spresetm model=preset}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l21 lab=vcm}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l22 lab=railm}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l23 lab=preset}
C {devices/lab_pin.sym} 1360 220 0 0 {name=l24 lab=0}
C {devices/capa.sym} 0 200 0 0 {name=cgndp value=\{cgnd\} m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l25 lab=vcp}
C {devices/lab_pin.sym} 0 230 0 0 {name=l26 lab=0}
C {devices/capa.sym} 200 200 0 0 {name=cgndm value=\{cgnd\} m=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l27 lab=vcm}
C {devices/lab_pin.sym} 200 230 0 0 {name=l28 lab=0}
C {sampler.sym} 400 500 0 0 {name=xdut}
C {devices/lab_pin.sym} 400 440 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 400 560 0 0 {name=l30 lab=0}
C {devices/lab_pin.sym} 300 480 0 0 {name=l31 lab=vip}
C {devices/lab_pin.sym} 300 500 0 0 {name=l32 lab=vim}
C {devices/lab_pin.sym} 500 480 0 1 {name=l33 lab=vcp}
C {devices/lab_pin.sym} 500 500 0 1 {name=l34 lab=vcm}
C {devices/lab_pin.sym} 300 520 0 0 {name=l35 lab=sample}
C {dac_unit.sym} 800 500 0 0 {name=xc0}
C {devices/lab_pin.sym} 800 410 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 800 590 0 0 {name=l37 lab=0}
C {devices/lab_pin.sym} 900 450 0 1 {name=l38 lab=vcp}
C {devices/lab_pin.sym} 900 470 0 1 {name=l39 lab=vcm}
C {devices/lab_pin.sym} 700 450 0 0 {name=l40 lab=mid}
C {devices/lab_pin.sym} 700 470 0 0 {name=l41 lab=mid}
C {devices/lab_pin.sym} 900 490 0 1 {name=l42 lab=mid}
C {devices/lab_pin.sym} 900 510 0 1 {name=l43 lab=mid}
C {devices/lab_pin.sym} 900 530 0 1 {name=l44 lab=vcp}
C {devices/lab_pin.sym} 900 550 0 1 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 700 490 0 0 {name=l46 lab=0}
C {devices/lab_pin.sym} 700 510 0 0 {name=l47 lab=0}
C {devices/lab_pin.sym} 700 530 0 0 {name=l48 lab=0}
C {devices/lab_pin.sym} 700 550 0 0 {name=l49 lab=0}
C {devices/code_shown.sym} 1600 0 0 0 {name=control only_toplevel=false value="* SAMPLE stays low through the measured second conversion. The rails are
* preset to the node window's edges during the first hold, with the inputs
* at the opposite edges, so every open switch holds the window across it.
.options method=gear reltol=1e-4
.param vhigh=1.35 vlow=0.45 swap=0 vref=0.9 cgnd=185.3f
.param tperiod=480n ttrack=24.4n tedge=0.2n tpreset=300n tpreset_width=100n
.model preset sw vt=0.5 vh=0 ron=10 roff=1e15
.csparam tstart=\{tperiod\}
.csparam tstop=\{2*tperiod\}
.csparam lsb=\{vref/64\}
.csparam swing=\{vhigh-vlow\}
.csparam cgnd=\{cgnd\}

.control
set num_threads=1
let cgnd_ff = 1e15 * cgnd
let lsb_mv = 1e3 * lsb
print cgnd_ff lsb_mv
let droop_mv = -1
let runs = 0

foreach level 0 1
  alterparam swap = $level
  reset
  tran 1n $&tstop $&tstart

  * Check that the transient covered the open conversion
  let reached = vecmax(time)
  if reached lt tstop - 1p
    echo \\"Error: the transient ended at $&reached s, before the conversion's end\\"
    quit 1
  end

  * The preset must have left the window's edges on the rails
  let held = v(vcp) - v(vcm)
  let expected = swing * (1 - 2 * $level)
  let start = held[0]
  if abs(start - expected) gt 5e-3
    echo \\"Error: C0 holds $&start V at the conversion's start, not the preset $&expected V\\"
    quit 1
  end

  * Largest change of C0's voltage over the conversion
  let droop = 1e3 * vecmax(abs(held - held[0]))
  let rail = v(vcp)[0]
  let input = v(vip)[0]
  echo \\"VCP at $&rail V, VIP at $&input V: droop $&droop mV\\"
  if droop gt droop_mv
    let droop_mv = droop
  end
  let runs = runs + 1
  destroy all
end

if runs ne 2
  echo \\"Error: $&runs runs measured, not 2\\"
  quit 1
end
let droop_lsb = droop_mv / lsb_mv
print droop_mv droop_lsb
.endc"}
T {Sampler and C0 droop over an open conversion, written by tclsh bin/valdra bench from design/sizes.tcl} 0 -200 0 0 0.6 0.6 {}
