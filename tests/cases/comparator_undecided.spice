* Comparator stand-in that never decides

.subckt comparator VDD VSS VIP VIM CLKC OUTP OUTM TRIMP[4] TRIMP[3] TRIMP[2] TRIMP[1] TRIMP[0] TRIMN[4] TRIMN[3] TRIMN[2] TRIMN[1] TRIMN[0]
cinp VIP VSS 10f
cinm VIM VSS 10f
rclock CLKC VSS 1meg
boutp OUTP VSS v = v(VDD, VSS)
boutm OUTM VSS v = v(VDD, VSS)
.ends comparator
