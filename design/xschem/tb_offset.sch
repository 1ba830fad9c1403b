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
C {devices/vsource.sym} 200 0 0 0 {name=vmid value="\{vmid\}"}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 400 0 0 0 {name=vdiff value="0"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=diff}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=0}
C {devices/vcvs.sym} 600 0 0 0 {name=esourcep value=0.5}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=sourcep}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=mid}
C {devices/lab_pin.sym} 560 -20 0 0 {name=l9 lab=diff}
C {devices/lab_pin.sym} 560 20 0 0 {name=l10 lab=0}
C {devices/vcvs.sym} 800 0 0 0 {name=esourcem value=-0.5}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l11 lab=sourcem}
C {devices/lab_pin.sym} 800 30 0 0 {name=l12 lab=mid}
C {devices/lab_pin.sym} 760 -20 0 0 {name=l13 lab=diff}
C {devices/lab_pin.sym} 760 20 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 0 200 0 0 {name=vsample value="pulse(1 0 \{tclock-1n-5p\} 10p 10p 1 2)"}
C {devices/lab_pin.sym} 0 170 0 0 {name=l15 lab=sample}
C {devices/lab_pin.sym} 0 230 0 0 {name=l16 lab=0}
C {devices/switch_ngspice.sym} 200 200 0 0 {name=ssamplep model=sampler}
C {devices/lab_pin.sym} 200 170 0 0 {name=l17 lab=sourcep}
C {devices/lab_pin.sym} 200 230 0 0 {name=l18 lab=vcp}
C {devices/lab_pin.sym} 160 200 0 0 {name=l19 lab=sample}
C {devices/lab_pin.sym} 160 220 0 0 {name=l20 lab=0}
C {devices/switch_ngspice.sym} 400 200 0 0 {name=ssamplem model=sampler}
C {devices/lab_pin.sym} 400 170 0 0 {name=l21 lab=sourcem}
C {devices/lab_pin.sym} 400 230 0 0 {name=l22 lab=vcm}
C {devices/lab_pin.sym} 360 200 0 0 {name=l23 lab=sample}
C {devices/lab_pin.sym} 360 220 0 0 {name=l24 lab=0}
C {devices/capa.sym} 0 400 0 0 {name=cgndp value=\{cgnd\} m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l25 lab=vcp}
C {devices/lab_pin.sym} 0 430 0 0 {name=l26 lab=0}
C {devices/capa.sym} 200 400 0 0 {name=cgndm value=\{cgnd\} m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l27 lab=vcm}
C {devices/lab_pin.sym} 200 430 0 0 {name=l28 lab=0}
C {devices/capa.sym} 400 400 0 0 {name=crails value=\{cdiff\} m=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l29 lab=vcp}
C {devices/lab_pin.sym} 400 430 0 0 {name=l30 lab=vcm}
C {devices/isource.sym} 600 400 0 0 {name=iinjectp value="pulse(0 \{qinj/tinject\} \{tclock-1n\} 10p 10p \{tinject-10p\} 1)"}
C {devices/lab_pin.sym} 600 370 0 0 {name=l31 lab=0}
C {devices/lab_pin.sym} 600 430 0 0 {name=l32 lab=vcp}
C {devices/isource.sym} 800 400 0 0 {name=iinjectm value="pulse(0 \{qinj/tinject\} \{tclock-1n\} 10p 10p \{tinject-10p\} 1)"}
C {devices/lab_pin.sym} 800 370 0 0 {name=l33 lab=0}
C {devices/lab_pin.sym} 800 430 0 0 {name=l34 lab=vcm}
C {devices/vsource.sym} 0 700 0 0 {name=vclock value="pulse(0 \{vdd\} \{tclock\} \{tedge\} \{tedge\} 1 2)"}
C {devices/lab_pin.sym} 0 670 0 0 {name=l35 lab=clkc}
C {devices/lab_pin.sym} 0 730 0 0 {name=l36 lab=0}
C {comparator.sym} 400 700 0 0 {name=xdut}
C {devices/lab_pin.sym} 400 620 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 400 780 0 0 {name=l38 lab=0}
C {devices/lab_pin.sym} 300 660 0 0 {name=l39 lab=vcp}
C {devices/lab_pin.sym} 300 680 0 0 {name=l40 lab=vcm}
C {devices/lab_pin.sym} 300 700 0 0 {name=l41 lab=clkc}
C {devices/lab_pin.sym} 500 680 0 1 {name=l42 lab=outp}
C {devices/lab_pin.sym} 500 720 0 1 {name=l43 lab=outm}
C {devices/lab_pin.sym} 300 720 0 0 {name=l44 lab=0,0,0,0,0}
C {devices/lab_pin.sym} 300 740 0 0 {name=l45 lab=0,0,0,0,0}
C {devices/capa.sym} 800 700 0 0 {name=cloadp value=\{cload\} m=1}
C {devices/lab_pin.sym} 800 670 0 0 {name=l46 lab=outp}
C {devices/lab_pin.sym} 800 730 0 0 {name=l47 lab=0}
C {devices/capa.sym} 1000 700 0 0 {name=cloadm value=\{cload\} m=1}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l48 lab=outm}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l49 lab=0}
C {devices/code_shown.sym} 1400 0 0 0 {name=control only_toplevel=false value="* The rail capacitance to ground and the injected charge are estimates until
* the whole core is extracted. cgnd counts only what lies outside the
* comparator, whose input capacitance is in its own netlist.
* cdiff is the input capacitor alone, as in the first step, where kickback
* moves the rails most.
.param vmid=0.9 cgnd=25f cdiff=75f qinj=0.5f
.param tclock=2n tedge=0.2n twindow=30n tinject=0.1n cload=5f
.csparam supply=\{vdd\}
.csparam tstop=\{tclock+twindow\}
.csparam tclockedge=\{tclock+tedge/2\}
.csparam cgnd=\{cgnd\}
.model sampler sw vt=0.5 vh=0 ron=10 roff=1e15

.control
set num_threads=1
let cgnd_ff = 1e15 * cgnd
print cgnd_ff

* End each transient once an output has fallen, so that the converter's
* whole evaluate phase is the window but a fast decision costs no more
let vstop = 0.2 * supply
stop when v(outp) < $&vstop
stop when v(outm) < $&vstop

* The range is shifted by 10 uV so that no step lands exactly on the trip
* point of a symmetric comparator, where the latch would stay balanced.
let low = -29.99m
let high = 30.01m
let vhalf = supply / 2

* bisect on the differential input
* Steps are held to 10 ps, because 20 ps moved the trip point of some
* mismatch samples by up to 0.07 mV.
let lowmoved = 0
let highmoved = 0
let step = 0
while step lt 12
  let input = (low + high) / 2
  alter vdiff dc = $&input
  tran 10p $&tstop

  * Rerun without the stop conditions a transient that ended before the
  * clock edge, because ngspice has ended some on their first point
  let swing = 0
  let reached = vecmax(time)
  if reached le tclockedge
    echo \\"transient ended at $&reached s, before the clock edge, at $&input V: run again without stopping\\"
    destroy all
    delete all
    tran 10p $&tstop
    let reached = vecmax(time)
    stop when v(outp) < $&vstop
    stop when v(outm) < $&vstop
    if reached le tclockedge
      echo \\"Error: the transient ended at $&reached s, before the clock edge, at $&input V\\"
      quit 1
    end
  end
  let swing = v(outp)[length(time) - 1] - v(outm)[length(time) - 1]
  if abs(swing) lt vhalf
    echo \\"Error: the comparator did not decide at $&input V\\"
    quit 1
  end
  if swing gt 0
    let high = input
    let highmoved = 1
  else
    let low = input
    let lowmoved = 1
  end
  let step = step + 1
  echo \\"bisection step $&step at $&input V, swing $&swing V\\"
  destroy all
end
if lowmoved eq 0 or highmoved eq 0
  echo \\"Error: the trip point lies outside the search range\\"
  quit 1
end

let vos_mv = 1000 * (low + high) / 2
print vos_mv
.endc"}
T {Comparator input-referred offset, written by tclsh bin/valdra bench from design/sizes.tcl} 0 -200 0 0 0.6 0.6 {}
