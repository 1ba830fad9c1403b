* Bootstrapped switch and transmission gate on-resistance
vsupply vdd 0 {vdd}
ven en 0 pulse(0 {vdd} {tdelay} {tedge} {tedge} {thigh} {period})
bcommon common 0 v = min({step}*floor(time/{period}), {vdd})
xboot vdd 0 boot_a boot_b en bootstrap_switch
vboot_a boot_a common {sense/2}
vboot_b common boot_b {sense/2}
xtgate vdd 0 tgate_a tgate_b en tgate
vtgate_a tgate_a common {sense/2}
vtgate_b common tgate_b {sense/2}

* boost held through a long on time at the top of the rail band
vhold_en hold_en 0 pulse(0 {vdd} {tdelay} {tedge} {tedge} 1 2)
vhold hold_in 0 {hold_level}
xhold vdd 0 hold_a hold_b hold_en bootstrap_switch
vhold_a hold_a hold_in {sense/2}
vhold_b hold_in hold_b {sense/2}

* small step through the closed switch into a large capacitor
vsettle_en settle_en 0 pulse(0 {vdd} {tdelay} {tedge} {tedge} 1 2)
vsettle settle_a 0 pwl(0 {settle_level-settle_step} {tsettle} {settle_level-settle_step} {tsettle+1p} {settle_level})
xsettle vdd 0 settle_a settle_b settle_en bootstrap_switch
csettle settle_b 0 {settle_cap}
.ic v(settle_b)={settle_level-settle_step}

**** begin user architecture code
* Gear integration, because trapezoidal ringing on the floating boost nodes
* swamps the 1 mV sense. gmin is lowered as in valdra characterise.
.option method=gear gmin=1e-15
.param step=0.025 sense=1m tdelay=20n tedge=0.1n thigh=29.8n period=60n
.param hold_level=1.35 thold=500n settle_level=0.9 settle_step=10m tsettle=40n settle_cap=1p
.csparam supply={vdd}
.csparam step={step}
.csparam sense={sense}
.csparam period={period}
.csparam tsample={tdelay+thigh-0.3n}
.csparam thold={thold}
.csparam tsettle={tsettle}
.csparam settle_level={settle_level}

.control
set num_threads=1
let points = floor(supply/step + 1e-6) + 1
if supply - (points - 1)*step gt 1e-6
  let points = points + 1
end
let tstop = points*period
tran 20p $&tstop 0 0.2n

* sense each level late in its on phase. The bootstrapped switch is read on
* B alone, because A also feeds the follower and its boost capacitor.
let boot_sampling_kohm = 0
let boot_reference_kohm = 0
let boot_sharing_kohm = 0
let tgate_sampling_kohm = 0
let tgate_reference_kohm = 0
let tgate_sharing_kohm = 0
let boot_boost_v = supply
let k = 0
while k lt points
  let level = k*step
  if level gt supply
    let level = supply
  end
  let t = k*period + tsample
  meas tran boot_current find i(vboot_b) at=$&t
  meas tran tgate_current_a find i(vtgate_a) at=$&t
  meas tran tgate_current_b find i(vtgate_b) at=$&t
  meas tran boot_gate find v(xboot.gate) at=$&t
  let boot_kohm = -sense/boot_current/1k
  let tgate_kohm = -sense/((tgate_current_a + tgate_current_b)/2)/1k
  if boot_kohm le 0 or tgate_kohm le 0
    echo "Error: no forward current at $&level V"
    quit 1
  end
  echo "level $&level V: bootstrapped $&boot_kohm kOhm, transmission gate $&tgate_kohm kOhm, boost $&boot_gate V"
  if abs(level - settle_level) lt 1e-6
    let boot_settle_kohm = boot_kohm
  end
  if boot_gate - level lt boot_boost_v
    let boot_boost_v = boot_gate - level
  end
  if boot_kohm gt boot_sampling_kohm
    let boot_sampling_kohm = boot_kohm
  end
  if tgate_kohm gt tgate_sampling_kohm
    let tgate_sampling_kohm = tgate_kohm
  end
  if level ge 0.45 - 1e-6 and level le 1.35 + 1e-6
    if boot_kohm gt boot_reference_kohm
      let boot_reference_kohm = boot_kohm
    end
    if tgate_kohm gt tgate_reference_kohm
      let tgate_reference_kohm = tgate_kohm
    end
  end
  if level ge 0.675 - 1e-6 and level le 1.125 + 1e-6
    if boot_kohm gt boot_sharing_kohm
      let boot_sharing_kohm = boot_kohm
    end
    if tgate_kohm gt tgate_sharing_kohm
      let tgate_sharing_kohm = tgate_kohm
    end
  end
  let k = k + 1
end
print boot_sampling_kohm boot_reference_kohm boot_sharing_kohm
print tgate_sampling_kohm tgate_reference_kohm tgate_sharing_kohm
print boot_boost_v

* hold the switch closed for a long on time and read the boost droop
let tfirst = tsample
meas tran hold_first find v(xhold.gate) at=$&tfirst
meas tran hold_last find v(xhold.gate) at=$&thold
meas tran hold_current find i(vhold_b) at=$&thold
let boot_hold_droop_mv = 1000*(hold_first - hold_last)
let boot_hold_kohm = -sense/hold_current/1k
print boot_hold_droop_mv boot_hold_kohm

* time the settling of the unit to 1/e of its step, and take R from the
* current at the same level
meas tran settle_start find v(settle_b) at=$&tsettle
let target = settle_start + (1 - exp(-1))*(settle_level - settle_start)
meas tran settle_cross when v(settle_b)=$&target rise=1
let boot_tau_ns = 1e9*(settle_cross - tsettle)
let boot_settle_step_mv = 1000*(settle_level - settle_start)
print boot_tau_ns boot_settle_step_mv boot_settle_kohm
.endc
