* Comparator stand-in that decides a fixed sequence

.subckt comparator VDD VSS VIP VIM CLKC OUTP OUTM TRIMP[4] TRIMP[3] TRIMP[2] TRIMP[1] TRIMP[0] TRIMN[4] TRIMN[3] TRIMN[2] TRIMN[1] TRIMN[0]

* Tests rewrite this line: the decisions of eight evaluate phases in order
* (1 for high, OUTM falls), and the delay from CLKC rising to the output fall
.param standin_decisions=11010000 standin_delay=2n

cinp VIP VSS 10f
cinm VIM VSS 10f

* Count the evaluate phases. The master takes the count plus one while CLKC
* is low, and the count takes over the master while CLKC is high, so the
* count is k from the k-th rising edge until the next one.
bclockb clockb VSS v = v(VDD, VSS) - v(CLKC, VSS)
bnext next VSS v = v(count, VSS) + 1
snext next master clockb VSS holdswitch
cmaster master VSS 1p
bcopy copy VSS v = v(master, VSS)
scount copy count CLKC VSS holdswitch
ccount count VSS 1p
rcount count VSS 1g
.model holdswitch sw vt=0.9 vh=0 ron=1 roff=1e15

* pick digit k of the sequence
bdecide decide VSS v = floor(standin_decisions / pow(10, 8 - floor(v(count, VSS) + 0.5)))
+ - 10 * floor(standin_decisions / pow(10, 9 - floor(v(count, VSS) + 0.5)))

* delay the clock for the decision, and reset with CLKC
* The delay line is a lossless LTRA line, because with a T line ngspice 45
* reads freed memory in the transient after one that a stop condition ended
* at its first point, and has crashed there.
eclock clock VSS CLKC VSS 1
odelay clock VSS delayed VSS line
.model line ltra r=0 g=0 l={50*standin_delay} c={standin_delay/50} len=1
rdelay delayed VSS 50
boutp OUTP VSS v = v(VDD, VSS) - (1 - v(decide, VSS)) * min(v(delayed, VSS), v(CLKC, VSS))
boutm OUTM VSS v = v(VDD, VSS) - v(decide, VSS) * min(v(delayed, VSS), v(CLKC, VSS))
.ends comparator
