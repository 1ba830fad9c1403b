* Bootstrapped switch netlist with damaged lines
.subckt bootstrap_switch VDD VSS A B EN
XMINVP enb EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=
XMSWITCH A gate B VSS sky130_fd_pr__nfet_01v8 L=0.2 W=0.84 nf=1
XCBOOST top bottom sky130_fd_pr__cap_mim_m3_1 W=3.5
XMCHARGE top gate VDD top sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1
