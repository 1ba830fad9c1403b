Sampler device voltages over a conversion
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
.param vhigh=1.35 vlow=0.45 swap=0 cunit=@unit_ff@f cgnd=@rail_ground_ff@f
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
@terminals@

  * Take each transistor's largest VGS, VGD and VDS
  foreach device @transistors@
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
  foreach device @switches@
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
if measured ne 4 * @count@
  echo "Error: $&measured transistor runs measured, not 4 x @count@"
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
