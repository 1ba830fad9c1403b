Sampler and C0 droop over an open conversion
* SAMPLE stays low through the measured second conversion. The rails are
* preset to the node window's edges during the first hold, with the inputs
* at the opposite edges, so every open switch holds the window across it.
.options method=gear reltol=1e-4
.param vhigh=1.35 vlow=0.45 swap=0 vref=@vref@ cgnd=@rail_ground_ff@f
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
