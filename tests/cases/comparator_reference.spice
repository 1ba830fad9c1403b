* Reference comparator netlist of the first-cut sizes that tests/cases/sizes_reference.tcl repeats, kept fixed as a test input. It holds the NMOS input pair under the mirrored latch, resets to VDD and two inverters on each output.
.subckt comparator VDD VSS VIP VIM CLKC OUTP OUTM TRIMP[4] TRIMP[3] TRIMP[2] TRIMP[1] TRIMP[0] TRIMN[4] TRIMN[3] TRIMN[2] TRIMN[1] TRIMN[0]
XMCBP clkb CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMCBN clkb CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMCKP clk clkb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XMCKN clk clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMT tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15
XMIP xp VIP tail VSS sky130_fd_pr__nfet_01v8 w=32.0 l=0.15
XMIM xm VIM tail VSS sky130_fd_pr__nfet_01v8 w=32.0 l=0.15
XMLPN lp lm xp VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
XMLMN lm lp xm VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
XMLPP lp lm VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15
XMLMP lm lp VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15
XMRxp xp clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMRxm xm clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMRlp lp clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMRlm lm clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMBPP bp lp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMBPN bp lp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMOMP OUTM bp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMOMN OUTM bp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBMP bm lm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMBMN bm lm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMOPP OUTP bm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMOPN OUTP bm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTIPP0 trimpb0 TRIMP[0] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMTIPN0 trimpb0 TRIMP[0] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP0_0 trimpb0 xp trimpb0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTIPP1 trimpb1 TRIMP[1] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMTIPN1 trimpb1 TRIMP[1] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP1_0 trimpb1 xp trimpb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP1_1 trimpb1 xp trimpb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTIPP2 trimpb2 TRIMP[2] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMTIPN2 trimpb2 TRIMP[2] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP2_0 trimpb2 xp trimpb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP2_1 trimpb2 xp trimpb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP2_2 trimpb2 xp trimpb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP2_3 trimpb2 xp trimpb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTIPP3 trimpb3 TRIMP[3] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMTIPN3 trimpb3 TRIMP[3] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP3_0 trimpb3 xp trimpb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP3_1 trimpb3 xp trimpb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP3_2 trimpb3 xp trimpb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP3_3 trimpb3 xp trimpb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP3_4 trimpb3 xp trimpb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP3_5 trimpb3 xp trimpb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP3_6 trimpb3 xp trimpb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP3_7 trimpb3 xp trimpb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTIPP4 trimpb4 TRIMP[4] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMTIPN4 trimpb4 TRIMP[4] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_0 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_1 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_2 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_3 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_4 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_5 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_6 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_7 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_8 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_9 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_10 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_11 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_12 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_13 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_14 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCP4_15 trimpb4 xp trimpb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTIMP0 trimmb0 TRIMN[0] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMTIMN0 trimmb0 TRIMN[0] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM0_0 trimmb0 xm trimmb0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTIMP1 trimmb1 TRIMN[1] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMTIMN1 trimmb1 TRIMN[1] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM1_0 trimmb1 xm trimmb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM1_1 trimmb1 xm trimmb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTIMP2 trimmb2 TRIMN[2] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMTIMN2 trimmb2 TRIMN[2] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM2_0 trimmb2 xm trimmb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM2_1 trimmb2 xm trimmb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM2_2 trimmb2 xm trimmb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM2_3 trimmb2 xm trimmb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTIMP3 trimmb3 TRIMN[3] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMTIMN3 trimmb3 TRIMN[3] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM3_0 trimmb3 xm trimmb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM3_1 trimmb3 xm trimmb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM3_2 trimmb3 xm trimmb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM3_3 trimmb3 xm trimmb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM3_4 trimmb3 xm trimmb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM3_5 trimmb3 xm trimmb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM3_6 trimmb3 xm trimmb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM3_7 trimmb3 xm trimmb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTIMP4 trimmb4 TRIMN[4] VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMTIMN4 trimmb4 TRIMN[4] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_0 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_1 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_2 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_3 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_4 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_5 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_6 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_7 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_8 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_9 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_10 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_11 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_12 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_13 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_14 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTCM4_15 trimmb4 xm trimmb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCKP clk VIP sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1
XCKM clk VIM sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1
.ends comparator
