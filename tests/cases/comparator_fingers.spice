* Comparator in fingers, drains and sources swapped as Magic writes them

.subckt comparator VDD VSS VIP VIM CLKC OUTP OUTM TRIMP[0]
+ TRIMN[0]
X0 clkb CLKC VDD VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X1 VSS CLKC clkb VSS sky130_fd_pr__nfet_01v8 ad=0.13 pd=1.53 as=0.07 ps=0.78 w=1 l=0.15
X2 tail clk VSS VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X3 VSS clk tail VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X4 xp VIP tail VSS sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=0.15
X5 tail VIP xp VSS sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=0.15
X6 tail VIM xm VSS sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=0.15
X7 xm VIM tail VSS sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=0.15
X8 xp lm lp VSS sky130_fd_pr__nfet_01v8 ad=0.53 pd=4.53 as=0.28 ps=2.28 w=2 l=0.15
X9 lm lp xm VSS sky130_fd_pr__nfet_01v8 ad=0.53 pd=4.53 as=0.28 ps=2.28 w=2 l=0.15
X10 VDD lm lp VDD sky130_fd_pr__pfet_01v8 ad=0.53 pd=4.53 as=0.53 ps=4.53 w=4 l=0.15
X11 lm lp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.53 pd=4.53 as=0.53 ps=4.53 w=4 l=0.15
X12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.37 as=0 ps=0 w=0.42 l=0.15
X13 tail_dummy VIP tail_dummy VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
X14 VDD clkb clk VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X15 clk clkb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.13 pd=1.53 as=0.07 ps=0.78 w=1 l=0.15
X16 xp clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X17 VDD clk xm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw0 xm xp 8.0855e-16
Cw1 tail xp 1.2e-15
.ends comparator
