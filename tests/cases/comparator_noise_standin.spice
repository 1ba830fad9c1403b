* Behavioural stand-in of the comparator for the static noise bench

.subckt comparator VDD VSS VIP VIM CLKC OUTP OUTM TRIMP[4] TRIMP[3] TRIMP[2] TRIMP[1] TRIMP[0] TRIMN[4] TRIMN[3] TRIMN[2] TRIMN[1] TRIMN[0]

* Tests rewrite this line: the transconductance of each side (S) and its
* current (A) at 0.9 V, the resistor whose noise each side carries (Ohm), and
* the fraction by which the pair draws more in a transient than at DC
.param standin_gm=1m standin_current=100u standin_resistor=1k standin_gap=0

* Buffered clock and a wide tail switch, which keeps tail near VSS
bclk clk VSS v = v(CLKC, VSS)
xtail tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15

* Each side is a noiseless current into tail that follows its input, on
* while the clock is high and tail is down. The time term is zero at DC,
* where ngspice's u(0) would give half.
bpairp xp tail i = v(CLKC, VSS) / v(VDD, VSS) * 0.5 * (1 + tanh((0.8 - v(tail, VSS)) / 0.05)) * (standin_current + standin_gm * (v(VIP, VSS) - 0.9)) * (1 + standin_gap * u(time - 1p))
bpairm xm tail i = v(CLKC, VSS) / v(VDD, VSS) * 0.5 * (1 + tanh((0.8 - v(tail, VSS)) / 0.05)) * (standin_current + standin_gm * (v(VIM, VSS) - 0.9)) * (1 + standin_gap * u(time - 1p))

* Each side's noise is the open-circuit noise of its resistor times gm, so
* the input-referred density is 2 x 4kTR
rnoisep noisep VSS {standin_resistor}
rnoisem noisem VSS {standin_resistor}
gnoisep xp tail noisep VSS {standin_gm}
gnoisem xm tail noisem VSS {standin_gm}

* Integration nets, reset to VDD while the clock is low
cxp xp VSS 50f
cxm xm VSS 50f
bresetp xp VDD i = v(xp, VDD) * (1 - v(CLKC, VSS) / v(VDD, VSS)) / 1k
bresetm xm VDD i = v(xm, VDD) * (1 - v(CLKC, VSS) / v(VDD, VSS)) / 1k

* The output across from each integration net falls once that net drops
* below 0.4 V, so OUTM falls when VIP wins
boutp OUTP VSS v = v(VDD, VSS) / (1 + exp((0.4 - v(xm, VSS)) / 0.02))
boutm OUTM VSS v = v(VDD, VSS) / (1 + exp((0.4 - v(xp, VSS)) / 0.02))
.ends comparator
