* Behavioural stand-in of the comparator for the static noise bench

.subckt comparator VDD VSS VIP VIM CLKC OUTP OUTM TRIMP[4] TRIMP[3] TRIMP[2] TRIMP[1] TRIMP[0] TRIMN[4] TRIMN[3] TRIMN[2] TRIMN[1] TRIMN[0]

* Tests rewrite this line: the transconductance of each side (S) and its
* current (A) at 0.9 V, the resistor whose noise each side carries (Ohm), and
* the fraction by which the pair draws more in a transient than at DC
.param standin_gm=1m standin_current=100u standin_resistor=1k standin_gap=0

* Clock inverse and a wide tail switch, which keeps tail near VDD
bclkb clkb VSS v = v(VDD, VSS) - v(CLKC, VSS)
xtail tail clkb VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15

* Each side is a noiseless current from tail that follows its input, on
* while the clock is high and tail is up. The time term is zero at DC,
* where ngspice's u(0) would give half.
bpairp tail xp i = v(CLKC, VSS) / v(VDD, VSS) * 0.5 * (1 + tanh((v(tail, VSS) - 1.0) / 0.05)) * (standin_current - standin_gm * (v(VIP, VSS) - 0.9)) * (1 + standin_gap * u(time - 1p))
bpairm tail xm i = v(CLKC, VSS) / v(VDD, VSS) * 0.5 * (1 + tanh((v(tail, VSS) - 1.0) / 0.05)) * (standin_current - standin_gm * (v(VIM, VSS) - 0.9)) * (1 + standin_gap * u(time - 1p))

* Each side's noise is the open-circuit noise of its resistor times gm, so
* the input-referred density is 2 x 4kTR
rnoisep noisep VSS {standin_resistor}
rnoisem noisem VSS {standin_resistor}
gnoisep tail xp noisep VSS {standin_gm}
gnoisem tail xm noisem VSS {standin_gm}

* Integration nets, reset while the clock is low
cxp xp VSS 50f
cxm xm VSS 50f
bresetp xp VSS i = v(xp, VSS) * (1 - v(CLKC, VSS) / v(VDD, VSS)) / 1k
bresetm xm VSS i = v(xm, VSS) * (1 - v(CLKC, VSS) / v(VDD, VSS)) / 1k

* Each output falls once its integration net passes 1.4 V
boutp OUTP VSS v = v(VDD, VSS) / (1 + exp((v(xp, VSS) - 1.4) / 0.02))
boutm OUTM VSS v = v(VDD, VSS) / (1 + exp((v(xm, VSS) - 1.4) / 0.02))
.ends comparator
