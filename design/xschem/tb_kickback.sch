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
C {devices/vsource.sym} 0 700 0 0 {name=vclock value="pulse(0 \{vdd\} \{tclock\} \{tedge\} \{tedge\} \{thigh-tedge\} 1)"}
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
* The rails float from 1 ns before the clock edge through one evaluate phase
* and the reset phase that follows, as between two steps of a conversion.
.param vmid=0.9 cgnd=25f cdiff=75f qinj=0.5f
.param tclock=2n tedge=0.2n thigh=30n tlow=30n tinject=0.1n cload=5f
.param lsb=6.25m
.csparam supply=\{vdd\}
.csparam tbefore=\{tclock\}
.csparam tafter=\{tclock+thigh+tlow\}
.csparam twindow=\{tclock+thigh\}
.csparam tclockedge=\{tclock+tedge/2\}
.csparam cgnd=\{cgnd\}
.csparam lsb=\{lsb\}
.model sampler sw vt=0.5 vh=0 ron=10 roff=1e15

.control
set num_threads=1
let cgnd_ff = 1e15 * cgnd
print cgnd_ff
let vhalf = supply / 2

* find the trip point to 0.25 mV with the evaluate phase alone
let vstop = 0.2 * supply
stop when v(outp) < $&vstop
stop when v(outm) < $&vstop
let low = -29.99m
let high = 30.01m
let step = 0
while step lt 8
  let input = (low + high) / 2
  alter vdiff dc = $&input
  tran 20p $&twindow

  * Rerun without the stop conditions a transient that ended before the
  * clock edge, because ngspice has ended some on their first point
  let swing = 0
  let reached = vecmax(time)
  if reached le tclockedge
    echo \\"transient ended at $&reached s, before the clock edge, at $&input V: run again without stopping\\"
    destroy all
    delete all
    tran 20p $&twindow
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
  else
    let low = input
  end
  let step = step + 1
  destroy all
end
let trip = (low + high) / 2
let trip_mv = 1000 * trip
print trip_mv
delete all

* Run steps 1 and 8, with one and eight unit capacitors between the rails.
* A rail error at step i counts i times at the converter input.
let worst = 0
foreach units 1 8
  let cdiff = $units * 75e-15
  alter crails c = $&cdiff
  foreach overdrive 1m -1m 10m -10m
    let input = trip + $overdrive
    alter vdiff dc = $&input
    tran 20p $&tafter
    let reached = vecmax(time)
    if reached lt tafter * 0.999
      echo \\"Error: the transient ended at $&reached s, short of the reset phase's end\\"
      quit 1
    end

    * check that the comparator decided the input's side in the evaluate phase
    let index = vector(length(time))
    let evaluate = (time lt twindow)
    let last = vecmax(index * evaluate)
    let swing = v(outp)[last] - v(outm)[last]
    if abs(swing) lt vhalf or swing * $overdrive lt 0
      echo \\"Error: no decision of the input's sign at $&input V, step $units\\"
      quit 1
    end

    * take the rails' difference at the edge and at the end of the reset
    let before = vecmax(index * (time le tbefore))
    let after = length(time) - 1
    let residue = (v(vcp)[after] - v(vcm)[after]) - (v(vcp)[before] - v(vcm)[before])
    let residue_uv = 1e6 * residue
    let referred = $units * abs(residue) / lsb
    echo \\"step $units input $&input V residue $&residue_uv uV, $&referred LSB at the input\\"
    if referred gt worst
      let worst = referred
    end
    destroy all
  end
end

let residue_lsb = worst
print residue_lsb
.endc"}
T {Comparator kickback left on the floating rails, written by tclsh bin/valdra bench from design/sizes.tcl} 0 -200 0 0 0.6 0.6 {}
