Comparator decision time at half an LSB of step 8
* The rail capacitance to ground and the injected charge are estimates until
* the whole core is extracted. cgnd counts only what lies outside the
* comparator, whose input capacitance is in its own netlist.
* cdiff is eight unit capacitors, as in the eighth step. The window is the
* converter's whole evaluate phase, so a slow decision is timed, not lost.
.param vmid=0.9 cgnd=25f cdiff=@unit8_ff@f qinj=0.5f
.param overdrive=0.3906m
.param tclock=2n tedge=0.2n twindow=30n tinject=0.1n cload=5f
.csparam supply={vdd}
.csparam tstop={tclock+twindow}
.csparam tclockedge={tclock+tedge/2}
.csparam overdrive={overdrive}
.csparam cgnd={cgnd}
.model sampler sw vt=0.5 vh=0 ron=10 roff=1e15

.control
set num_threads=1
let cgnd_ff = 1e15 * cgnd
print cgnd_ff

* End each transient once an output has fallen below the level that the
* timing needs, so that a fast decision costs no more than a short window
let vstop = 0.2 * supply
stop when v(outp) < $&vstop
stop when v(outm) < $&vstop

* The range is shifted by 10 uV so that no step lands exactly on the trip
* point of a symmetric comparator, where the latch would stay balanced.
let low = -29.99m
let high = 30.01m
let vhalf = supply / 2

* bisect on the differential input
let lowmoved = 0
let highmoved = 0
let step = 0
while step lt 12
  let input = (low + high) / 2
  alter vdiff dc = $&input
  tran 20p $&tstop

  * Rerun without the stop conditions a transient that ended before the
  * clock edge, because ngspice has ended some on their first point
  let swing = 0
  let reached = vecmax(time)
  if reached le tclockedge
    echo "transient ended at $&reached s, before the clock edge, at $&input V: run again without stopping"
    destroy all
    delete all
    tran 20p $&tstop
    let reached = vecmax(time)
    stop when v(outp) < $&vstop
    stop when v(outm) < $&vstop
    if reached le tclockedge
      echo "Error: the transient ended at $&reached s, before the clock edge, at $&input V"
      quit 1
    end
  end
  let swing = v(outp)[length(time) - 1] - v(outm)[length(time) - 1]
  if abs(swing) lt vhalf
    echo "Error: the comparator did not decide at $&input V"
    quit 1
  end
  if swing gt 0
    let high = input
    let highmoved = 1
  else
    let low = input
    let lowmoved = 1
  end
  let step = step + 1
  echo "bisection step $&step at $&input V, swing $&swing V"
  destroy all
end
if lowmoved eq 0 or highmoved eq 0
  echo "Error: the trip point lies outside the search range"
  quit 1
end

let trip = (low + high) / 2
let tpos = 0
let tneg = 0

* time each sign of overdrive from the clock edge to the first output fall
foreach sign 1 -1
  let input = trip + $sign * overdrive
  alter vdiff dc = $&input
  tran 20p $&tstop

  * Rerun without the stop conditions a transient that ended before the
  * clock edge, because ngspice has ended some on their first point
  let swing = 0
  let reached = vecmax(time)
  if reached le tclockedge
    echo "transient ended at $&reached s, before the clock edge, at $&input V: run again without stopping"
    destroy all
    delete all
    tran 20p $&tstop
    let reached = vecmax(time)
    stop when v(outp) < $&vstop
    stop when v(outm) < $&vstop
    if reached le tclockedge
      echo "Error: the transient ended at $&reached s, before the clock edge, at $&input V"
      quit 1
    end
  end
  let swing = v(outp)[length(time) - 1] - v(outm)[length(time) - 1]
  if abs(swing) lt vhalf or $sign * swing lt 0
    echo "Error: no decision of sign $sign at $&input V"
    quit 1
  end

  let index = vector(length(time))
  let above = v(clkc) gt vhalf
  let after = vecmin(index + (1 - above) * length(time))
  let before = after - 1
  let edge = time[before] + (time[after] - time[before]) * (vhalf - v(clkc)[before]) / (v(clkc)[after] - v(clkc)[before])

  * take the first fall after the edge, with both outputs high at the edge
  let first = tstop
  let atedge = vecmax(index * (time le edge))
  foreach output outp outm
    if v($output)[atedge] lt vhalf
      echo "Error: $output is low at the clock edge"
      quit 1
    end
    let below = (v($output) lt vhalf) * (time gt edge)
    if vecmax(below) gt 0
      let after = vecmin(index + (1 - below) * length(time))
      let before = after - 1
      let fall = time[before] + (time[after] - time[before]) * (v($output)[before] - vhalf) / (v($output)[before] - v($output)[after])
      if fall lt first
        let first = fall
      end
    end
  end
  if first le edge
    echo "Error: an output fell before the clock edge"
    quit 1
  end

  let delay = first - edge
  if $sign gt 0
    let tpos = delay
  else
    let tneg = delay
  end
  echo "decision of sign $sign at $&input V after $&delay s"
  destroy all
end

let trip_mv = 1000 * trip
let tdec_pos_ns = 1e9 * tpos
let tdec_neg_ns = 1e9 * tneg
let tdec_ns = tdec_pos_ns
if tdec_neg_ns gt tdec_pos_ns
  let tdec_ns = tdec_neg_ns
end
print trip_mv tdec_pos_ns tdec_neg_ns tdec_ns
.endc
