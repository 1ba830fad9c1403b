DAC unit reference sharing
* Unit A holds half the reference and unit B is zeroed, as a unit that
* shares with the next one. RS of unit A joins them for a low phase, and
* each unit's voltage is compared with the same connection left ten times
* as long.
.param vmid=0.9 vhigh=1.125 vlow=0.675
.param tstart=1n tedge=0.2n tlow=30n
.csparam tread={tstart+tlow}
.csparam tlong={tstart+10*tlow}
.ic v(aa)={vhigh} v(ab)={vlow} v(ba)={vmid} v(bb)={vmid}

.control
set num_threads=1
tran 0.2n $&tlong
let unit_a = v(aa) - v(ab)
let unit_b = v(ba) - v(bb)
meas tran a_end find unit_a at=$&tread
meas tran b_end find unit_b at=$&tread
meas tran a_long find unit_a at=$&tlong
meas tran b_long find unit_b at=$&tlong
let error_a = 1e3 * abs(a_end - a_long)
let error_b = 1e3 * abs(b_end - b_long)
echo "unit A $&error_a mV, unit B $&error_b mV from the long connection"
let error_mv = error_a + (error_b - error_a) * (error_b gt error_a)
print error_mv
.endc
