* Behavioural stand-in of the comparator

* The test header sets standin_offset (V) and standin_delay_pos and
* standin_delay_neg, the clock-to-output delays of a high and a low decision.
.subckt comparator VDD VSS VIP VIM CLKC OUTP OUTM TRIMP[4] TRIMP[3] TRIMP[2] TRIMP[1] TRIMP[0] TRIMN[4] TRIMN[3] TRIMN[2] TRIMN[1] TRIMN[0]

* delay the clock once for each decision
eclock clock VSS CLKC VSS 1
tpos clock VSS clockpos VSS z0=50 td={standin_delay_pos}
rpos clockpos VSS 50
tneg clock VSS clockneg VSS z0=50 td={standin_delay_neg}
rneg clockneg VSS 50

* decide on the input beyond the offset
bdecide decide VSS v = u(v(VIP, VIM) - standin_offset)
boutp OUTP VSS v = v(VDD, VSS) - (1 - v(decide, VSS)) * v(clockneg, VSS)
boutm OUTM VSS v = v(VDD, VSS) - v(decide, VSS) * v(clockpos, VSS)
.ends comparator
