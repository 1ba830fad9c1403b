* Written by xschem through tclsh bin/valdra netlist from build/xschem/tb_switch.sch. Do not edit.
**.subckt tb_switch
vsupply vdd 0 {vdd}
vbias bias 0 {vbias}
vplatea pa bias {vdelta}
vplateb pb bias {vdelta}
vina bias ina 0
vinb bias inb 0
vvcp bias vcp 0
vvcm bias vcm 0
vna bias na 0
vnb bias nb 0
vld ld 0 dc 0 pulse(0 {vdd} {tpulse} {tedge} {tedge} {tpulse-tedge} 1)
vsad sad 0 dc 0 pulse(0 {vdd} {3*tpulse} {tedge} {tedge} {tpulse-tedge} 1)
vsac sac 0 dc 0 pulse(0 {vdd} {5*tpulse} {tedge} {tedge} {tpulse-tedge} 1)
vrs rs 0 dc 0 pulse(0 {vdd} {7*tpulse} {tedge} {tedge} {tpulse-tedge} 1)
xdut vdd 0 vcp vcm ina inb na nb pa pb ld sad sac rs dac_unit
**** begin user architecture code

* Each plate is held vdelta above the bias that every other pin of the unit
* sits at, so a closed switch carries vdelta and the open ones beside it
* carry nothing. The sweep stops at the supply, because a plate above it
* would forward bias the pfet junctions.
.param vbias=0.9 vdelta=0 vmid=0.9 tpulse=5n tedge=0.2n
.csparam supply={vdd}
.csparam vmid={vmid}
.csparam tpulse={tpulse}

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
echo "sampling: LD peaks at $&ron_sampling_kohm kOhm at $&at V"
let inside = (v(bias) ge 0.45 - 1u) * (v(bias) le 1.35 + 1u)
let peak = vecmax(resistance * inside)
let at = v(bias)[vecmax(index * (resistance * inside ge peak))]
let ron_reference_kohm = 1e-3 * peak
echo "reference: LD peaks at $&ron_reference_kohm kOhm at $&at V"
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
echo "sharing: RS peaks at $&ron_sharing_kohm kOhm at $&at V"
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
echo "rail: SAD peaks at $&sad_kohm kOhm at $&at V"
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
echo "rail: SAC peaks at $&sac_kohm kOhm at $&at V"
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
  echo "plates at $plate of the supply: $&plate_a pA from plate A, $&plate_b pA from plate B"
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
  echo "$control: $&cycle J a cycle of its two switches"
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
.endc

**** end user architecture code
**.ends

* expanding   symbol:  dac_unit.sym # of pins=14
.subckt dac_unit VDD VSS VCP VCM INA INB NA NB PA PB LD SAD SAC RS
*.iopin VDD
*.iopin VSS
*.iopin VCP
*.iopin VCM
*.iopin INA
*.iopin INB
*.iopin NA
*.iopin NB
*.iopin PA
*.iopin PB
*.ipin LD
*.ipin SAD
*.ipin SAC
*.ipin RS
XCPA PA PB sky130_fd_pr__cap_mim_m3_1 W=4.18 L=4.18 MF=1 m=1
XCPB PB PA sky130_fd_pr__cap_mim_m3_1 W=4.18 L=4.18 MF=1 m=1
XLDA VDD VSS INA PA LD tgate
XSADA VDD VSS PA VCP SAD tgate
XSACA VDD VSS PA VCM SAC tgate
XRSA VDD VSS PA NA RS tgate
XLDB VDD VSS INB PB LD tgate
XSADB VDD VSS PB VCM SAD tgate
XSACB VDD VSS PB VCP SAC tgate
XRSB VDD VSS PB NB RS tgate
.ends


* expanding   symbol:  tgate.sym # of pins=5
.subckt tgate VDD VSS A B EN
*.iopin VDD
*.iopin VSS
*.iopin A
*.iopin B
*.ipin EN
XMSWP A enb B VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSWN A EN B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMINVP enb EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMINVN enb EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.end
