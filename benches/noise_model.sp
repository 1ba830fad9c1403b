* Comparator noise at the mid-integration bias, written by tclsh bin/valdra bench from design/process.tcl and design/sizes.tcl. Do not edit.
* The clock is held in evaluate and both integration nets at xbias, their
* mean voltage at mid-integration in the decision transient, which
* valdra noise-model sets. The differential current through the holding
* sources is i(vholdp) - i(vholdm), so .noise refers it to the input
* through the pair's transconductance. valdra noise-model computes the
* model from the channel noise factor of the run's corner, so this deck
* carries no coefficient.
* The frequency is the one at which valdra characterise measured gamma,
* because the nfet's flicker noise still counts there.
.param input_common=0.9 frequency=1e8
.csparam frequency={frequency}

vsupply vdd 0 {vdd}
vclock clkc 0 {vdd}
vcommon common 0 {input_common}
vdiff diff 0 dc 0 ac 1
eip vip common diff 0 0.5
eim vim common diff 0 -0.5
vholdp xp 0 {xbias}
vholdm xm 0 {xbias}
hholdp out held vholdp 1
hholdm held 0 vholdm -1
xdut vdd 0 vip vim clkc outp outm 0 0 0 0 0 0 0 0 0 0 xp xm comparator_probed

.control
op
let pair_current = i(v.xdut.vtail_sense)
print pair_current
ac lin 1 $&frequency $&frequency
let transfer = mag(v(out))
print transfer
noise v(out) vdiff lin 1 $&frequency $&frequency
let density = inoise_spectrum * inoise_spectrum
print density
.endc
