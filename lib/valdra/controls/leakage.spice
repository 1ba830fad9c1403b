DAC unit droop over a conversion
* The unit floats with every switch open, one plate at the node window's
* top and the other at its bottom. Every pin beside the high plate is low
* and every pin beside the low plate is high, the rails split the same way,
* so three switches of each plate hold the window across them and every
* leakage path widens the droop. Plate A is taken high and then low. The
* droop is read in code steps of Vref/64.
.param platea=1 vhigh=1.35 vlow=0.45 lsb=14.0625m tconversion=480n
.csparam tconversion={tconversion}
.csparam lsb={lsb}
.ic v(ua)={vlow+(vhigh-vlow)*platea} v(ub)={vlow+(vhigh-vlow)*(1-platea)}

.control
set num_threads=1
let droop_mv = 0
foreach level 1 0
  alterparam platea = $level
  reset
  tran 1n $&tconversion
  let last = length(time) - 1
  let droop = 1e3 * abs(v(ua)[last] - v(ub)[last] - v(ua)[0] + v(ub)[0])
  echo "plate A at $level of the window: droop $&droop mV"
  if droop gt droop_mv
    let droop_mv = droop
  end
  destroy all
end
let droop_lsb = 1e-3 * droop_mv / lsb
print droop_mv droop_lsb
.endc
