Comparator input-referred noise from decision counts
* tclsh bin/valdra noise runs this deck with the comparator's noise sources
* put into its subcircuit, and replaces the include of levels.spice with the
* number of cycles and the source vlevel, which steps the input through the
* levels once a cycle while the rails track.
* Every cycle starts with CLKC low, when the rails are sampled again and the
* comparator resets, and ends 5 ns into the evaluation, where the decision
* is read. The reset lasts 5.8 ns because at ss 125 C the extracted cell
* kept 27 uV of the decision before after 4.8 ns and 3 uV after 5.8 ns.
* The sources are scaled by noise, 0 for the trip search. Their hold of
* 60 ps is under a tenth of the extracted cell's 0.71 ns integration at
* ff -40 C, which valdra noise checks.
.param vmid=0.9 cgnd=25f cdiff=@unit8_ff@f qinj=0.5f
.param tclock=6.5n tperiod=11.5n tedge=0.2n tinject=0.1n cload=5f
.param thigh={tperiod-tclock+0.5n-tedge} topen={tperiod-tclock+1.8n-5p}
.param noise=0 tsnoise=60p tgrid=0.5n
.csparam supply={vdd}
.csparam tperiod={tperiod}
.csparam tsnoise={tsnoise}
.csparam tgrid={tgrid}
.model sampler sw vt=0.5 vh=0 ron=10 roff=1e15
.include levels.spice

.control
set num_threads=1
let vhalf = supply / 2

* The range is shifted by 10 uV so that no step lands exactly on the trip
* point of a symmetric comparator, where the latch would stay balanced.
let low = -29.99m
let high = 30.01m
let lowmoved = 0
let highmoved = 0

* bisect for the trip point without noise, on the first cycle
let step = 0
while step lt 14
  let input = (low + high) / 2
  alter vdiff dc = $&input
  tran 20p $&tperiod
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
  destroy all
end
if lowmoved eq 0 or highmoved eq 0
  echo "Error: the trip point lies outside the search range"
  quit 1
end
let trip = (low + high) / 2
let trip_uv = 1e6 * trip
print trip_uv
set trip = "$&trip"

* decide every cycle with the sources on
alterparam noise = 1
reset
alter vdiff dc = $trip
let tstop = (cycles + 1) * tperiod
tran $&tgrid $&tstop
linearize v(outp) v(outm)
set wr_singlescale
set wr_vecnames
wrdata decisions.txt v(outp) v(outm)
echo "wrote decisions.txt"
.endc
