* Comparator netlist with damaged lines

.subckt comparator VDD VSS VIP VIM CLKC OUTP OUTM TRIMP[4] TRIMP[3] TRIMP[2] TRIMP[1] TRIMP[0] TRIMN[4] TRIMN[3] TRIMN[2] TRIMN[1] TRIMN[0]
XMIP xp VIP tail VSS sky130_fd_pr__nfet_01v8 w=32.0 l=
XMIM xm VIM tail sky130_fd_pr__nfet_01v8 w=32.0 l=0.15
bdecide decide VSS v = u(v(VIP) - * v(VIM)
boutp OUTP VSS v = v(VDD, VSS) - v(decide
.ends comparator
