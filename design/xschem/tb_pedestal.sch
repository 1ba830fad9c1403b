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
C {devices/code_shown.sym} 1600 0 0 0 {name=control only_toplevel=false value="* C0 is read 10 ns after the measured SAMPLE falls. Each input and its
* pedestal go to pedestal.txt in the run folder, where tclsh bin/valdra
* pedestal fits the endpoint line.
.options method=gear reltol=1e-4
.param vmid=0.9 vin=0 vref=0.9 cunit=75f cgnd=185.3f
.param k1=\{cgnd/(2*cunit)\} fs=\{2*vref/(1+k1)\}
.param tperiod=480n ttrack=24.4n tedge=0.2n tstep=240n tsettle=10n
.csparam tstart=\{tperiod-tedge/2\}
.csparam tread=\{tperiod+ttrack+tsettle\}
.csparam cgnd=\{cgnd\}
.csparam k1=\{k1\}
.csparam fs=\{fs\}

.control
set num_threads=1
let cgnd_ff = 1e15 * cgnd
let fs_v = fs
print cgnd_ff k1 fs_v
echo \\"* Written by the pedestal deck: input and pedestal in V\\" > pedestal.txt

foreach fraction -1 -0.5 0 0.5 1
  let input = $fraction * fs
  alterparam vin = $&input
  reset
  tran 0.1n $&tread $&tstart

  * Check that the transient reached the reading
  let reached = vecmax(time)
  if reached lt tread - 1p
    echo \\"Error: the transient ended at $&reached s, before the reading\\"
    quit 1
  end

  * Differential left on C0 less the input's
  let last = length(time) - 1
  let pedestal = v(vcp)[last] - v(vcm)[last] - v(vip)[last] + v(vim)[last]
  let shown = 1e3 * pedestal
  echo \\"input $&input V: pedestal $&shown mV\\"
  echo \\"$&input $&pedestal\\" >> pedestal.txt
  destroy all
end
.endc"}
T {Sampler pedestal on C0 over the full scale, written by tclsh bin/valdra bench from design/sizes.tcl} 0 -200 0 0 0.6 0.6 {}
