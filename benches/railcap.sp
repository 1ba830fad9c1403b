* Written by xschem through tclsh bin/valdra netlist from build/xschem/tb_railcap.sch. Do not edit.
**.subckt tb_railcap
vsupply vdd 0 {vdd}
vrail rail 0 dc {vmid} ac 1
vvcp rail vcp 0
vvcm rail vcm 0
vother other 0 {vmid}
vld ld 0 0
vsad sad 0 0
vsac sac 0 0
vrs rs 0 0
xdut vdd 0 vcp vcm other other other other pa pb ld sad sac rs dac_unit
**** begin user architecture code

* Both rails carry the same small signal, so the unit capacitor between them
* carries none and each rail's current is its capacitance to ground. Every
* other pin is held at mid supply. The unit is read open, as C1 to C8 are
* at step 1, and connected direct, as C0 is throughout and C0 to C7 are at
* step 8. Every unit of the core is counted on the rails.
.param vmid=0.9 frequency=100k
.csparam supply={vdd}
.csparam frequency={frequency}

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
