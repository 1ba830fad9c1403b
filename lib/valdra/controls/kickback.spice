Comparator kickback left on the floating rails
* The rail capacitance to ground and the injected charge are estimates until
* the whole core is extracted. cgnd counts only what lies outside the
* comparator, whose input capacitance is in its own netlist.
* The rails float from 1 ns before the clock edge through one evaluate phase
* and the reset phase that follows, as between two steps of a conversion.
.param vmid=0.9 cgnd=25f cdiff=@unit_ff@f qinj=0.5f
.param tclock=2n tedge=0.2n thigh=30n tlow=30n tinject=0.1n cload=5f
.param lsb=6.25m
.csparam supply={vdd}
.csparam tbefore={tclock}
.csparam tafter={tclock+thigh+tlow}
.csparam twindow={tclock+thigh}
.csparam tclockedge={tclock+tedge/2}
.csparam cgnd={cgnd}
.csparam lsb={lsb}
.model sampler sw vt=0.5 vh=0 ron=10 roff=1e15

.control
set num_threads=1
let cgnd_ff = 1e15 * cgnd
print cgnd_ff
let vhalf = supply / 2

* find the trip point to 0.25 mV with the evaluate phase alone
let vstop = 0.2 * supply
stop when v(outp) < $&vstop
stop when v(outm) < $&vstop
let low = -29.99m
let high = 30.01m
let step = 0
while step lt 8
  let input = (low + high) / 2
  alter vdiff dc = $&input
  tran 20p $&twindow

  * Rerun without the stop conditions a transient that ended before the
  * clock edge, because ngspice has ended some on their first point
  let swing = 0
  let reached = vecmax(time)
  if reached le tclockedge
    echo "transient ended at $&reached s, before the clock edge, at $&input V: run again without stopping"
    destroy all
    delete all
    tran 20p $&twindow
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
  else
    let low = input
  end
  let step = step + 1
  destroy all
end
let trip = (low + high) / 2
let trip_mv = 1000 * trip
print trip_mv
delete all

* Run steps 1 and 8, with one and eight unit capacitors between the rails.
* A rail error at step i counts i times at the converter input.
let worst = 0
foreach units 1 8
  let cdiff = $units * @unit_ff@e-15
  alter crails c = $&cdiff
  foreach overdrive 1m -1m 10m -10m
    let input = trip + $overdrive
    alter vdiff dc = $&input
    tran 20p $&tafter
    let reached = vecmax(time)
    if reached lt tafter * 0.999
      echo "Error: the transient ended at $&reached s, short of the reset phase's end"
      quit 1
    end

    * check that the comparator decided the input's side in the evaluate phase
    let index = vector(length(time))
    let evaluate = (time lt twindow)
    let last = vecmax(index * evaluate)
    let swing = v(outp)[last] - v(outm)[last]
    if abs(swing) lt vhalf or swing * $overdrive lt 0
      echo "Error: no decision of the input's sign at $&input V, step $units"
      quit 1
    end

    * take the rails' difference at the edge and at the end of the reset
    let before = vecmax(index * (time le tbefore))
    let after = length(time) - 1
    let residue = (v(vcp)[after] - v(vcm)[after]) - (v(vcp)[before] - v(vcm)[before])
    let residue_uv = 1e6 * residue
    let referred = $units * abs(residue) / lsb
    echo "step $units input $&input V residue $&residue_uv uV, $&referred LSB at the input"
    if referred gt worst
      let worst = referred
    end
    destroy all
  end
end

let residue_lsb = worst
print residue_lsb
.endc
