* Behavioural stand-in of the comparator with input noise

.subckt comparator VDD VSS VIP VIM CLKC OUTP OUTM TRIMP[4] TRIMP[3] TRIMP[2] TRIMP[1] TRIMP[0] TRIMN[4] TRIMN[3] TRIMN[2] TRIMN[1] TRIMN[0]

* Tests rewrite this line: offset (V), rms input noise at the decision (V),
* how long each noise value is held, and the clock-to-output delay
.param standin_offset=0 standin_sigma=0.5m standin_hold=1n standin_delay=1n

* Gaussian input noise, scaled by the bench's noise parameter, which is 0
* while it searches for the trip point
vnoise noise VSS dc 0 trrandom(2 {standin_hold} 0 {noise*standin_sigma} 0)

* delay the clock for the outputs
* The delay line is a lossless LTRA line, because with a T line ngspice 45
* reads freed memory in the transient after one that a stop condition ended
* at its first point, and has crashed there.
eclock clock VSS CLKC VSS 1
odelay clock VSS clockdelayed VSS line
.model line ltra r=0 g=0 l={50*standin_delay} c={standin_delay/50} len=1
rdelay clockdelayed VSS 50

* decide on the noisy input beyond the offset, held from the clock edge
bdecide decide VSS v = u(v(VIP, VIM) + v(noise, VSS) - standin_offset)
bclockb clockb VSS v = v(VDD, VSS) - v(CLKC, VSS)
shold decide held clockb VSS holdswitch
chold held VSS 1p
.model holdswitch sw vt={0.5 * 1.8} vh=0 ron=1 roff=1e15
boutp OUTP VSS v = v(VDD, VSS) - (1 - v(held, VSS)) * v(clockdelayed, VSS)
boutm OUTM VSS v = v(VDD, VSS) - v(held, VSS) * v(clockdelayed, VSS)
.ends comparator
