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
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=level}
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
C {devices/vsource.sym} 0 200 0 0 {name=vsample value="pulse(1 0 \{tclock-1n-5p\} 10p 10p \{topen\} \{tperiod\})"}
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
C {devices/isource.sym} 600 400 0 0 {name=iinjectp value="pulse(0 \{qinj/tinject\} \{tclock-1n\} 10p 10p \{tinject-10p\} \{tperiod\})"}
C {devices/lab_pin.sym} 600 370 0 0 {name=l31 lab=0}
C {devices/lab_pin.sym} 600 430 0 0 {name=l32 lab=vcp}
C {devices/isource.sym} 800 400 0 0 {name=iinjectm value="pulse(0 \{qinj/tinject\} \{tclock-1n\} 10p 10p \{tinject-10p\} \{tperiod\})"}
C {devices/lab_pin.sym} 800 370 0 0 {name=l33 lab=0}
C {devices/lab_pin.sym} 800 430 0 0 {name=l34 lab=vcm}
C {devices/vsource.sym} 0 700 0 0 {name=vclock value="pulse(0 \{vdd\} \{tclock\} \{tedge\} \{tedge\} \{thigh\} \{tperiod\})"}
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
C {devices/code_shown.sym} 1400 0 0 0 {name=control only_toplevel=false value="* tclsh bin/valdra noise runs this deck with the comparator's noise sources
* put into its subcircuit, and replaces the include of levels.spice with the
* number of cycles and the source vlevel, which steps the input through the
* levels once a cycle while the rails track.
* Every cycle starts with CLKC low, when the rails are sampled again and the
* comparator resets, and ends 5 ns into the evaluation, where the decision
* is read. The reset lasts 5.8 ns because at ss 125 C the extracted cell
* kept 27 uV of the decision before after 4.8 ns and 3 uV after 5.8 ns.
* The sources are scaled by noise, 0 for the trip search. Their hold of
* 60 ps is under a tenth of the extracted cell's 0.71 ns integration at
* ff -40 C, which valdra noise checks.
.param vmid=0.9 cgnd=25f cdiff=600f qinj=0.5f
.param tclock=6.5n tperiod=11.5n tedge=0.2n tinject=0.1n cload=5f
.param thigh=\{tperiod-tclock+0.5n-tedge\} topen=\{tperiod-tclock+1.8n-5p\}
.param noise=0 tsnoise=60p tgrid=0.5n
.csparam supply=\{vdd\}
.csparam tperiod=\{tperiod\}
.csparam tsnoise=\{tsnoise\}
.csparam tgrid=\{tgrid\}
.model sampler sw vt=0.5 vh=0 ron=10 roff=1e15
.include levels.spice

.control
set num_threads=1
let vhalf = supply / 2

* The range is shifted by 10 uV so that no step lands exactly on the trip
* point of a symmetric comparator, where the latch would stay balanced.
let low = -29.99m
let high = 30.01m
let lowmoved = 0
let highmoved = 0

* bisect for the trip point without noise, on the first cycle
let step = 0
while step lt 14
  let input = (low + high) / 2
  alter vdiff dc = $&input
  tran 20p $&tperiod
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
  destroy all
end
if lowmoved eq 0 or highmoved eq 0
  echo \\"Error: the trip point lies outside the search range\\"
  quit 1
end
let trip = (low + high) / 2
let trip_uv = 1e6 * trip
print trip_uv
set trip = \\"$&trip\\"

* decide every cycle with the sources on
alterparam noise = 1
reset
alter vdiff dc = $trip
let tstop = (cycles + 1) * tperiod
tran $&tgrid $&tstop
linearize v(outp) v(outm)
set wr_singlescale
set wr_vecnames
wrdata decisions.txt v(outp) v(outm)
echo \\"wrote decisions.txt\\"
.endc"}
T {Comparator input-referred noise from decision counts, written by tclsh bin/valdra bench from design/sizes.tcl} 0 -200 0 0 0.6 0.6 {}
