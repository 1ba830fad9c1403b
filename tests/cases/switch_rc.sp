* Time constant of a DAC unit's RS switch on a known capacitor
* RS of plate A charges 1 pF (with the unit capacitor to plate B, which a
* source holds) after a 5 mV step on NA. Its resistance is the time that
* leaves 1/e of the step, over the capacitance. The level is swept over the
* sharing range, and the largest resistance is printed for the switch
* bench's peak.
vsupply vdd 0 {vdd}
vheld held 0 0.9
vstep na held pulse(0 -5m 1n 10p 10p 1 2)
xdut vdd 0 held held held held na held pa held 0 0 0 vdd dac_unit
cload pa 0 1p
.param cunit=65f cload=1p
.csparam ctotal={cload+cunit}

.control
set num_threads=1
let rc_peak_kohm = 0
let level = 0.675
while level lt 1.125 + 1u
  alter vheld dc = $&level
  tran 0.5n 400n
  let target = level - 5m * (1 - exp(-1))
  meas tran fall when v(pa)=$&target fall=1
  let resistance = (fall - 1n) / ctotal
  let kohm = 1e-3 * resistance
  echo "level $&level V: $&kohm kOhm"
  if kohm gt rc_peak_kohm
    let rc_peak_kohm = kohm
  end
  destroy all
  let level = level + 0.025
end
print rc_peak_kohm
.endc
.end
