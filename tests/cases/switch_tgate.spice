* Transmission gate of the smallest switch candidate

.subckt tgate A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends tgate
