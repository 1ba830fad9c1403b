Sampler pedestal on C0 over the full scale
* C0 is read 10 ns after the measured SAMPLE falls. Each input and its
* pedestal go to pedestal.txt in the run folder, where tclsh bin/valdra
* pedestal fits the endpoint line.
.options method=gear reltol=1e-4
.param vmid=0.9 vin=0 vref=@vref@ cunit=@unit_ff@f cgnd=@rail_ground_ff@f
.param k1={cgnd/(2*cunit)} fs={2*vref/(1+k1)}
.param tperiod=480n ttrack=24.4n tedge=0.2n tstep=240n tsettle=10n
.csparam tstart={tperiod-tedge/2}
.csparam tread={tperiod+ttrack+tsettle}
.csparam cgnd={cgnd}
.csparam k1={k1}
.csparam fs={fs}

.control
set num_threads=1
let cgnd_ff = 1e15 * cgnd
let fs_v = fs
print cgnd_ff k1 fs_v
echo "* Written by the pedestal deck: input and pedestal in V" > pedestal.txt

foreach fraction -1 -0.5 0 0.5 1
  let input = $fraction * fs
  alterparam vin = $&input
  reset
  tran 0.1n $&tread $&tstart

  * Check that the transient reached the reading
  let reached = vecmax(time)
  if reached lt tread - 1p
    echo "Error: the transient ended at $&reached s, before the reading"
    quit 1
  end

  * Differential left on C0 less the input's
  let last = length(time) - 1
  let pedestal = v(vcp)[last] - v(vcm)[last] - v(vip)[last] + v(vim)[last]
  let shown = 1e3 * pedestal
  echo "input $&input V: pedestal $&shown mV"
  echo "$&input $&pedestal" >> pedestal.txt
  destroy all
end
.endc
