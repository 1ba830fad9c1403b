* Bootstrapped nfet switch
.subckt bootstrap_switch VDD VSS A B EN

* Each diffusion is given the 0.29 um of a contacted end, so that the
* junctions count until the cell is drawn.

* complementary enable
XMINVP enb EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMINVN enb EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch and the follower that ties the boost capacitor to A
XMSWITCH A gate B VSS sky130_fd_pr__nfet_01v8 L=0.2 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFOLLOW bottom gate A VSS sky130_fd_pr__nfet_01v8 L=0.2 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* boost capacitor, charged to VDD while the switch is open
XCBOOST top bottom sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XMCHARGE top gate VDD top sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGROUND bottom enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate drive from the top plate
XMTOP gate drive top top sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRELEASE drive EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSTART drive EN bottom VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHOLD drive gate bottom VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate discharge, with a cascode that keeps the boosted gate off the lower device
XMSHIELD gate VDD middle VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDISCHARGE middle enb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
