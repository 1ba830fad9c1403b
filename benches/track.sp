* Written by xschem through tclsh bin/valdra netlist from build/xschem/tb_track.sch. Do not edit.
**.subckt tb_track
vsupply vdd 0 {vdd}
vinp vip 0 pulse({vmid} {vmid+vin/2} {tstep} {tedge} {tedge} 1 2)
vinm vim 0 pulse({vmid} {vmid-vin/2} {tstep} {tedge} {tedge} 1 2)
vsample sample 0 pulse({vdd} 0 {ttrack-tedge/2} {tedge} {tedge} {tperiod-ttrack-tedge} {tperiod})
vmid mid 0 {vmid}
cgndp vcp 0 {cgnd} m=1
cgndm vcm 0 {cgnd} m=1
xdut vdd 0 vip vim vcp vcm sample sampler
xc0 vdd 0 vcp vcm mid mid mid mid vcp vcm 0 0 0 0 dac_unit
**** begin user architecture code

* The first track after reset has almost no boost, so the input steps
* during the first hold and only the second track is measured.
* Each rail carries the whole core's capacitance to ground at step 1, which
* already holds C0's own unit. The bench adds that unit again, so the track
* reads slightly slow.
* A run fails when the boost is under 1.0 V in the last 10 ns of the
* measured track, because a sampler that never boosted could pass.
.options method=gear reltol=1e-4
.param vmid=0.9 vin=0.1 cgnd=185.3f
.param tperiod=480n ttrack=24.4n tedge=0.2n tstep=240n tboost=10n
.csparam tstart={tperiod-tedge/2}
.csparam tread={tperiod+ttrack-tedge/2}
.csparam tboost_from={tperiod+ttrack-tedge/2-tboost}
.csparam cgnd={cgnd}
.csparam boost_least=1.0

.control
set num_threads=1
let cgnd_ff = 1e15 * cgnd
print cgnd_ff

* Worst figures over the inputs
let error_mv = -1
let tau_ns = -1
let boost_v = 1e3
set error_input = none
set tau_input = none
set boost_input = none
let measured = 0

foreach input 0.1 0.4 0.8 -0.1 -0.4 -0.8
  alterparam vin = $input
  reset
  tran 0.1n $&tread $&tstart

  * Check that the transient reached the end of the track
  let reached = vecmax(time)
  if reached lt tread - 1p
    echo "Error: the transient ended at $&reached s, before the track's end"
    quit 1
  end
  let last = length(time) - 1
  let index = vector(length(time))

  * Error against the input as SAMPLE starts to fall
  let held = v(vcp) - v(vcm)
  let wanted = v(vip) - v(vim)
  let error = 1e3 * abs(held[last] - wanted[last])
  echo "input $input V: error $&error mV"
  if error gt error_mv
    let error_mv = error
    set error_input = $input
  end

  * Time constant from 10 % to 0.1 % of the step left, interpolated on the
  * logarithm of what is left
  let left = abs(held - wanted[last]) / abs(held[0] - wanted[last])
  foreach level 0.1 1e-3
    let after = vecmin(index + (left gt $level) * length(time))
    if after ge length(time) or after lt 1
      echo "Error: at input $input V the track never came within $level of the step"
      quit 1
    end
    let before = after - 1
    let crossing = time[before] + (time[after] - time[before]) * (ln(left[before]) - ln($level)) / (ln(left[before]) - ln(left[after]))
    if $level gt 0.01
      let early = crossing
    else
      let late = crossing
    end
  end
  let tau = 1e9 * (late - early) / ln(100)
  echo "input $input V: time constant $&tau ns"
  if tau gt tau_ns
    let tau_ns = tau
    set tau_input = $input
  end

  * Gate and input of each switch
  let gatemswitch_p = v(xdut.gate_p)
  let inputmswitch_p = v(vip)
  let gatemswitch_m = v(xdut.gate_m)
  let inputmswitch_m = v(vim)

  * Least boost of each switch over the end of the track
  let boosting = time ge tboost_from
  foreach device mswitch_p mswitch_m
    let boost = vecmin(gate$device - input$device + 1e3 * (1 - boosting))
    echo "input $input V: $device boost $&boost V"
    if boost lt boost_v
      let boost_v = boost
      set boost_input = $input
    end
    let measured = measured + 1
  end
  destroy all
end

* Every switch is measured at all six inputs
if measured ne 6 * 2
  echo "Error: $&measured switch runs measured, not 6 x 2"
  quit 1
end

print error_mv tau_ns boost_v
echo "largest error at input $error_input V, longest time constant at input $tau_input V, least boost at input $boost_input V"
if boost_v lt boost_least
  echo "Error: the boost is $&boost_v V, under $&boost_least V, so the sampler did not boost"
  quit 1
end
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
