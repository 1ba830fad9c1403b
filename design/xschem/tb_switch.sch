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
C {devices/vsource.sym} 200 0 0 0 {name=vbias value="\{vbias\}"}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=bias}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 400 0 0 0 {name=vplatea value="\{vdelta\}"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=pa}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=bias}
C {devices/vsource.sym} 600 0 0 0 {name=vplateb value="\{vdelta\}"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=pb}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=bias}
C {devices/vsource.sym} 0 200 0 0 {name=vina value="0"}
C {devices/lab_pin.sym} 0 170 0 0 {name=l9 lab=bias}
C {devices/lab_pin.sym} 0 230 0 0 {name=l10 lab=ina}
C {devices/vsource.sym} 200 200 0 0 {name=vinb value="0"}
C {devices/lab_pin.sym} 200 170 0 0 {name=l11 lab=bias}
C {devices/lab_pin.sym} 200 230 0 0 {name=l12 lab=inb}
C {devices/vsource.sym} 400 200 0 0 {name=vvcp value="0"}
C {devices/lab_pin.sym} 400 170 0 0 {name=l13 lab=bias}
C {devices/lab_pin.sym} 400 230 0 0 {name=l14 lab=vcp}
C {devices/vsource.sym} 600 200 0 0 {name=vvcm value="0"}
C {devices/lab_pin.sym} 600 170 0 0 {name=l15 lab=bias}
C {devices/lab_pin.sym} 600 230 0 0 {name=l16 lab=vcm}
C {devices/vsource.sym} 800 200 0 0 {name=vna value="0"}
C {devices/lab_pin.sym} 800 170 0 0 {name=l17 lab=bias}
C {devices/lab_pin.sym} 800 230 0 0 {name=l18 lab=na}
C {devices/vsource.sym} 1000 200 0 0 {name=vnb value="0"}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l19 lab=bias}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l20 lab=nb}
C {devices/vsource.sym} 0 400 0 0 {name=vld value="dc 0 pulse(0 \{vdd\} \{tpulse\} \{tedge\} \{tedge\} \{tpulse-tedge\} 1)"}
C {devices/lab_pin.sym} 0 370 0 0 {name=l21 lab=ld}
C {devices/lab_pin.sym} 0 430 0 0 {name=l22 lab=0}
C {devices/vsource.sym} 200 400 0 0 {name=vsad value="dc 0 pulse(0 \{vdd\} \{3*tpulse\} \{tedge\} \{tedge\} \{tpulse-tedge\} 1)"}
C {devices/lab_pin.sym} 200 370 0 0 {name=l23 lab=sad}
C {devices/lab_pin.sym} 200 430 0 0 {name=l24 lab=0}
C {devices/vsource.sym} 400 400 0 0 {name=vsac value="dc 0 pulse(0 \{vdd\} \{5*tpulse\} \{tedge\} \{tedge\} \{tpulse-tedge\} 1)"}
C {devices/lab_pin.sym} 400 370 0 0 {name=l25 lab=sac}
C {devices/lab_pin.sym} 400 430 0 0 {name=l26 lab=0}
C {devices/vsource.sym} 600 400 0 0 {name=vrs value="dc 0 pulse(0 \{vdd\} \{7*tpulse\} \{tedge\} \{tedge\} \{tpulse-tedge\} 1)"}
C {devices/lab_pin.sym} 600 370 0 0 {name=l27 lab=rs}
C {devices/lab_pin.sym} 600 430 0 0 {name=l28 lab=0}
C {dac_unit.sym} 400 800 0 0 {name=xdut}
C {devices/lab_pin.sym} 400 710 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 400 890 0 0 {name=l30 lab=0}
C {devices/lab_pin.sym} 500 750 0 1 {name=l31 lab=vcp}
C {devices/lab_pin.sym} 500 770 0 1 {name=l32 lab=vcm}
C {devices/lab_pin.sym} 300 750 0 0 {name=l33 lab=ina}
C {devices/lab_pin.sym} 300 770 0 0 {name=l34 lab=inb}
C {devices/lab_pin.sym} 500 790 0 1 {name=l35 lab=na}
C {devices/lab_pin.sym} 500 810 0 1 {name=l36 lab=nb}
C {devices/lab_pin.sym} 500 830 0 1 {name=l37 lab=pa}
C {devices/lab_pin.sym} 500 850 0 1 {name=l38 lab=pb}
C {devices/lab_pin.sym} 300 790 0 0 {name=l39 lab=ld}
C {devices/lab_pin.sym} 300 810 0 0 {name=l40 lab=sad}
C {devices/lab_pin.sym} 300 830 0 0 {name=l41 lab=sac}
C {devices/lab_pin.sym} 300 850 0 0 {name=l42 lab=rs}
C {devices/code_shown.sym} 1400 0 0 0 {name=control only_toplevel=false value="* Each plate is held vdelta above the bias that every other pin of the unit
* sits at, so a closed switch carries vdelta and the open ones beside it
* carry nothing. The sweep stops at the supply, because a plate above it
* would forward bias the pfet junctions.
.param vbias=0.9 vdelta=0 vmid=0.9 tpulse=5n tedge=0.2n
.csparam supply=\{vdd\}
.csparam vmid=\{vmid\}
.csparam tpulse=\{tpulse\}

.control
set num_threads=1
let vtest = 1m
let step = 0.025
let ron_sampling_kohm = 0
let ron_reference_kohm = 0
let ron_sharing_kohm = 0
let ron_rail_kohm = 0
let sad_kohm = 0
let sac_kohm = 0
let peak = 0
let at = 0

* Sweep each pair of closed switches, taking the larger resistance of the
* plate A and plate B sides at each bias
alter vplatea dc = $&vtest
alter vplateb dc = $&vtest

* sweep LD, which passes samples and references inside the node window,
* 0.45 to 1.35 V
alter vld dc = $&supply
dc vbias 0 $&supply $&step
alter vld dc = 0
let current = abs(i(vina)) + (abs(i(vinb)) - abs(i(vina))) * (abs(i(vinb)) lt abs(i(vina)))
let resistance = vtest / current
let index = vector(length(v(bias)))
let inside = (v(bias) ge 0.45 - 1u) * (v(bias) le 1.35 + 1u)
let peak = vecmax(resistance * inside)
let at = v(bias)[vecmax(index * (resistance * inside ge peak))]
let ron_sampling_kohm = 1e-3 * peak
echo \\"sampling: LD peaks at $&ron_sampling_kohm kOhm at $&at V\\"
let inside = (v(bias) ge 0.45 - 1u) * (v(bias) le 1.35 + 1u)
let peak = vecmax(resistance * inside)
let at = v(bias)[vecmax(index * (resistance * inside ge peak))]
let ron_reference_kohm = 1e-3 * peak
echo \\"reference: LD peaks at $&ron_reference_kohm kOhm at $&at V\\"
destroy all

* sweep RS, which passes the shared plates inside the node window
alter vrs dc = $&supply
dc vbias 0 $&supply $&step
alter vrs dc = 0
let current = abs(i(vna)) + (abs(i(vnb)) - abs(i(vna))) * (abs(i(vnb)) lt abs(i(vna)))
let resistance = vtest / current
let index = vector(length(v(bias)))
let inside = (v(bias) ge 0.45 - 1u) * (v(bias) le 1.35 + 1u)
let peak = vecmax(resistance * inside)
let at = v(bias)[vecmax(index * (resistance * inside ge peak))]
let ron_sharing_kohm = 1e-3 * peak
echo \\"sharing: RS peaks at $&ron_sharing_kohm kOhm at $&at V\\"
destroy all

* sweep SAD and SAC, which pass the rails from 0.45 to 1.35 V
alter vsad dc = $&supply
dc vbias 0 $&supply $&step
alter vsad dc = 0
let current = abs(i(vvcp)) + (abs(i(vvcm)) - abs(i(vvcp))) * (abs(i(vvcm)) lt abs(i(vvcp)))
let resistance = vtest / current
let index = vector(length(v(bias)))
let inside = (v(bias) ge 0.45 - 1u) * (v(bias) le 1.35 + 1u)
let peak = vecmax(resistance * inside)
let at = v(bias)[vecmax(index * (resistance * inside ge peak))]
let sad_kohm = 1e-3 * peak
echo \\"rail: SAD peaks at $&sad_kohm kOhm at $&at V\\"
destroy all
alter vsac dc = $&supply
dc vbias 0 $&supply $&step
alter vsac dc = 0
let current = abs(i(vvcp)) + (abs(i(vvcm)) - abs(i(vvcp))) * (abs(i(vvcm)) lt abs(i(vvcp)))
let resistance = vtest / current
let index = vector(length(v(bias)))
let inside = (v(bias) ge 0.45 - 1u) * (v(bias) le 1.35 + 1u)
let peak = vecmax(resistance * inside)
let at = v(bias)[vecmax(index * (resistance * inside ge peak))]
let sac_kohm = 1e-3 * peak
echo \\"rail: SAC peaks at $&sac_kohm kOhm at $&at V\\"
destroy all
let ron_rail_kohm = sad_kohm + (sac_kohm - sad_kohm) * (sac_kohm gt sad_kohm)

* Draw each plate's leakage with the supply across its four open switches,
* the plates high and then low. A body tied to a switch terminal would
* forward bias a junction here and draw far more than leakage.
let leak_pa = 0
foreach plate 1 0
  let level = (1 - $plate) * supply
  let offset = (2 * $plate - 1) * supply
  alter vbias dc = $&level
  alter vplatea dc = $&offset
  alter vplateb dc = $&offset
  op
  let plate_a = 1e12 * abs(i(vplatea))
  let plate_b = 1e12 * abs(i(vplateb))
  echo \\"plates at $plate of the supply: $&plate_a pA from plate A, $&plate_b pA from plate B\\"
  if plate_a gt leak_pa
    let leak_pa = plate_a
  end
  if plate_b gt leak_pa
    let leak_pa = plate_b
  end
  destroy all
end

* Close and open the two switches of each control in turn, every pin at
* mid supply. A control's charge is counted on its rising edge, where the
* logic that drives it draws it from the supply.
alter vbias dc = $&vmid
alter vplatea dc = 0
alter vplateb dc = 0
let tstop = 8.5 * tpulse
tran 10p $&tstop
let energy = vector(4)
let slot = 0
foreach control ld sad sac rs
  let from = (2 * slot + 0.5) * tpulse
  let middle = (2 * slot + 1.5) * tpulse
  let to = (2 * slot + 2.5) * tpulse
  meas tran supply_charge integ i(vsupply) from=$&from to=$&to
  meas tran control_charge integ i(v$control) from=$&from to=$&middle
  let cycle = -supply * (supply_charge + control_charge)
  let energy[$&slot] = cycle
  echo \\"$control: $&cycle J a cycle of its two switches\\"
  let slot = slot + 1
end

* Count a conversion's toggles: the LD of C0 once and of C1 to C8 once,
* RS[5:0] once, and one rail control of each of C1 to C7. C0's plates are
* strapped to the rails, so its rail switches never toggle.
let e_sampling_pj = 1e12 * energy[0]
let e_reference_pj = 8e12 * energy[0]
let e_sharing_pj = 6e12 * energy[3]
let e_rail_pj = 7e12 * (energy[1] + (energy[2] - energy[1]) * (energy[2] gt energy[1]))
let e_switches_pj = e_sampling_pj + e_reference_pj + e_sharing_pj + e_rail_pj
print ron_sampling_kohm ron_reference_kohm ron_sharing_kohm ron_rail_kohm leak_pa
print e_sampling_pj e_reference_pj e_sharing_pj e_rail_pj e_switches_pj
.endc"}
T {DAC unit switches: on-resistance, leakage and gate energy, written by tclsh bin/valdra bench from design/sizes.tcl} 0 -200 0 0 0.6 0.6 {}
