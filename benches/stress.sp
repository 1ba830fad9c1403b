* Written by xschem through tclsh bin/valdra netlist from build/xschem/tb_stress.sch. Do not edit.
**.subckt tb_stress
vsupply vdd 0 {vdd}
vinp vip 0 {vhigh-(vhigh-vlow)*swap}
vinm vim 0 {vlow+(vhigh-vlow)*swap}
vsample sample 0 pulse({vdd} 0 {ttrack-tedge/2} {tedge} {tedge} {tperiod-ttrack-tedge} {tperiod})
c0 vcp vcm {cunit} m=1
cgndp vcp 0 {cgnd} m=1
cgndm vcm 0 {cgnd} m=1
vrailp railp 0 {vmid+opposite*(vlow+(vhigh-vlow)*swap-vmid)}
vrailm railm 0 {vmid+opposite*(vhigh-(vhigh-vlow)*swap-vmid)}
vpreset preset 0 pulse(0 {vdd} {tpreset} {tedge} {tedge} {tpreset_width} 1)
spresetp vcp railp preset 0 preset
spresetm vcm railm preset 0 preset
xdut vdd 0 vip vim vcp vcm sample sampler
**** begin user architecture code

* SAMPLE starts high as after reset and repeats the FSM's 24.4 ns track
* every 480 ns. The first track has almost no boost and the bench runs no
* SAR steps, so the rails are preset during the first hold, as a finished
* conversion leaves them. Only the second conversion is measured, from the
* start of its SAMPLE edge to the start of the next. The inputs sit at the
* node window's edges, VIP high or VIM high, and each polarity runs twice:
* with the rails preset to the window's middle, and with each rail preset
* to the edge opposite to its input, the largest step that the previous
* conversion can leave across a switch.
* C0 and each rail's capacitance to ground come from the sizes.
* The VBS ranges are those of the kit's 1.8 V device models, and the boost
* must reach 1.0 V in the last 10 ns of the track, or the limits are met
* by a sampler that never boosted.
* The spikes at SAMPLE's edges last tens of ps. Gear at reltol 1e-4 reads
* them within 0.015 V of a 5 ps step, where the default trapezoidal rule
* at 0.1 ns rang 0.1 V high.
.options method=gear reltol=1e-4
.param vhigh=1.35 vlow=0.45 swap=0 cunit=75f cgnd=185.3f
.param opposite=0
.param vmid={(vhigh+vlow)/2}
.param tperiod=480n ttrack=24.4n tedge=0.2n tboost=10n tpreset=300n tpreset_width=100n
.model preset sw vt=0.5 vh=0 ron=10 roff=1e15
.csparam tstart={tperiod-tedge/2}
.csparam tstop={2*tperiod-tedge/2}
.csparam tedge={tedge}
.csparam tboost_from={tperiod+ttrack-tedge/2-tboost}
.csparam tboost_to={tperiod+ttrack-tedge/2}
.csparam vmid={vmid}
.csparam cunit={cunit}
.csparam cgnd={cgnd}
.csparam nfet_vbs_high=0.3
.csparam nfet_vbs_low=-1.95
.csparam pfet_vbs_high=1.95
.csparam pfet_vbs_low=-0.1
.csparam boost_least=1.0

.control
set num_threads=1
let cunit_ff = 1e15 * cunit
let cgnd_ff = 1e15 * cgnd
print cunit_ff cgnd_ff

* Worst figures over both runs
let stress_v = 0
let stress_ns = 0
let stress_swap = 0
let stress_rails = 0
set stress_device = none
set stress_quantity = none
let body_margin_v = 1e3
let body_vbs = 0
let body_ns = 0
let body_swap = 0
let body_rails = 0
set body_device = none
let switch_gate_body_v = 0
set gate_body_device = none
let boost_high_v = 1e3
let boost_low_v = 1e3
let high_count = 0
let low_count = 0
let measured = 0

foreach level 0 1
foreach rails 0 1
  alterparam swap = $level
  alterparam opposite = $rails
  reset
  tran 0.1n $&tstop $&tstart

  * Check that the transient covered the measured conversion
  let reached = vecmax(time)
  if reached lt tstop - tedge
    echo "Error: the transient ended at $&reached s, before the conversion's end"
    quit 1
  end
  let index = vector(length(time))
  let boosting = (time ge tboost_from) * (time le tboost_to)

  * Terminals of every transistor, and the input of each switch
  * MSWITCH_P, switch nfet
  let drainmswitch_p = v(vip)
  let gatemswitch_p = v(xdut.gate_p)
  let sourcemswitch_p = v(vcp)
  let bodymswitch_p = 0
  let kindmswitch_p = 1
  let inputmswitch_p = v(vip)
  * MFOLLOW_P, follow nfet
  let drainmfollow_p = v(vip)
  let gatemfollow_p = v(xdut.gate_p)
  let sourcemfollow_p = v(xdut.bottom_p)
  let bodymfollow_p = 0
  let kindmfollow_p = 1
  * MJOIN_P, join pfet
  let drainmjoin_p = v(xdut.gate_p)
  let gatemjoin_p = v(xdut.drive_p)
  let sourcemjoin_p = v(xdut.top_p)
  let bodymjoin_p = v(xdut.top_p)
  let kindmjoin_p = -1
  * MKEEP_P, keep nfet
  let drainmkeep_p = v(xdut.drive_p)
  let gatemkeep_p = v(xdut.gate_p)
  let sourcemkeep_p = v(xdut.bottom_p)
  let bodymkeep_p = 0
  let kindmkeep_p = 1
  * MSTART_P, start nfet
  let drainmstart_p = v(xdut.drive_p)
  let gatemstart_p = v(xdut.sample_delayed)
  let sourcemstart_p = v(xdut.bottom_p)
  let bodymstart_p = 0
  let kindmstart_p = 1
  * MSTOP_P, stop pfet
  let drainmstop_p = v(xdut.drive_p)
  let gatemstop_p = v(xdut.sample_delayed)
  let sourcemstop_p = v(vdd)
  let bodymstop_p = v(vdd)
  let kindmstop_p = -1
  * MCHARGE_P, charge nfet
  let drainmcharge_p = v(vdd)
  let gatemcharge_p = v(xdut.boosted)
  let sourcemcharge_p = v(xdut.top_p)
  let bodymcharge_p = 0
  let kindmcharge_p = 1
  * MGROUND_P, ground nfet
  let drainmground_p = v(xdut.bottom_p)
  let gatemground_p = v(xdut.sample_bar)
  let sourcemground_p = 0
  let bodymground_p = 0
  let kindmground_p = 1
  * MCASCODE_P, cascode nfet
  let drainmcascode_p = v(xdut.gate_p)
  let gatemcascode_p = v(vdd)
  let sourcemcascode_p = v(xdut.middle_p)
  let bodymcascode_p = 0
  let kindmcascode_p = 1
  * MRELEASE_P, release nfet
  let drainmrelease_p = v(xdut.middle_p)
  let gatemrelease_p = v(xdut.release)
  let sourcemrelease_p = 0
  let bodymrelease_p = 0
  let kindmrelease_p = 1
  * MSWITCH_M, switch nfet
  let drainmswitch_m = v(vim)
  let gatemswitch_m = v(xdut.gate_m)
  let sourcemswitch_m = v(vcm)
  let bodymswitch_m = 0
  let kindmswitch_m = 1
  let inputmswitch_m = v(vim)
  * MFOLLOW_M, follow nfet
  let drainmfollow_m = v(vim)
  let gatemfollow_m = v(xdut.gate_m)
  let sourcemfollow_m = v(xdut.bottom_m)
  let bodymfollow_m = 0
  let kindmfollow_m = 1
  * MJOIN_M, join pfet
  let drainmjoin_m = v(xdut.gate_m)
  let gatemjoin_m = v(xdut.drive_m)
  let sourcemjoin_m = v(xdut.top_m)
  let bodymjoin_m = v(xdut.top_m)
  let kindmjoin_m = -1
  * MKEEP_M, keep nfet
  let drainmkeep_m = v(xdut.drive_m)
  let gatemkeep_m = v(xdut.gate_m)
  let sourcemkeep_m = v(xdut.bottom_m)
  let bodymkeep_m = 0
  let kindmkeep_m = 1
  * MSTART_M, start nfet
  let drainmstart_m = v(xdut.drive_m)
  let gatemstart_m = v(xdut.sample_delayed)
  let sourcemstart_m = v(xdut.bottom_m)
  let bodymstart_m = 0
  let kindmstart_m = 1
  * MSTOP_M, stop pfet
  let drainmstop_m = v(xdut.drive_m)
  let gatemstop_m = v(xdut.sample_delayed)
  let sourcemstop_m = v(vdd)
  let bodymstop_m = v(vdd)
  let kindmstop_m = -1
  * MCHARGE_M, charge nfet
  let drainmcharge_m = v(vdd)
  let gatemcharge_m = v(xdut.boosted)
  let sourcemcharge_m = v(xdut.top_m)
  let bodymcharge_m = 0
  let kindmcharge_m = 1
  * MGROUND_M, ground nfet
  let drainmground_m = v(xdut.bottom_m)
  let gatemground_m = v(xdut.sample_bar)
  let sourcemground_m = 0
  let bodymground_m = 0
  let kindmground_m = 1
  * MCASCODE_M, cascode nfet
  let drainmcascode_m = v(xdut.gate_m)
  let gatemcascode_m = v(vdd)
  let sourcemcascode_m = v(xdut.middle_m)
  let bodymcascode_m = 0
  let kindmcascode_m = 1
  * MRELEASE_M, release nfet
  let drainmrelease_m = v(xdut.middle_m)
  let gatemrelease_m = v(xdut.release)
  let sourcemrelease_m = 0
  let bodymrelease_m = 0
  let kindmrelease_m = 1
  * MDELAY1_P, inverter pfet
  let drainmdelay1_p = v(xdut.delay_1)
  let gatemdelay1_p = v(sample)
  let sourcemdelay1_p = v(vdd)
  let bodymdelay1_p = v(vdd)
  let kindmdelay1_p = -1
  * MDELAY1_N, inverter nfet
  let drainmdelay1_n = v(xdut.delay_1)
  let gatemdelay1_n = v(sample)
  let sourcemdelay1_n = 0
  let bodymdelay1_n = 0
  let kindmdelay1_n = 1
  * MDELAY2_P, inverter pfet
  let drainmdelay2_p = v(xdut.delay_2)
  let gatemdelay2_p = v(xdut.delay_1)
  let sourcemdelay2_p = v(vdd)
  let bodymdelay2_p = v(vdd)
  let kindmdelay2_p = -1
  * MDELAY2_N, inverter nfet
  let drainmdelay2_n = v(xdut.delay_2)
  let gatemdelay2_n = v(xdut.delay_1)
  let sourcemdelay2_n = 0
  let bodymdelay2_n = 0
  let kindmdelay2_n = 1
  * MDELAY3_P, inverter pfet
  let drainmdelay3_p = v(xdut.delay_3)
  let gatemdelay3_p = v(xdut.delay_2)
  let sourcemdelay3_p = v(vdd)
  let bodymdelay3_p = v(vdd)
  let kindmdelay3_p = -1
  * MDELAY3_N, inverter nfet
  let drainmdelay3_n = v(xdut.delay_3)
  let gatemdelay3_n = v(xdut.delay_2)
  let sourcemdelay3_n = 0
  let bodymdelay3_n = 0
  let kindmdelay3_n = 1
  * MDELAY4_P, inverter pfet
  let drainmdelay4_p = v(xdut.sample_delayed)
  let gatemdelay4_p = v(xdut.delay_3)
  let sourcemdelay4_p = v(vdd)
  let bodymdelay4_p = v(vdd)
  let kindmdelay4_p = -1
  * MDELAY4_N, inverter nfet
  let drainmdelay4_n = v(xdut.sample_delayed)
  let gatemdelay4_n = v(xdut.delay_3)
  let sourcemdelay4_n = 0
  let bodymdelay4_n = 0
  let kindmdelay4_n = 1
  * MDELAY5_P, inverter pfet
  let drainmdelay5_p = v(xdut.delay_5)
  let gatemdelay5_p = v(xdut.sample_delayed)
  let sourcemdelay5_p = v(vdd)
  let bodymdelay5_p = v(vdd)
  let kindmdelay5_p = -1
  * MDELAY5_N, inverter nfet
  let drainmdelay5_n = v(xdut.delay_5)
  let gatemdelay5_n = v(xdut.sample_delayed)
  let sourcemdelay5_n = 0
  let bodymdelay5_n = 0
  let kindmdelay5_n = 1
  * MDELAY6_P, inverter pfet
  let drainmdelay6_p = v(xdut.sample_late)
  let gatemdelay6_p = v(xdut.delay_5)
  let sourcemdelay6_p = v(vdd)
  let bodymdelay6_p = v(vdd)
  let kindmdelay6_p = -1
  * MDELAY6_N, inverter nfet
  let drainmdelay6_n = v(xdut.sample_late)
  let gatemdelay6_n = v(xdut.delay_5)
  let sourcemdelay6_n = 0
  let bodymdelay6_n = 0
  let kindmdelay6_n = 1
  * MNAND_PA, inverter pfet
  let drainmnand_pa = v(xdut.sample_bar)
  let gatemnand_pa = v(sample)
  let sourcemnand_pa = v(vdd)
  let bodymnand_pa = v(vdd)
  let kindmnand_pa = -1
  * MNAND_PB, inverter pfet
  let drainmnand_pb = v(xdut.sample_bar)
  let gatemnand_pb = v(xdut.sample_late)
  let sourcemnand_pb = v(vdd)
  let bodymnand_pb = v(vdd)
  let kindmnand_pb = -1
  * MNAND_NA, inverter nfet
  let drainmnand_na = v(xdut.sample_bar)
  let gatemnand_na = v(xdut.sample_late)
  let sourcemnand_na = v(xdut.nand_middle)
  let bodymnand_na = 0
  let kindmnand_na = 1
  * MNAND_NB, inverter nfet
  let drainmnand_nb = v(xdut.nand_middle)
  let gatemnand_nb = v(sample)
  let sourcemnand_nb = 0
  let bodymnand_nb = 0
  let kindmnand_nb = 1
  * MNOR_PA, inverter pfet
  let drainmnor_pa = v(xdut.nor_middle)
  let gatemnor_pa = v(sample)
  let sourcemnor_pa = v(vdd)
  let bodymnor_pa = v(vdd)
  let kindmnor_pa = -1
  * MNOR_PB, inverter pfet
  let drainmnor_pb = v(xdut.release)
  let gatemnor_pb = v(xdut.sample_delayed)
  let sourcemnor_pb = v(xdut.nor_middle)
  let bodymnor_pb = v(vdd)
  let kindmnor_pb = -1
  * MNOR_NA, inverter nfet
  let drainmnor_na = v(xdut.release)
  let gatemnor_na = v(sample)
  let sourcemnor_na = 0
  let bodymnor_na = 0
  let kindmnor_na = 1
  * MNOR_NB, inverter nfet
  let drainmnor_nb = v(xdut.release)
  let gatemnor_nb = v(xdut.sample_delayed)
  let sourcemnor_nb = 0
  let bodymnor_nb = 0
  let kindmnor_nb = 1
  * MRELEASE_BAR_P, inverter pfet
  let drainmrelease_bar_p = v(xdut.release_bar)
  let gatemrelease_bar_p = v(xdut.release)
  let sourcemrelease_bar_p = v(vdd)
  let bodymrelease_bar_p = v(vdd)
  let kindmrelease_bar_p = -1
  * MRELEASE_BAR_N, inverter nfet
  let drainmrelease_bar_n = v(xdut.release_bar)
  let gatemrelease_bar_n = v(xdut.release)
  let sourcemrelease_bar_n = 0
  let bodymrelease_bar_n = 0
  let kindmrelease_bar_n = 1
  * MRELEASE_LATE_P, inverter pfet
  let drainmrelease_late_p = v(xdut.release_late)
  let gatemrelease_late_p = v(xdut.release_bar)
  let sourcemrelease_late_p = v(vdd)
  let bodymrelease_late_p = v(vdd)
  let kindmrelease_late_p = -1
  * MRELEASE_LATE_N, inverter nfet
  let drainmrelease_late_n = v(xdut.release_late)
  let gatemrelease_late_n = v(xdut.release_bar)
  let sourcemrelease_late_n = 0
  let bodymrelease_late_n = 0
  let kindmrelease_late_n = 1
  * MDOUBLER_A, doubler nfet
  let drainmdoubler_a = v(vdd)
  let gatemdoubler_a = v(xdut.boosted_bar)
  let sourcemdoubler_a = v(xdut.boosted)
  let bodymdoubler_a = 0
  let kindmdoubler_a = 1
  * MDOUBLER_B, doubler nfet
  let drainmdoubler_b = v(vdd)
  let gatemdoubler_b = v(xdut.boosted)
  let sourcemdoubler_b = v(xdut.boosted_bar)
  let bodymdoubler_b = 0
  let kindmdoubler_b = 1
  * MPRIME_A, prime nfet
  let drainmprime_a = v(vdd)
  let gatemprime_a = v(vdd)
  let sourcemprime_a = v(xdut.boosted)
  let bodymprime_a = 0
  let kindmprime_a = 1
  * MPRIME_B, prime nfet
  let drainmprime_b = v(vdd)
  let gatemprime_b = v(vdd)
  let sourcemprime_b = v(xdut.boosted_bar)
  let bodymprime_b = 0
  let kindmprime_b = 1

  * Take each transistor's largest VGS, VGD and VDS
  foreach device mswitch_p mfollow_p mjoin_p mkeep_p mstart_p mstop_p mcharge_p mground_p mcascode_p mrelease_p mswitch_m mfollow_m mjoin_m mkeep_m mstart_m mstop_m mcharge_m mground_m mcascode_m mrelease_m mdelay1_p mdelay1_n mdelay2_p mdelay2_n mdelay3_p mdelay3_n mdelay4_p mdelay4_n mdelay5_p mdelay5_n mdelay6_p mdelay6_n mnand_pa mnand_pb mnand_na mnand_nb mnor_pa mnor_pb mnor_na mnor_nb mrelease_bar_p mrelease_bar_n mrelease_late_p mrelease_late_n mdoubler_a mdoubler_b mprime_a mprime_b
    let vgs = abs(gate$device - source$device)
    let vgd = abs(gate$device - drain$device)
    let vds = abs(drain$device - source$device)
    foreach quantity vgs vgd vds
      let peak = vecmax($quantity)
      if peak gt stress_v
        let stress_v = peak
        let stress_ns = 1e9 * time[vecmin(index + ($quantity lt peak) * length(time))]
        let stress_swap = $level
        let stress_rails = $rails
        set stress_device = $device
        set stress_quantity = $quantity
      end
    end

    * VBS against the lower terminal of an nfet and the higher of a pfet
    let reference = (drain$device + source$device - kind$device * abs(drain$device - source$device)) / 2
    let vbs = body$device - reference
    if kind$device gt 0
      let above = nfet_vbs_high - vbs
      let below = vbs - nfet_vbs_low
    else
      let above = pfet_vbs_high - vbs
      let below = vbs - pfet_vbs_low
    end
    let margin = (above + below - abs(above - below)) / 2
    let least = vecmin(margin)
    if least lt body_margin_v
      let body_margin_v = least
      let worst = vecmin(index + (margin gt least) * length(time))
      let body_vbs = vbs[worst]
      let body_ns = 1e9 * time[worst]
      let body_swap = $level
      let body_rails = $rails
      set body_device = $device
    end
    let measured = measured + 1
  end

  * Gate to body and boost of each switch
  foreach device mswitch_p mswitch_m
    let gate_body = vecmax(abs(gate$device - body$device))
    if gate_body gt switch_gate_body_v
      let switch_gate_body_v = gate_body
      set gate_body_device = $device
    end
    let boost = vecmin(gate$device - input$device + 1e3 * (1 - boosting))
    let input = vecmax(input$device)
    echo "inputs swapped $level, rails opposite $rails: $device boost $&boost V at $&input V"
    if input gt vmid
      let high_count = high_count + 1
      if boost lt boost_high_v
        let boost_high_v = boost
      end
    else
      let low_count = low_count + 1
      if boost lt boost_low_v
        let boost_low_v = boost
      end
    end
  end
  destroy all
end
end

* Every transistor is measured in all four runs, and each edge of the
* window reaches a switch
if measured ne 4 * 48
  echo "Error: $&measured transistor runs measured, not 4 x 48"
  quit 1
end
if high_count eq 0 or low_count eq 0
  echo "Error: no switch saw one of the window's edges"
  quit 1
end
let boost_v = boost_high_v
if boost_low_v lt boost_v
  let boost_v = boost_low_v
end

print stress_v body_margin_v switch_gate_body_v boost_high_v boost_low_v boost_v
echo "largest stress: $stress_quantity of $stress_device, $&stress_v V at $&stress_ns ns, inputs swapped $&stress_swap, rails opposite $&stress_rails"
echo "least body margin: $body_device, VBS $&body_vbs V at $&body_ns ns, inputs swapped $&body_swap, rails opposite $&body_rails"
echo "largest switch gate to body: $gate_body_device"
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

.end
