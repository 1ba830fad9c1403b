v {xschem version=3.4.7 file_version=1.2 * Written by tclsh bin/valdra bench from design/sizes.tcl. Do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} 0 0 0 0 {name=vsupply value="\{vdd\}"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 200 0 0 0 {name=vinp value="pulse(\{vmid\} \{vmid+vin/2\} \{tstep\} \{tedge\} \{tedge\} 1 2)"}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=vip}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 400 0 0 0 {name=vinm value="pulse(\{vmid\} \{vmid-vin/2\} \{tstep\} \{tedge\} \{tedge\} 1 2)"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=vim}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 600 0 0 0 {name=vsample value="pulse(\{vdd\} 0 \{ttrack-tedge/2\} \{tedge\} \{tedge\} \{tperiod-ttrack-tedge\} \{tperiod\})"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=sample}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 800 0 0 0 {name=vmid value="\{vmid\}"}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=0}
C {devices/capa.sym} 0 200 0 0 {name=cgndp value=\{cgnd\} m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l11 lab=vcp}
C {devices/lab_pin.sym} 0 230 0 0 {name=l12 lab=0}
C {devices/capa.sym} 200 200 0 0 {name=cgndm value=\{cgnd\} m=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 200 230 0 0 {name=l14 lab=0}
C {sampler.sym} 400 500 0 0 {name=xdut}
C {devices/lab_pin.sym} 400 440 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 400 560 0 0 {name=l16 lab=0}
C {devices/lab_pin.sym} 300 480 0 0 {name=l17 lab=vip}
C {devices/lab_pin.sym} 300 500 0 0 {name=l18 lab=vim}
C {devices/lab_pin.sym} 500 480 0 1 {name=l19 lab=vcp}
C {devices/lab_pin.sym} 500 500 0 1 {name=l20 lab=vcm}
C {devices/lab_pin.sym} 300 520 0 0 {name=l21 lab=sample}
C {dac_unit.sym} 800 500 0 0 {name=xc0}
C {devices/lab_pin.sym} 800 410 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 800 590 0 0 {name=l23 lab=0}
C {devices/lab_pin.sym} 900 450 0 1 {name=l24 lab=vcp}
C {devices/lab_pin.sym} 900 470 0 1 {name=l25 lab=vcm}
C {devices/lab_pin.sym} 700 450 0 0 {name=l26 lab=mid}
C {devices/lab_pin.sym} 700 470 0 0 {name=l27 lab=mid}
C {devices/lab_pin.sym} 900 490 0 1 {name=l28 lab=mid}
C {devices/lab_pin.sym} 900 510 0 1 {name=l29 lab=mid}
C {devices/lab_pin.sym} 900 530 0 1 {name=l30 lab=vcp}
C {devices/lab_pin.sym} 900 550 0 1 {name=l31 lab=vcm}
C {devices/lab_pin.sym} 700 490 0 0 {name=l32 lab=0}
C {devices/lab_pin.sym} 700 510 0 0 {name=l33 lab=0}
C {devices/lab_pin.sym} 700 530 0 0 {name=l34 lab=0}
C {devices/lab_pin.sym} 700 550 0 0 {name=l35 lab=0}
C {devices/code_shown.sym} 1600 0 0 0 {name=control only_toplevel=false value="* The first track after reset has almost no boost, so the input steps
* during the first hold and only the second track is measured.
* Each rail carries the whole core's capacitance to ground at step 1, which
* already holds C0's own unit. The bench adds that unit again, so the track
* reads slightly slow.
* A run fails when the boost is under 1.0 V in the last 10 ns of the
* measured track, because a sampler that never boosted could pass.
.options method=gear reltol=1e-4
.param vmid=0.9 vin=0.1 cgnd=185.3f
.param tperiod=480n ttrack=24.4n tedge=0.2n tstep=240n tboost=10n
.csparam tstart=\{tperiod-tedge/2\}
.csparam tread=\{tperiod+ttrack-tedge/2\}
.csparam tboost_from=\{tperiod+ttrack-tedge/2-tboost\}
.csparam cgnd=\{cgnd\}
.csparam boost_least=1.0

.control
set num_threads=1
let cgnd_ff = 1e15 * cgnd
print cgnd_ff

* Worst figures over the inputs
let error_mv = -1
let tau_ns = -1
let boost_v = 1e3
set error_input = none
set tau_input = none
set boost_input = none
let measured = 0

foreach input 0.1 0.4 0.8 -0.1 -0.4 -0.8
  alterparam vin = $input
  reset
  tran 0.1n $&tread $&tstart

  * Check that the transient reached the end of the track
  let reached = vecmax(time)
  if reached lt tread - 1p
    echo \\"Error: the transient ended at $&reached s, before the track's end\\"
    quit 1
  end
  let last = length(time) - 1
  let index = vector(length(time))

  * Error against the input as SAMPLE starts to fall
  let held = v(vcp) - v(vcm)
  let wanted = v(vip) - v(vim)
  let error = 1e3 * abs(held[last] - wanted[last])
  echo \\"input $input V: error $&error mV\\"
  if error gt error_mv
    let error_mv = error
    set error_input = $input
  end

  * Time constant from 10 % to 0.1 % of the step left, interpolated on the
  * logarithm of what is left
  let left = abs(held - wanted[last]) / abs(held[0] - wanted[last])
  foreach level 0.1 1e-3
    let after = vecmin(index + (left gt $level) * length(time))
    if after ge length(time) or after lt 1
      echo \\"Error: at input $input V the track never came within $level of the step\\"
      quit 1
    end
    let before = after - 1
    let crossing = time[before] + (time[after] - time[before]) * (ln(left[before]) - ln($level)) / (ln(left[before]) - ln(left[after]))
    if $level gt 0.01
      let early = crossing
    else
      let late = crossing
    end
  end
  let tau = 1e9 * (late - early) / ln(100)
  echo \\"input $input V: time constant $&tau ns\\"
  if tau gt tau_ns
    let tau_ns = tau
    set tau_input = $input
  end

  * Gate and input of each switch
  let gatemswitch_p = v(xdut.gate_p)
  let inputmswitch_p = v(vip)
  let gatemswitch_m = v(xdut.gate_m)
  let inputmswitch_m = v(vim)

  * Least boost of each switch over the end of the track
  let boosting = time ge tboost_from
  foreach device mswitch_p mswitch_m
    let boost = vecmin(gate$device - input$device + 1e3 * (1 - boosting))
    echo \\"input $input V: $device boost $&boost V\\"
    if boost lt boost_v
      let boost_v = boost
      set boost_input = $input
    end
    let measured = measured + 1
  end
  destroy all
end

* Every switch is measured at all six inputs
if measured ne 6 * 2
  echo \\"Error: $&measured switch runs measured, not 6 x 2\\"
  quit 1
end

print error_mv tau_ns boost_v
echo \\"largest error at input $error_input V, longest time constant at input $tau_input V, least boost at input $boost_input V\\"
if boost_v lt boost_least
  echo \\"Error: the boost is $&boost_v V, under $&boost_least V, so the sampler did not boost\\"
  quit 1
end
.endc"}
T {Sampler track of C0 on the rails, written by tclsh bin/valdra bench from design/sizes.tcl} 0 -200 0 0 0.6 0.6 {}
