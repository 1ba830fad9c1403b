* Written by xschem through tclsh bin/valdra netlist from build/xschem/tb_sharing.sch. Do not edit.
**.subckt tb_sharing
vsupply vdd 0 {vdd}
vmid mid 0 {vmid}
vrs rs 0 pulse(0 {vdd} {tstart} {tedge} {tedge} 1 2)
xa vdd 0 mid mid mid mid ba bb aa ab 0 0 0 rs dac_unit
xb vdd 0 mid mid mid mid mid mid ba bb 0 0 0 0 dac_unit
**** begin user architecture code

* Unit A holds half the reference and unit B is zeroed, as a unit that
* shares with the next one. RS of unit A joins them for a low phase, and
* each unit's voltage is compared with the same connection left ten times
* as long.
.param vmid=0.9 vhigh=1.125 vlow=0.675
.param tstart=1n tedge=0.2n tlow=30n
.csparam tread={tstart+tlow}
.csparam tlong={tstart+10*tlow}
.ic v(aa)={vhigh} v(ab)={vlow} v(ba)={vmid} v(bb)={vmid}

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
echo "unit A $&error_a mV, unit B $&error_b mV from the long connection"
let error_mv = error_a + (error_b - error_a) * (error_b gt error_a)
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
