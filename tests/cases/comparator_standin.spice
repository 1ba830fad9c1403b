* Behavioural stand-in of the comparator

.subckt comparator VDD VSS VIP VIM CLKC OUTP OUTM TRIMP[4] TRIMP[3] TRIMP[2] TRIMP[1] TRIMP[0] TRIMN[4] TRIMN[3] TRIMN[2] TRIMN[1] TRIMN[0]

* Tests rewrite this line: offset (V), clock-to-output delay of a high and of
* a low decision, the charge left on the rails after each, the charge drawn
* from the supply in each evaluate phase, and the outputs' level at time zero
* as a fraction of the supply, from which they rise in 0.5 ns
.param standin_offset=0 standin_delay_pos=2n standin_delay_neg=2n standin_kick_high=0 standin_kick_low=0 standin_charge=0 standin_window=30n standin_start=1

* delay the clock once for each decision
* The delay lines are lossless LTRA lines, because with a T line ngspice 45
* reads freed memory in the transient after one that a stop condition ended
* at its first point, and has crashed there.
eclock clock VSS CLKC VSS 1
opos clock VSS clockpos VSS linepos
.model linepos ltra r=0 g=0 l={50*standin_delay_pos} c={standin_delay_pos/50} len=1
rpos clockpos VSS 50
oneg clock VSS clockneg VSS lineneg
.model lineneg ltra r=0 g=0 l={50*standin_delay_neg} c={standin_delay_neg/50} len=1
rneg clockneg VSS 50

* decide on the input beyond the offset, held from the clock edge
bdecide decide VSS v = u(v(VIP, VIM) - standin_offset)
bclockb clockb VSS v = v(VDD, VSS) - v(CLKC, VSS)
shold decide held clockb VSS holdswitch
chold held VSS 1p
.model holdswitch sw vt={0.5 * 1.8} vh=0 ron=1 roff=1e15
vstart start VSS pwl(0 {standin_start} 0.5n 1)
boutp OUTP VSS v = v(start, VSS) * (v(VDD, VSS) - (1 - v(held, VSS)) * v(clockneg, VSS))
boutm OUTM VSS v = v(start, VSS) * (v(VDD, VSS) - v(held, VSS) * v(clockpos, VSS))

* Spread the charge left on the rails over the evaluate phase, half into
* each rail with opposite signs, so that it does not move the held decision
bkickp VSS VIP i = v(CLKC, VSS) / v(VDD, VSS) * (v(held, VSS) * standin_kick_high + (1 - v(held, VSS)) * standin_kick_low) / (2 * standin_window)
bkickm VIM VSS i = v(CLKC, VSS) / v(VDD, VSS) * (v(held, VSS) * standin_kick_high + (1 - v(held, VSS)) * standin_kick_low) / (2 * standin_window)

* draw the supply charge over the evaluate phase
bsupply VDD VSS i = v(CLKC, VSS) / v(VDD, VSS) * standin_charge / standin_window
.ends comparator
