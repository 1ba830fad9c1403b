* Written by xschem through tclsh bin/valdra netlist from build/xschem/tb_step.sch. Do not edit.
**.subckt tb_step
vsupply vdd 0 {vdd}
vmid mid 0 {vmid}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
vinp inp 0 {vmid+vin/2}
vinm inm 0 {vmid-vin/2}
vsad sad 0 {vdd}
vsac sac 0 pulse(0 {vdd} {tstart} {tedge} {tedge} 1 2)
cgndp vcp 0 {cgnd} m=1
cgndm vcm 0 {cgnd} m=1
cinputp vcp 0 {cinput} m=1
cinputm vcm 0 {cinput} m=1
xc0 vdd 0 vcp vcm inp inm mid mid c0a c0b 0 sad 0 0 dac_unit
xc1 vdd 0 vcp vcm refn refp mid mid c1a c1b 0 0 sac 0 dac_unit
**** begin user architecture code

* C0 holds a negative input on the rails through SAD, and C1, charged with
* VREFN on plate A, is connected crossed through SAC for one low phase, as
* after a low MSB decision. The rails carry cgnd outside the cells and the
* comparator's input capacitance, as in the track bench. The rails at the
* end of the low phase are compared with the same connection left ten
* times as long, and the difference counts twice at the converter input,
* in the 6.25 mV LSB of the locked rows.
.param vmid=0.9 vrefp=1.35 vrefn=0.45 vin=-0.1 cgnd=25f cinput=33f lsb=6.25m
.param tstart=1n tedge=0.2n tlow=30n
.csparam tread={tstart+tlow}
.csparam tlong={tstart+10*tlow}
.csparam lsb={lsb}
.csparam cgnd={cgnd}
.ic v(c0a)={vmid+vin/2} v(c0b)={vmid-vin/2} v(vcp)={vmid+vin/2} v(vcm)={vmid-vin/2}
.ic v(c1a)={vrefn} v(c1b)={vrefp}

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
  echo "input $input V: rails settle to $&rails_mv mV, step 2 error $&error LSB"
  if error gt error_lsb
    let error_lsb = error
  end
  destroy all
end
print error_lsb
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
XMSWP A enb B VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSWN A EN B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMINVP enb EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMINVN enb EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.end
