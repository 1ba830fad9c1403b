* Written by xschem through tclsh bin/valdra netlist from build/xschem/tb_track.sch. Do not edit.
**.subckt tb_track
vsupply vdd 0 {vdd}
vmid mid 0 {vmid}
vinp inp 0 {vmid+vin/2}
vinm inm 0 {vmid-vin/2}
vld ld 0 pulse(0 {vdd} {tstart} {tedge} {tedge} 1 2)
vsad sad 0 {vdd}
cgndp vcp 0 {cgnd} m=1
cgndm vcm 0 {cgnd} m=1
cinputp vcp 0 {cinput} m=1
cinputm vcm 0 {cinput} m=1
xc0 vdd 0 vcp vcm inp inm mid mid c0a c0b ld sad 0 0 dac_unit
**** begin user architecture code

* C0 is on the rails through SAD and tracks the input through LD for one low
* phase. Each run starts with C0 and the rails holding the opposite input,
* a larger step than the residue that a finished conversion leaves. The
* rails carry cgnd outside the cells and the comparator's input, 32.5 fF
* on each input as measured on its extracted netlist at tt 27 C in reset.
* The error is read as LD starts to open, so charge injection is left out.
.param vmid=0.9 vin=0.1 cgnd=25f cinput=33f
.param tstart=1n tedge=0.2n tlow=30n
.csparam tread={tstart+tlow}
.csparam cgnd={cgnd}
.csparam cinput={cinput}
.ic v(c0a)={vmid-vin/2} v(c0b)={vmid+vin/2} v(vcp)={vmid-vin/2} v(vcm)={vmid+vin/2}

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
  echo "input $input V: C0 holds $&error mV off"
  if error gt error_mv
    let error_mv = error
  end
  destroy all
end
print error_mv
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
