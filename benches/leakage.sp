* Written by xschem through tclsh bin/valdra netlist from build/xschem/tb_leakage.sch. Do not edit.
**.subckt tb_leakage
vsupply vdd 0 {vdd}
vsidea sidea 0 {vlow+(vhigh-vlow)*(1-platea)}
vsideb sideb 0 {vlow+(vhigh-vlow)*platea}
xu vdd 0 sidea sideb sidea sideb sidea sideb ua ub 0 0 0 0 dac_unit
**** begin user architecture code

* The unit floats with every switch open, one plate at the node window's
* top and the other at its bottom. Every pin beside the high plate is low
* and every pin beside the low plate is high, the rails split the same way,
* so three switches of each plate hold the window across them and every
* leakage path widens the droop. Plate A is taken high and then low. The
* droop is read in code steps of Vref/64.
.param platea=1 vhigh=1.35 vlow=0.45 lsb=14.0625m tconversion=480n
.csparam tconversion={tconversion}
.csparam lsb={lsb}
.ic v(ua)={vlow+(vhigh-vlow)*platea} v(ub)={vlow+(vhigh-vlow)*(1-platea)}

.control
set num_threads=1
let droop_mv = 0
foreach level 1 0
  alterparam platea = $level
  reset
  tran 1n $&tconversion
  let last = length(time) - 1
  let droop = 1e3 * abs(v(ua)[last] - v(ub)[last] - v(ua)[0] + v(ub)[0])
  echo "plate A at $level of the window: droop $&droop mV"
  if droop gt droop_mv
    let droop_mv = droop
  end
  destroy all
end
let droop_lsb = 1e-3 * droop_mv / lsb
print droop_mv droop_lsb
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
