* Deliberate test stand-in: a sampler netlist with damaged lines

.subckt sampler VDD VSS VIP VIM VCP VCM SAMPLE
XMSWITCH_P VIP gate_p VCP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=
XMFOLLOW_P VIP gate_p bottom_p sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XCBOOST_P top_p bottom_p sky130_fd_pr__cap_mim_m3_1 W=3.5 L=
bgate_p gate_p VSS v = v(track) * (v(VIP, VSS) +
.ends sampler
