DAC unit track phase
* C0 is on the rails through SAD and tracks the input through LD for one low
* phase. Each run starts with C0 and the rails holding the opposite input,
* a larger step than the residue that a finished conversion leaves. The
* rails carry cgnd outside the cells and the comparator's input, 32.5 fF
* on each input as measured on its extracted netlist at tt 27 C in reset.
* The error is read as LD starts to open, so charge injection is left out.
.param vmid=0.9 vin=0.1 cgnd=25f cinput=33f
.param tstart=1n tedge=0.2n tlow=30n
.csparam tread={tstart+tlow}
.csparam cgnd={cgnd}
.csparam cinput={cinput}
.ic v(c0a)={vmid-vin/2} v(c0b)={vmid+vin/2} v(vcp)={vmid-vin/2} v(vcm)={vmid+vin/2}

.control
set num_threads=1
let cgnd_ff = 1e15 * cgnd
let cinput_ff = 1e15 * cinput
print cgnd_ff cinput_ff
let error_mv = 0
foreach input 0.1 0.28 0.4 0.6
  alterparam vin = $input
  reset
  tran 50p $&tread
  let last = length(time) - 1
  let error = 1e3 * abs(v(c0a)[last] - v(c0b)[last] - $input)
  echo "input $input V: C0 holds $&error mV off"
  if error gt error_mv
    let error_mv = error
  end
  destroy all
end
print error_mv
.endc
