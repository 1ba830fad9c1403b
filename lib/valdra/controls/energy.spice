Comparator energy a decision
* The rails float while the comparator evaluates, as in a conversion. The
* first cycle brings the comparator to the state that a conversion leaves it
* in, and the second is measured. The rails are sampled once, before the
* first edge, because sampling again before the second stopped the transient
* on a too small time step, and the rails keep their input through a cycle
* within the kickback residue, far below the 1 mV input.
.param vmid=0.9 cgnd=25f cdiff=@unit8_ff@f qinj=0.5f input=1m
.param tclock=2n tedge=0.2n thigh=30n tperiod=60n tinject=0.1n cload=5f
.csparam supply={vdd}
.csparam tfrom={tclock+tperiod-tedge}
.csparam tto={tclock+2*tperiod-tedge}
.csparam tfirst={tclock+thigh-tedge}
.csparam tsecond={tclock+tperiod+thigh-tedge}
.csparam cgnd={cgnd}
.model sampler sw vt=0.5 vh=0 ron=10 roff=1e15

.control
set num_threads=1
let cgnd_ff = 1e15 * cgnd
print cgnd_ff
tran 20p $&tto

* check that both cycles decided by the end of their evaluate phase
let vhalf = supply / 2
meas tran first_p find v(outp) at=$&tfirst
meas tran first_m find v(outm) at=$&tfirst
meas tran second_p find v(outp) at=$&tsecond
meas tran second_m find v(outm) at=$&tsecond
if abs(first_p - first_m) lt vhalf or abs(second_p - second_m) lt vhalf
  echo "Error: the comparator did not decide in each evaluate phase"
  quit 1
end

* take the charge from the supply over the second cycle, evaluate and reset
meas tran charge integ i(vsupply) from=$&tfrom to=$&tto
let e_pj = -1e12 * supply * charge
print e_pj
.endc
