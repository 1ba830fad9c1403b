DAC unit step 2 on the rails
* C0 holds a negative input on the rails through SAD, and C1, charged with
* VREFN on plate A, is connected crossed through SAC for one low phase, as
* after a low MSB decision. The rails carry cgnd outside the cells and the
* comparator's input capacitance, as in the track bench. The rails at the
* end of the low phase are compared with the same connection left ten
* times as long, and the difference counts twice at the converter input,
* in the 6.25 mV LSB of the locked rows.
.param vmid=0.9 vrefp=1.35 vrefn=0.45 vin=-0.1 cgnd=25f cinput=33f lsb=6.25m
.param tstart=1n tedge=0.2n tlow=30n
.csparam tread={tstart+tlow}
.csparam tlong={tstart+10*tlow}
.csparam lsb={lsb}
.csparam cgnd={cgnd}
.ic v(c0a)={vmid+vin/2} v(c0b)={vmid-vin/2} v(vcp)={vmid+vin/2} v(vcm)={vmid-vin/2}
.ic v(c1a)={vrefn} v(c1b)={vrefp}

.control
set num_threads=1
let cgnd_ff = 1e15 * cgnd
print cgnd_ff
let error_lsb = 0
foreach input -0.1 -0.28 -0.4 -0.6
  alterparam vin = $input
  reset
  tran 0.2n $&tlong
  let rails = v(vcp) - v(vcm)
  meas tran rails_end find rails at=$&tread
  meas tran rails_long find rails at=$&tlong
  let error = 2 * abs(rails_end - rails_long) / lsb
  let rails_mv = 1e3 * rails_long
  echo "input $input V: rails settle to $&rails_mv mV, step 2 error $&error LSB"
  if error gt error_lsb
    let error_lsb = error
  end
  destroy all
end
print error_lsb
.endc
