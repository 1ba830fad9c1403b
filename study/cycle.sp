* Bootstrapped switch and transmission gate over one on-off cycle
vlevel level 0 pwl(0 0 {period-1n} 0 {period} 0.45 {2*period-1n} 0.45 {2*period} 0.675
+ {3*period-1n} 0.675 {3*period} 0.9 {4*period-1n} 0.9 {4*period} 1.125 {5*period-1n} 1.125
+ {5*period} 1.35 {6*period-1n} 1.35 {6*period} {vdd})
vprecharge precharge 0 pulse(1 0 {tprecharge} 10p 10p {period-tprecharge-20p} {period})

* bootstrapped switch from a driven A onto a floating unit
vsupply_bd vdd_bd 0 {vdd}
ven_bd en_bd 0 pulse(0 {vdd} {ton} {tedge} {tedge} {thigh} {period})
vsense_bd level bd_a 0
xboot_driven vdd_bd 0 bd_a bd_b en_bd bootstrap_switch
cunit_bd bd_b 0 {cunit}
sprecharge_bd level bd_b precharge 0 ideal

* bootstrapped switch between two floating units
vsupply_bf vdd_bf 0 {vdd}
ven_bf en_bf 0 pulse(0 {vdd} {ton} {tedge} {tedge} {thigh} {period})
xboot_float vdd_bf 0 bf_a bf_b en_bf bootstrap_switch
cunit_bfa bf_a 0 {cunit}
cunit_bfb bf_b 0 {cunit}
sprecharge_bfa level bf_a precharge 0 ideal
sprecharge_bfb level bf_b precharge 0 ideal

* transmission gate from a driven A onto a floating unit
vsupply_td vdd_td 0 {vdd}
ven_td en_td 0 pulse(0 {vdd} {ton} {tedge} {tedge} {thigh} {period})
vsense_td level td_a 0
xtgate_driven vdd_td 0 td_a td_b en_td tgate
cunit_td td_b 0 {cunit}
sprecharge_td level td_b precharge 0 ideal

* transmission gate between two floating units
vsupply_tf vdd_tf 0 {vdd}
ven_tf en_tf 0 pulse(0 {vdd} {ton} {tedge} {tedge} {thigh} {period})
xtgate_float vdd_tf 0 tf_a tf_b en_tf tgate
cunit_tfa tf_a 0 {cunit}
cunit_tfb tf_b 0 {cunit}
sprecharge_tfa level tf_a precharge 0 ideal
sprecharge_tfb level tf_b precharge 0 ideal

**** begin user architecture code
* Gear integration, because trapezoidal ringing on the floating boost nodes
* shows as millivolts on the units
.option method=gear
.model ideal sw vt=0.5 vh=0 ron=10 roff=1e15
.param period=100n tprecharge=5n ton=10n tedge=0.1n thigh=29.8n cunit=65f levels=7
.csparam supply={vdd}
.csparam period={period}
.csparam ton={ton}
.csparam toff={ton+thigh+tedge}
.csparam levels={levels}
.csparam lsb_mv=14.0625

.control
set num_threads=1
let tstop = levels*period
tran 10p $&tstop 0 0.2n

* terminal voltages of the driven bootstrapped switch
let n_vdd = v(vdd_bd)
let n_vss = 0*v(vdd_bd)
let n_a = v(bd_a)
let n_b = v(bd_b)
let n_en = v(en_bd)
let n_enb = v(xboot_driven.enb)
let n_gate = v(xboot_driven.gate)
let n_top = v(xboot_driven.top)
let n_bottom = v(xboot_driven.bottom)
let n_drive = v(xboot_driven.drive)
let n_middle = v(xboot_driven.middle)

* largest voltage between any two terminals of each device
define high(x, y) (x + y + abs(x - y))/2
define low(x, y) (x + y - abs(x - y))/2
let wave_inv_p = high(high(n_enb, n_en), n_vdd) - low(low(n_enb, n_en), n_vdd)
let wave_inv_n = high(high(n_enb, n_en), n_vss) - low(low(n_enb, n_en), n_vss)
let wave_switch = high(high(n_a, n_gate), high(n_b, n_vss)) - low(low(n_a, n_gate), low(n_b, n_vss))
let wave_follow = high(high(n_bottom, n_gate), high(n_a, n_vss)) - low(low(n_bottom, n_gate), low(n_a, n_vss))
let wave_cboost = abs(n_top - n_bottom)
let wave_charge = high(high(n_top, n_gate), n_vdd) - low(low(n_top, n_gate), n_vdd)
let wave_ground = high(high(n_bottom, n_enb), n_vss) - low(low(n_bottom, n_enb), n_vss)
let wave_top = high(high(n_gate, n_drive), n_top) - low(low(n_gate, n_drive), n_top)
let wave_release = high(high(n_drive, n_en), n_vdd) - low(low(n_drive, n_en), n_vdd)
let wave_start = high(high(n_drive, n_en), high(n_bottom, n_vss)) - low(low(n_drive, n_en), low(n_bottom, n_vss))
let wave_hold = high(high(n_drive, n_gate), high(n_bottom, n_vss)) - low(low(n_drive, n_gate), low(n_bottom, n_vss))
let wave_shield = high(high(n_gate, n_vdd), high(n_middle, n_vss)) - low(low(n_gate, n_vdd), low(n_middle, n_vss))
let wave_discharge = high(high(n_middle, n_enb), n_vss) - low(low(n_middle, n_enb), n_vss)
let oxide_switch = n_gate - low(n_a, n_b)
let tgate_spread = high(high(v(td_a), v(td_b)), high(v(en_td), v(vdd_td))) - low(low(v(td_a), v(td_b)), v(en_td))

* Power from VDD. The enable driver is counted as logic that charges EN
* from VDD on the rising edge, so its charge then is taken at VDD.
let power_bd = -supply*i(vsupply_bd)
let power_td = -supply*i(vsupply_td)
let enable_bd = -i(ven_bd)
let enable_td = -i(ven_td)

let boot_energy_pj = 0
let tgate_energy_pj = 0
let boot_charge_fc = 0
let boot_track_mv = 0
let boot_reference_mv = 0
let boot_on_mv = 0
let boot_off_mv = 0
let boot_sharing_on_mv = 0
let boot_sharing_off_mv = 0
let tgate_track_mv = 0
let tgate_reference_mv = 0
let tgate_on_mv = 0
let tgate_off_mv = 0
let tgate_sharing_on_mv = 0
let tgate_sharing_off_mv = 0
let boot_stress_v = 0
let boot_stress_weak_v = 0
let boot_switch_vgs_v = 0
let tgate_stress_v = 0
foreach device inv_p inv_n switch follow cboost charge ground top release start hold shield discharge
  let stress_$device = 0
end

let k = 0
while k lt levels
  let start = k*period
  let finish = (k + 1)*period - 1n
  let t_on = start + toff - 0.5n
  let t_before = start + ton - 1n
  meas tran level_now find v(level) at=$&t_before

  * energy and charge of the cycle
  meas tran boot_supply integ power_bd from=$&start to=$&finish
  meas tran tgate_supply integ power_td from=$&start to=$&finish
  meas tran boot_enable integ enable_bd from=$&start to=$&t_on
  meas tran tgate_enable integ enable_td from=$&start to=$&t_on
  let boot_energy = boot_supply + supply*boot_enable
  let tgate_energy = tgate_supply + supply*tgate_enable
  meas tran boot_charge integ i(vsense_bd) from=$&start to=$&finish

  * charge left on the unit at B
  meas tran boot_driven_end find v(bd_b) at=$&finish
  meas tran boot_float_on find v(bf_b) at=$&t_on
  meas tran boot_float_end find v(bf_b) at=$&finish
  meas tran tgate_driven_end find v(td_b) at=$&finish
  meas tran tgate_float_on find v(tf_b) at=$&t_on
  meas tran tgate_float_end find v(tf_b) at=$&finish
  let boot_track = 1000*(boot_driven_end - level_now)
  let boot_on = 1000*(boot_float_on - level_now)
  let boot_off = 1000*(boot_float_end - boot_float_on)
  let tgate_track = 1000*(tgate_driven_end - level_now)
  let tgate_on = 1000*(tgate_float_on - level_now)
  let tgate_off = 1000*(tgate_float_end - tgate_float_on)
  echo "level $&level_now V: bootstrapped $&boot_energy J, $&boot_charge C from A, track $&boot_track mV, on $&boot_on mV, off $&boot_off mV; transmission gate $&tgate_energy J, track $&tgate_track mV, on $&tgate_on mV, off $&tgate_off mV"

  * worst of each figure over its role's band, kept with its sign
  if 1e12*boot_energy gt boot_energy_pj
    let boot_energy_pj = 1e12*boot_energy
  end
  if 1e12*tgate_energy gt tgate_energy_pj
    let tgate_energy_pj = 1e12*tgate_energy
  end
  if abs(1e15*boot_charge) gt abs(boot_charge_fc)
    let boot_charge_fc = 1e15*boot_charge
  end
  if abs(boot_track) gt abs(boot_track_mv)
    let boot_track_mv = boot_track
  end
  if abs(tgate_track) gt abs(tgate_track_mv)
    let tgate_track_mv = tgate_track
  end
  let weak = level_now ge 0.45 - 1e-6 and level_now le 1.35 + 1e-6
  let sharing = level_now ge 0.675 - 1e-6 and level_now le 1.125 + 1e-6
  if weak
    if abs(boot_track) gt abs(boot_reference_mv)
      let boot_reference_mv = boot_track
    end
    if abs(tgate_track) gt abs(tgate_reference_mv)
      let tgate_reference_mv = tgate_track
    end
    if abs(boot_on) gt abs(boot_on_mv)
      let boot_on_mv = boot_on
    end
    if abs(boot_off) gt abs(boot_off_mv)
      let boot_off_mv = boot_off
    end
    if abs(tgate_on) gt abs(tgate_on_mv)
      let tgate_on_mv = tgate_on
    end
    if abs(tgate_off) gt abs(tgate_off_mv)
      let tgate_off_mv = tgate_off
    end
  end
  if sharing
    if abs(boot_on) gt abs(boot_sharing_on_mv)
      let boot_sharing_on_mv = boot_on
    end
    if abs(boot_off) gt abs(boot_sharing_off_mv)
      let boot_sharing_off_mv = boot_off
    end
    if abs(tgate_on) gt abs(tgate_sharing_on_mv)
      let tgate_sharing_on_mv = tgate_on
    end
    if abs(tgate_off) gt abs(tgate_sharing_off_mv)
      let tgate_sharing_off_mv = tgate_off
    end
  end

  * stress over the cycle, by device
  foreach device inv_p inv_n switch follow cboost charge ground top release start hold shield discharge
    meas tran peak max wave_$device from=$&start to=$&finish
    if peak gt stress_$device
      let stress_$device = peak
    end
    if peak gt boot_stress_v
      let boot_stress_v = peak
    end
    if weak and peak gt boot_stress_weak_v
      let boot_stress_weak_v = peak
    end
  end
  meas tran peak max oxide_switch from=$&start to=$&finish
  if peak gt boot_switch_vgs_v
    let boot_switch_vgs_v = peak
  end
  meas tran peak max tgate_spread from=$&start to=$&finish
  if peak gt tgate_stress_v
    let tgate_stress_v = peak
  end
  let k = k + 1
end

let boot_track_lsb = boot_track_mv/lsb_mv
let boot_reference_lsb = boot_reference_mv/lsb_mv
let boot_on_lsb = boot_on_mv/lsb_mv
let boot_off_lsb = boot_off_mv/lsb_mv
let tgate_track_lsb = tgate_track_mv/lsb_mv
let tgate_reference_lsb = tgate_reference_mv/lsb_mv
let tgate_on_lsb = tgate_on_mv/lsb_mv
let tgate_off_lsb = tgate_off_mv/lsb_mv
print boot_energy_pj tgate_energy_pj boot_charge_fc
print boot_track_mv boot_reference_mv boot_on_mv boot_off_mv boot_sharing_on_mv boot_sharing_off_mv
print tgate_track_mv tgate_reference_mv tgate_on_mv tgate_off_mv tgate_sharing_on_mv tgate_sharing_off_mv
print boot_track_lsb boot_reference_lsb boot_on_lsb boot_off_lsb
print tgate_track_lsb tgate_reference_lsb tgate_on_lsb tgate_off_lsb
print boot_stress_v boot_stress_weak_v boot_switch_vgs_v tgate_stress_v
foreach device inv_p inv_n switch follow cboost charge ground top release start hold shield discharge
  print stress_$device
end
.endc
