Comparator energy a decision

* The rails float while the comparator evaluates, as in a conversion. The
* first cycle brings the comparator to the state that a conversion leaves it
* in, and the second is measured.
.param cgnd=25f cdiff=800f qinj=0.5f input=1m
.param tclock=2n tedge=0.2n thigh=30n tperiod=60n tinject=0.1n cload=5f
.csparam supply={vdd}
.csparam tfrom={tclock+tperiod-tedge}
.csparam tto={tclock+2*tperiod-tedge}
.csparam tfirst={tclock+thigh-tedge}
.csparam tsecond={tclock+tperiod+thigh-tedge}
.csparam cgnd={cgnd}

* drive the supply and the differential input
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vdiff diff 0 {input}
esourcep sourcep mid diff 0 0.5
esourcem sourcem mid diff 0 -0.5

* sample the rails until 1 ns before the first clock edge, then float them
* Sampling again before the second edge stopped the transient on a too small
* time step, and the rails keep their input through a cycle within the
* kickback residue, far below the 1 mV input.
vsample sample 0 pulse(1 0 {tclock-1n-5p} 10p 10p 1 2)
ssamplep sourcep vcp sample 0 sampler
ssamplem sourcem vcm sample 0 sampler
.model sampler sw vt=0.5 vh=0 ron=10 roff=1e15
cgndp vcp 0 {cgnd}
cgndm vcm 0 {cgnd}
crails vcp vcm {cdiff}

* clock the comparator twice with both trim codes at zero
vclock clkc 0 pulse(0 {vdd} {tclock} {tedge} {tedge} {thigh-tedge} {tperiod})
xdut vdd 0 vcp vcm clkc outp outm 0 0 0 0 0 0 0 0 0 0 comparator
cloadp outp 0 {cload}
cloadm outm 0 {cload}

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
