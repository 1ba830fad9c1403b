* Written by xschem through tclsh bin/valdra netlist from build/xschem/tb_hold.sch. Do not edit.
**.subckt tb_hold
vsupply vdd 0 {vdd}
vinp vip 0 {vlow+(vhigh-vlow)*swap}
vinm vim 0 {vhigh-(vhigh-vlow)*swap}
vsample sample 0 pulse({vdd} 0 {ttrack-tedge/2} {tedge} {tedge} 1 2)
vmid mid 0 {(vhigh+vlow)/2}
vrailp railp 0 {vhigh-(vhigh-vlow)*swap}
vrailm railm 0 {vlow+(vhigh-vlow)*swap}
vpreset preset 0 pulse(0 {vdd} {tpreset} {tedge} {tedge} {tpreset_width} 1)
spresetp vcp railp preset 0 preset
spresetm vcm railm preset 0 preset
cgndp vcp 0 {cgnd} m=1
cgndm vcm 0 {cgnd} m=1
xdut vdd 0 vip vim vcp vcm sample sampler
xc0 vdd 0 vcp vcm mid mid mid mid vcp vcm 0 0 0 0 dac_unit
**** begin user architecture code

* SAMPLE stays low through the measured second conversion. The rails are
* preset to the node window's edges during the first hold, with the inputs
* at the opposite edges, so every open switch holds the window across it.
.options method=gear reltol=1e-4
.param vhigh=1.35 vlow=0.45 swap=0 vref=0.9 cgnd=185.3f
.param tperiod=480n ttrack=24.4n tedge=0.2n tpreset=300n tpreset_width=100n
.model preset sw vt=0.5 vh=0 ron=10 roff=1e15
.csparam tstart={tperiod}
.csparam tstop={2*tperiod}
.csparam lsb={vref/64}
.csparam swing={vhigh-vlow}
.csparam cgnd={cgnd}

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
    echo "Error: the transient ended at $&reached s, before the conversion's end"
    quit 1
  end

  * The preset must have left the window's edges on the rails
  let held = v(vcp) - v(vcm)
  let expected = swing * (1 - 2 * $level)
  let start = held[0]
  if abs(start - expected) gt 5e-3
    echo "Error: C0 holds $&start V at the conversion's start, not the preset $&expected V"
    quit 1
  end

  * Largest change of C0's voltage over the conversion
  let droop = 1e3 * vecmax(abs(held - held[0]))
  let rail = v(vcp)[0]
  let input = v(vip)[0]
  echo "VCP at $&rail V, VIP at $&input V: droop $&droop mV"
  if droop gt droop_mv
    let droop_mv = droop
  end
  let runs = runs + 1
  destroy all
end

if runs ne 2
  echo "Error: $&runs runs measured, not 2"
  quit 1
end
let droop_lsb = droop_mv / lsb_mv
print droop_mv droop_lsb
.endc

**** end user architecture code
**.ends

* expanding   symbol:  sampler.sym # of pins=7
.subckt sampler VDD VSS VIP VIM VCP VCM SAMPLE
*.iopin VDD
*.iopin VSS
*.ipin VIP
*.ipin VIM
*.iopin VCP
*.iopin VCM
*.ipin SAMPLE
XMSWITCH_P VIP gate_p VCP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMFOLLOW_P VIP gate_p bottom_p VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMJOIN_P gate_p drive_p top_p top_p sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMKEEP_P drive_p gate_p bottom_p VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSTART_P drive_p sample_delayed bottom_p VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29
+ / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSTOP_P drive_p sample_delayed VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCHARGE_P VDD boosted top_p VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMGROUND_P bottom_p sample_bar VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCASCODE_P gate_p VDD middle_p VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRELEASE_P middle_p release VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XCBOOST_P top_p bottom_p sky130_fd_pr__cap_mim_m3_1 W=4.16 L=4.16 MF=1 m=1
XCBOTTOM_P bottom_p VSS sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1 m=1
XMSWITCH_M VIM gate_m VCM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMFOLLOW_M VIM gate_m bottom_m VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMJOIN_M gate_m drive_m top_m top_m sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMKEEP_M drive_m gate_m bottom_m VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSTART_M drive_m sample_delayed bottom_m VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29
+ / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSTOP_M drive_m sample_delayed VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCHARGE_M VDD boosted top_m VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMGROUND_M bottom_m sample_bar VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCASCODE_M gate_m VDD middle_m VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRELEASE_M middle_m release VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XCBOOST_M top_m bottom_m sky130_fd_pr__cap_mim_m3_1 W=4.16 L=4.16 MF=1 m=1
XCBOTTOM_M bottom_m VSS sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1 m=1
XMDELAY1_P delay_1 SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDELAY1_N delay_1 SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDELAY2_P delay_2 delay_1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDELAY2_N delay_2 delay_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDELAY3_P delay_3 delay_2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDELAY3_N delay_3 delay_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDELAY4_P sample_delayed delay_3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29
+ / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDELAY4_N sample_delayed delay_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29
+ / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDELAY5_P delay_5 sample_delayed VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29
+ / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDELAY5_N delay_5 sample_delayed VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29
+ / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDELAY6_P sample_late delay_5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDELAY6_N sample_late delay_5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNAND_PA sample_bar SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNAND_PB sample_bar sample_late VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 /
+ W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNAND_NA sample_bar sample_late nand_middle VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29
+ / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNAND_NB nand_middle SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNOR_PA nor_middle SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNOR_PB release sample_delayed nor_middle VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29
+ / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNOR_NA release SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNOR_NB release sample_delayed VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 /
+ W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRELEASE_BAR_P release_bar release VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29
+ / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRELEASE_BAR_N release_bar release VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29
+ / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRELEASE_LATE_P release_late release_bar VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29
+ / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRELEASE_LATE_N release_late release_bar VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29
+ / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPRIME_A VDD VDD boosted VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPRIME_B VDD VDD boosted_bar VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 / W' nrs='0.29
+ / W' sa=0 sb=0 sd=0 mult=1 m=1
XCLOAD_DELAY_1 delay_1 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
XCLOAD_DELAY_2 delay_2 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
XCLOAD_DELAY_3 delay_3 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
XCLOAD_SAMPLE_DELAYED sample_delayed VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
XCLOAD_DELAY_5 delay_5 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
XCLOAD_SAMPLE_LATE sample_late VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
XCLOAD_SAMPLE_BAR sample_bar VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
XCLOAD_RELEASE_BAR release_bar VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
XCLOAD_RELEASE_LATE release_late VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
XCRELEASE release VSS sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 m=1
XMDOUBLER_A VDD boosted_bar boosted VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 /
+ W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDOUBLER_B VDD boosted boosted_bar VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.29 /
+ W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCDOUBLER_A boosted release_late sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
XCDOUBLER_B boosted_bar release_bar sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 MF=1 m=1
.ends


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
