* Comparator in fingers, drains and sources swapped as Magic writes them

.subckt comparator VDD VSS VIP VIM CLKC OUTP OUTM TRIMP[0]
+ TRIMN[0]
X0 clkb CLKC VDD VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X1 VSS CLKC clkb VSS sky130_fd_pr__nfet_01v8 ad=0.13 pd=1.53 as=0.07 ps=0.78 w=0.5 l=0.15
X2 tail clkb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X3 VDD clkb tail VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X4 xp VIP tail VDD sky130_fd_pr__pfet_01v8 ad=1.54 pd=11.28 as=1.54 ps=11.28 w=11 l=0.15
X5 tail VIP xp VDD sky130_fd_pr__pfet_01v8 ad=1.54 pd=11.28 as=1.54 ps=11.28 w=11 l=0.15
X6 tail VIM xm VDD sky130_fd_pr__pfet_01v8 ad=1.54 pd=11.28 as=1.54 ps=11.28 w=11 l=0.15
X7 xm VIM tail VDD sky130_fd_pr__pfet_01v8 ad=1.54 pd=11.28 as=1.54 ps=11.28 w=11 l=0.15
X8 xp lm lp VDD sky130_fd_pr__pfet_01v8 ad=1.06 pd=8.53 as=0.56 ps=4.28 w=4 l=0.15
X9 lm lp xm VDD sky130_fd_pr__pfet_01v8 ad=1.06 pd=8.53 as=0.56 ps=4.28 w=4 l=0.15
X10 VSS lm lp VSS sky130_fd_pr__nfet_01v8 ad=0.26 pd=2.53 as=0.26 ps=2.53 w=1 l=0.15
X11 lm lp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.26 pd=2.53 as=0.26 ps=2.53 w=1 l=0.15
X12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.37 as=0 ps=0 w=0.42 l=0.15
X13 tail_dummy VIP tail_dummy VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15
Cw0 xm xp 8.0855e-16
Cw1 tail xp 1.2e-15
.ends comparator
