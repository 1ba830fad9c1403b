Comparator input-referred offset
* The rail capacitance to ground and the injected charge are estimates until
* the whole core is extracted. cgnd counts only what lies outside the
* comparator, whose input capacitance is in its own netlist.
* cdiff is the input capacitor alone, as in the first step, where kickback
* moves the rails most.
.param vmid=0.9 cgnd=25f cdiff=@unit_ff@f qinj=0.5f
.param tclock=2n tedge=0.2n twindow=30n tinject=0.1n cload=5f
.csparam supply={vdd}
.csparam tstop={tclock+twindow}
.csparam tclockedge={tclock+tedge/2}
.csparam cgnd={cgnd}
.model sampler sw vt=0.5 vh=0 ron=10 roff=1e15

.control
set num_threads=1
let cgnd_ff = 1e15 * cgnd
print cgnd_ff

* End each transient once an output has fallen, so that the converter's
* whole evaluate phase is the window but a fast decision costs no more
let vstop = 0.2 * supply
stop when v(outp) < $&vstop
stop when v(outm) < $&vstop

* The range is shifted by 10 uV so that no step lands exactly on the trip
* point of a symmetric comparator, where the latch would stay balanced.
let low = -29.99m
let high = 30.01m
let vhalf = supply / 2

* bisect on the differential input
* Steps are held to 10 ps, because 20 ps moved the trip point of some
* mismatch samples by up to 0.07 mV.
let lowmoved = 0
let highmoved = 0
let step = 0
while step lt 12
  let input = (low + high) / 2
  alter vdiff dc = $&input
  tran 10p $&tstop

  * Rerun without the stop conditions a transient that ended before the
  * clock edge, because ngspice has ended some on their first point
  let swing = 0
  let reached = vecmax(time)
  if reached le tclockedge
    echo "transient ended at $&reached s, before the clock edge, at $&input V: run again without stopping"
    destroy all
    delete all
    tran 10p $&tstop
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

let vos_mv = 1000 * (low + high) / 2
print vos_mv
.endc
