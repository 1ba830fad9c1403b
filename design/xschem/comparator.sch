v {xschem version=3.4.7 file_version=1.2 * Written by tclsh bin/valdra schematic from design/sizes.tcl. Do not edit.
}
G {}
K {}
V {}
S {}
E {}
T {Comparator, written by tclsh bin/valdra schematic from design/sizes.tcl} -640 -360 0 0 0.6 0.6 {}
T {Ports} -640 -180 0 0 0.4 0.4 {}
C {devices/iopin.sym} -640 -40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -640 0 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=VIP}
C {devices/ipin.sym} -400 80 0 0 {name=p4 lab=VIM}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=CLKC}
C {devices/opin.sym} -640 160 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -640 200 0 0 {name=p7 lab=OUTM}
C {devices/ipin.sym} -400 240 0 0 {name=p8 lab=TRIMP[4:0]}
C {devices/ipin.sym} -400 280 0 0 {name=p9 lab=TRIMN[4:0]}
T {Clock inverter} -80 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCKP
W=4.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 0 -60 0 {lab=CLKC}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 lab=CLKC}
N 20 -30 20 -60 {lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 lab=VDD}
N 20 30 20 60 {lab=clkb}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 lab=clkb}
N 20 0 100 0 {lab=VDD}
C {devices/lab_pin.sym} 100 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MCKN
W=1.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -20 200 -60 200 {lab=CLKC}
C {devices/lab_pin.sym} -60 200 0 0 {name=l5 lab=CLKC}
N 20 170 20 140 {lab=clkb}
C {devices/lab_pin.sym} 20 140 0 1 {name=l6 lab=clkb}
N 20 230 20 260 {lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l7 lab=VSS}
N 20 200 100 200 {lab=VSS}
C {devices/lab_pin.sym} 100 200 0 1 {name=l8 lab=VSS}
T {Tail and input pair} 560 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MT
W=8.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 780 0 740 0 {lab=clkb}
C {devices/lab_pin.sym} 740 0 0 0 {name=l9 lab=clkb}
N 820 -30 820 -60 {lab=VDD}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l10 lab=VDD}
N 820 30 820 60 {lab=tail}
C {devices/lab_pin.sym} 820 60 0 1 {name=l11 lab=tail}
N 820 0 900 0 {lab=VDD}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=MIP
W=44.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 200 580 200 {lab=VIP}
C {devices/lab_pin.sym} 580 200 0 0 {name=l13 lab=VIP}
N 660 170 660 140 {lab=tail}
C {devices/lab_pin.sym} 660 140 0 1 {name=l14 lab=tail}
N 660 230 660 260 {lab=xp}
C {devices/lab_pin.sym} 660 260 0 1 {name=l15 lab=xp}
N 660 200 740 200 {lab=VDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MIM
W=44.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 940 200 900 200 {lab=VIM}
C {devices/lab_pin.sym} 900 200 0 0 {name=l17 lab=VIM}
N 980 170 980 140 {lab=tail}
C {devices/lab_pin.sym} 980 140 0 1 {name=l18 lab=tail}
N 980 230 980 260 {lab=xm}
C {devices/lab_pin.sym} 980 260 0 1 {name=l19 lab=xm}
N 980 200 1060 200 {lab=VDD}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l20 lab=VDD}
T {Latch} 1520 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MLPP
W=8.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1580 0 1540 0 {lab=lm}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l21 lab=lm}
N 1620 -30 1620 -60 {lab=xp}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l22 lab=xp}
N 1620 30 1620 60 {lab=lp}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l23 lab=lp}
N 1620 0 1700 0 {lab=VDD}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MLMP
W=8.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1900 0 1860 0 {lab=lp}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l25 lab=lp}
N 1940 -30 1940 -60 {lab=xm}
C {devices/lab_pin.sym} 1940 -60 0 1 {name=l26 lab=xm}
N 1940 30 1940 60 {lab=lm}
C {devices/lab_pin.sym} 1940 60 0 1 {name=l27 lab=lm}
N 1940 0 2020 0 {lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MLPN
W=2.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1580 200 1540 200 {lab=lm}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l29 lab=lm}
N 1620 170 1620 140 {lab=lp}
C {devices/lab_pin.sym} 1620 140 0 1 {name=l30 lab=lp}
N 1620 230 1620 260 {lab=VSS}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l31 lab=VSS}
N 1620 200 1700 200 {lab=VSS}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=MLMN
W=2.0
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1900 200 1860 200 {lab=lp}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l33 lab=lp}
N 1940 170 1940 140 {lab=lm}
C {devices/lab_pin.sym} 1940 140 0 1 {name=l34 lab=lm}
N 1940 230 1940 260 {lab=VSS}
C {devices/lab_pin.sym} 1940 260 0 1 {name=l35 lab=VSS}
N 1940 200 2020 200 {lab=VSS}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l36 lab=VSS}
T {Resets} 2480 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=MRxp
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2540 0 2500 0 {lab=clkb}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l37 lab=clkb}
N 2580 -30 2580 -60 {lab=xp}
C {devices/lab_pin.sym} 2580 -60 0 1 {name=l38 lab=xp}
N 2580 30 2580 60 {lab=VSS}
C {devices/lab_pin.sym} 2580 60 0 1 {name=l39 lab=VSS}
N 2580 0 2660 0 {lab=VSS}
C {devices/lab_pin.sym} 2660 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 0 0 0 {name=MRxm
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2860 0 2820 0 {lab=clkb}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l41 lab=clkb}
N 2900 -30 2900 -60 {lab=xm}
C {devices/lab_pin.sym} 2900 -60 0 1 {name=l42 lab=xm}
N 2900 30 2900 60 {lab=VSS}
C {devices/lab_pin.sym} 2900 60 0 1 {name=l43 lab=VSS}
N 2900 0 2980 0 {lab=VSS}
C {devices/lab_pin.sym} 2980 0 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 200 0 0 {name=MRlp
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2540 200 2500 200 {lab=clkb}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l45 lab=clkb}
N 2580 170 2580 140 {lab=lp}
C {devices/lab_pin.sym} 2580 140 0 1 {name=l46 lab=lp}
N 2580 230 2580 260 {lab=VSS}
C {devices/lab_pin.sym} 2580 260 0 1 {name=l47 lab=VSS}
N 2580 200 2660 200 {lab=VSS}
C {devices/lab_pin.sym} 2660 200 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 200 0 0 {name=MRlm
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2860 200 2820 200 {lab=clkb}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l49 lab=clkb}
N 2900 170 2900 140 {lab=lm}
C {devices/lab_pin.sym} 2900 140 0 1 {name=l50 lab=lm}
N 2900 230 2900 260 {lab=VSS}
C {devices/lab_pin.sym} 2900 260 0 1 {name=l51 lab=VSS}
N 2900 200 2980 200 {lab=VSS}
C {devices/lab_pin.sym} 2980 200 0 1 {name=l52 lab=VSS}
T {Kickback cancellation} -720 360 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 560 0 0 {name=CKP
model=cap_mim_m3_1
W=1.5
L=1.5
MF=1
spiceprefix=X
}
N -640 530 -640 500 {lab=clkb}
C {devices/lab_pin.sym} -640 500 0 1 {name=l53 lab=clkb}
N -640 590 -640 620 {lab=VIP}
C {devices/lab_pin.sym} -640 620 0 1 {name=l54 lab=VIP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 560 0 0 {name=CKM
model=cap_mim_m3_1
W=1.5
L=1.5
MF=1
spiceprefix=X
}
N -480 530 -480 500 {lab=clkb}
C {devices/lab_pin.sym} -480 500 0 1 {name=l55 lab=clkb}
N -480 590 -480 620 {lab=VIM}
C {devices/lab_pin.sym} -480 620 0 1 {name=l56 lab=VIM}
T {Output inverters} 3440 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 0 0 0 {name=MOPP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3500 0 3460 0 {lab=lp}
C {devices/lab_pin.sym} 3460 0 0 0 {name=l57 lab=lp}
N 3540 -30 3540 -60 {lab=VDD}
C {devices/lab_pin.sym} 3540 -60 0 1 {name=l58 lab=VDD}
N 3540 30 3540 60 {lab=OUTP}
C {devices/lab_pin.sym} 3540 60 0 1 {name=l59 lab=OUTP}
N 3540 0 3620 0 {lab=VDD}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3520 200 0 0 {name=MOPN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3500 200 3460 200 {lab=lp}
C {devices/lab_pin.sym} 3460 200 0 0 {name=l61 lab=lp}
N 3540 170 3540 140 {lab=OUTP}
C {devices/lab_pin.sym} 3540 140 0 1 {name=l62 lab=OUTP}
N 3540 230 3540 260 {lab=VSS}
C {devices/lab_pin.sym} 3540 260 0 1 {name=l63 lab=VSS}
N 3540 200 3620 200 {lab=VSS}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3840 0 0 0 {name=MOMP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3820 0 3780 0 {lab=lm}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l65 lab=lm}
N 3860 -30 3860 -60 {lab=VDD}
C {devices/lab_pin.sym} 3860 -60 0 1 {name=l66 lab=VDD}
N 3860 30 3860 60 {lab=OUTM}
C {devices/lab_pin.sym} 3860 60 0 1 {name=l67 lab=OUTM}
N 3860 0 3940 0 {lab=VDD}
C {devices/lab_pin.sym} 3940 0 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3840 200 0 0 {name=MOMN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3820 200 3780 200 {lab=lm}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l69 lab=lm}
N 3860 170 3860 140 {lab=OUTM}
C {devices/lab_pin.sym} 3860 140 0 1 {name=l70 lab=OUTM}
N 3860 230 3860 260 {lab=VSS}
C {devices/lab_pin.sym} 3860 260 0 1 {name=l71 lab=VSS}
N 3860 200 3940 200 {lab=VSS}
C {devices/lab_pin.sym} 3940 200 0 1 {name=l72 lab=VSS}
T {Offset trim on xp (TRIMP)} -80 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MTIPP0
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 800 -60 800 {lab=TRIMP[0]}
C {devices/lab_pin.sym} -60 800 0 0 {name=l73 lab=TRIMP[0]}
N 20 770 20 740 {lab=VDD}
C {devices/lab_pin.sym} 20 740 0 1 {name=l74 lab=VDD}
N 20 830 20 860 {lab=trimpb0}
C {devices/lab_pin.sym} 20 860 0 1 {name=l75 lab=trimpb0}
N 20 800 100 800 {lab=VDD}
C {devices/lab_pin.sym} 100 800 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MTIPN0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -20 1000 -60 1000 {lab=TRIMP[0]}
C {devices/lab_pin.sym} -60 1000 0 0 {name=l77 lab=TRIMP[0]}
N 20 970 20 940 {lab=trimpb0}
C {devices/lab_pin.sym} 20 940 0 1 {name=l78 lab=trimpb0}
N 20 1030 20 1060 {lab=VSS}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l79 lab=VSS}
N 20 1000 100 1000 {lab=VSS}
C {devices/lab_pin.sym} 100 1000 0 1 {name=l80 lab=VSS}
T {bit 0} 400 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 800 0 0 {name=MTCP0_0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 460 800 420 800 {lab=xp}
C {devices/lab_pin.sym} 420 800 0 0 {name=l81 lab=xp}
N 500 770 500 740 {lab=trimpb0}
C {devices/lab_pin.sym} 500 740 0 1 {name=l82 lab=trimpb0}
N 500 830 500 860 {lab=trimpb0}
C {devices/lab_pin.sym} 500 860 0 1 {name=l83 lab=trimpb0}
N 500 800 580 800 {lab=VSS}
C {devices/lab_pin.sym} 580 800 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1360 0 0 {name=MTIPP1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 1360 -60 1360 {lab=TRIMP[1]}
C {devices/lab_pin.sym} -60 1360 0 0 {name=l85 lab=TRIMP[1]}
N 20 1330 20 1300 {lab=VDD}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l86 lab=VDD}
N 20 1390 20 1420 {lab=trimpb1}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l87 lab=trimpb1}
N 20 1360 100 1360 {lab=VDD}
C {devices/lab_pin.sym} 100 1360 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MTIPN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -20 1560 -60 1560 {lab=TRIMP[1]}
C {devices/lab_pin.sym} -60 1560 0 0 {name=l89 lab=TRIMP[1]}
N 20 1530 20 1500 {lab=trimpb1}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l90 lab=trimpb1}
N 20 1590 20 1620 {lab=VSS}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l91 lab=VSS}
N 20 1560 100 1560 {lab=VSS}
C {devices/lab_pin.sym} 100 1560 0 1 {name=l92 lab=VSS}
T {bit 1} 400 1260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1360 0 0 {name=MTCP1_0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 460 1360 420 1360 {lab=xp}
C {devices/lab_pin.sym} 420 1360 0 0 {name=l93 lab=xp}
N 500 1330 500 1300 {lab=trimpb1}
C {devices/lab_pin.sym} 500 1300 0 1 {name=l94 lab=trimpb1}
N 500 1390 500 1420 {lab=trimpb1}
C {devices/lab_pin.sym} 500 1420 0 1 {name=l95 lab=trimpb1}
N 500 1360 580 1360 {lab=VSS}
C {devices/lab_pin.sym} 580 1360 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1360 0 0 {name=MTCP1_1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 780 1360 740 1360 {lab=xp}
C {devices/lab_pin.sym} 740 1360 0 0 {name=l97 lab=xp}
N 820 1330 820 1300 {lab=trimpb1}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l98 lab=trimpb1}
N 820 1390 820 1420 {lab=trimpb1}
C {devices/lab_pin.sym} 820 1420 0 1 {name=l99 lab=trimpb1}
N 820 1360 900 1360 {lab=VSS}
C {devices/lab_pin.sym} 900 1360 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MTIPP2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 1920 -60 1920 {lab=TRIMP[2]}
C {devices/lab_pin.sym} -60 1920 0 0 {name=l101 lab=TRIMP[2]}
N 20 1890 20 1860 {lab=VDD}
C {devices/lab_pin.sym} 20 1860 0 1 {name=l102 lab=VDD}
N 20 1950 20 1980 {lab=trimpb2}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l103 lab=trimpb2}
N 20 1920 100 1920 {lab=VDD}
C {devices/lab_pin.sym} 100 1920 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2120 0 0 {name=MTIPN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -20 2120 -60 2120 {lab=TRIMP[2]}
C {devices/lab_pin.sym} -60 2120 0 0 {name=l105 lab=TRIMP[2]}
N 20 2090 20 2060 {lab=trimpb2}
C {devices/lab_pin.sym} 20 2060 0 1 {name=l106 lab=trimpb2}
N 20 2150 20 2180 {lab=VSS}
C {devices/lab_pin.sym} 20 2180 0 1 {name=l107 lab=VSS}
N 20 2120 100 2120 {lab=VSS}
C {devices/lab_pin.sym} 100 2120 0 1 {name=l108 lab=VSS}
T {bit 2} 400 1820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1920 0 0 {name=MTCP2_0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 460 1920 420 1920 {lab=xp}
C {devices/lab_pin.sym} 420 1920 0 0 {name=l109 lab=xp}
N 500 1890 500 1860 {lab=trimpb2}
C {devices/lab_pin.sym} 500 1860 0 1 {name=l110 lab=trimpb2}
N 500 1950 500 1980 {lab=trimpb2}
C {devices/lab_pin.sym} 500 1980 0 1 {name=l111 lab=trimpb2}
N 500 1920 580 1920 {lab=VSS}
C {devices/lab_pin.sym} 580 1920 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1920 0 0 {name=MTCP2_1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 780 1920 740 1920 {lab=xp}
C {devices/lab_pin.sym} 740 1920 0 0 {name=l113 lab=xp}
N 820 1890 820 1860 {lab=trimpb2}
C {devices/lab_pin.sym} 820 1860 0 1 {name=l114 lab=trimpb2}
N 820 1950 820 1980 {lab=trimpb2}
C {devices/lab_pin.sym} 820 1980 0 1 {name=l115 lab=trimpb2}
N 820 1920 900 1920 {lab=VSS}
C {devices/lab_pin.sym} 900 1920 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1920 0 0 {name=MTCP2_2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1100 1920 1060 1920 {lab=xp}
C {devices/lab_pin.sym} 1060 1920 0 0 {name=l117 lab=xp}
N 1140 1890 1140 1860 {lab=trimpb2}
C {devices/lab_pin.sym} 1140 1860 0 1 {name=l118 lab=trimpb2}
N 1140 1950 1140 1980 {lab=trimpb2}
C {devices/lab_pin.sym} 1140 1980 0 1 {name=l119 lab=trimpb2}
N 1140 1920 1220 1920 {lab=VSS}
C {devices/lab_pin.sym} 1220 1920 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1920 0 0 {name=MTCP2_3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1420 1920 1380 1920 {lab=xp}
C {devices/lab_pin.sym} 1380 1920 0 0 {name=l121 lab=xp}
N 1460 1890 1460 1860 {lab=trimpb2}
C {devices/lab_pin.sym} 1460 1860 0 1 {name=l122 lab=trimpb2}
N 1460 1950 1460 1980 {lab=trimpb2}
C {devices/lab_pin.sym} 1460 1980 0 1 {name=l123 lab=trimpb2}
N 1460 1920 1540 1920 {lab=VSS}
C {devices/lab_pin.sym} 1540 1920 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2480 0 0 {name=MTIPP3
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 2480 -60 2480 {lab=TRIMP[3]}
C {devices/lab_pin.sym} -60 2480 0 0 {name=l125 lab=TRIMP[3]}
N 20 2450 20 2420 {lab=VDD}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l126 lab=VDD}
N 20 2510 20 2540 {lab=trimpb3}
C {devices/lab_pin.sym} 20 2540 0 1 {name=l127 lab=trimpb3}
N 20 2480 100 2480 {lab=VDD}
C {devices/lab_pin.sym} 100 2480 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2680 0 0 {name=MTIPN3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -20 2680 -60 2680 {lab=TRIMP[3]}
C {devices/lab_pin.sym} -60 2680 0 0 {name=l129 lab=TRIMP[3]}
N 20 2650 20 2620 {lab=trimpb3}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l130 lab=trimpb3}
N 20 2710 20 2740 {lab=VSS}
C {devices/lab_pin.sym} 20 2740 0 1 {name=l131 lab=VSS}
N 20 2680 100 2680 {lab=VSS}
C {devices/lab_pin.sym} 100 2680 0 1 {name=l132 lab=VSS}
T {bit 3} 400 2380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2480 0 0 {name=MTCP3_0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 460 2480 420 2480 {lab=xp}
C {devices/lab_pin.sym} 420 2480 0 0 {name=l133 lab=xp}
N 500 2450 500 2420 {lab=trimpb3}
C {devices/lab_pin.sym} 500 2420 0 1 {name=l134 lab=trimpb3}
N 500 2510 500 2540 {lab=trimpb3}
C {devices/lab_pin.sym} 500 2540 0 1 {name=l135 lab=trimpb3}
N 500 2480 580 2480 {lab=VSS}
C {devices/lab_pin.sym} 580 2480 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2480 0 0 {name=MTCP3_1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 780 2480 740 2480 {lab=xp}
C {devices/lab_pin.sym} 740 2480 0 0 {name=l137 lab=xp}
N 820 2450 820 2420 {lab=trimpb3}
C {devices/lab_pin.sym} 820 2420 0 1 {name=l138 lab=trimpb3}
N 820 2510 820 2540 {lab=trimpb3}
C {devices/lab_pin.sym} 820 2540 0 1 {name=l139 lab=trimpb3}
N 820 2480 900 2480 {lab=VSS}
C {devices/lab_pin.sym} 900 2480 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2480 0 0 {name=MTCP3_2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1100 2480 1060 2480 {lab=xp}
C {devices/lab_pin.sym} 1060 2480 0 0 {name=l141 lab=xp}
N 1140 2450 1140 2420 {lab=trimpb3}
C {devices/lab_pin.sym} 1140 2420 0 1 {name=l142 lab=trimpb3}
N 1140 2510 1140 2540 {lab=trimpb3}
C {devices/lab_pin.sym} 1140 2540 0 1 {name=l143 lab=trimpb3}
N 1140 2480 1220 2480 {lab=VSS}
C {devices/lab_pin.sym} 1220 2480 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2480 0 0 {name=MTCP3_3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1420 2480 1380 2480 {lab=xp}
C {devices/lab_pin.sym} 1380 2480 0 0 {name=l145 lab=xp}
N 1460 2450 1460 2420 {lab=trimpb3}
C {devices/lab_pin.sym} 1460 2420 0 1 {name=l146 lab=trimpb3}
N 1460 2510 1460 2540 {lab=trimpb3}
C {devices/lab_pin.sym} 1460 2540 0 1 {name=l147 lab=trimpb3}
N 1460 2480 1540 2480 {lab=VSS}
C {devices/lab_pin.sym} 1540 2480 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 2680 0 0 {name=MTCP3_4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 460 2680 420 2680 {lab=xp}
C {devices/lab_pin.sym} 420 2680 0 0 {name=l149 lab=xp}
N 500 2650 500 2620 {lab=trimpb3}
C {devices/lab_pin.sym} 500 2620 0 1 {name=l150 lab=trimpb3}
N 500 2710 500 2740 {lab=trimpb3}
C {devices/lab_pin.sym} 500 2740 0 1 {name=l151 lab=trimpb3}
N 500 2680 580 2680 {lab=VSS}
C {devices/lab_pin.sym} 580 2680 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2680 0 0 {name=MTCP3_5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 780 2680 740 2680 {lab=xp}
C {devices/lab_pin.sym} 740 2680 0 0 {name=l153 lab=xp}
N 820 2650 820 2620 {lab=trimpb3}
C {devices/lab_pin.sym} 820 2620 0 1 {name=l154 lab=trimpb3}
N 820 2710 820 2740 {lab=trimpb3}
C {devices/lab_pin.sym} 820 2740 0 1 {name=l155 lab=trimpb3}
N 820 2680 900 2680 {lab=VSS}
C {devices/lab_pin.sym} 900 2680 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2680 0 0 {name=MTCP3_6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1100 2680 1060 2680 {lab=xp}
C {devices/lab_pin.sym} 1060 2680 0 0 {name=l157 lab=xp}
N 1140 2650 1140 2620 {lab=trimpb3}
C {devices/lab_pin.sym} 1140 2620 0 1 {name=l158 lab=trimpb3}
N 1140 2710 1140 2740 {lab=trimpb3}
C {devices/lab_pin.sym} 1140 2740 0 1 {name=l159 lab=trimpb3}
N 1140 2680 1220 2680 {lab=VSS}
C {devices/lab_pin.sym} 1220 2680 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2680 0 0 {name=MTCP3_7
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1420 2680 1380 2680 {lab=xp}
C {devices/lab_pin.sym} 1380 2680 0 0 {name=l161 lab=xp}
N 1460 2650 1460 2620 {lab=trimpb3}
C {devices/lab_pin.sym} 1460 2620 0 1 {name=l162 lab=trimpb3}
N 1460 2710 1460 2740 {lab=trimpb3}
C {devices/lab_pin.sym} 1460 2740 0 1 {name=l163 lab=trimpb3}
N 1460 2680 1540 2680 {lab=VSS}
C {devices/lab_pin.sym} 1540 2680 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3040 0 0 {name=MTIPP4
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 3040 -60 3040 {lab=TRIMP[4]}
C {devices/lab_pin.sym} -60 3040 0 0 {name=l165 lab=TRIMP[4]}
N 20 3010 20 2980 {lab=VDD}
C {devices/lab_pin.sym} 20 2980 0 1 {name=l166 lab=VDD}
N 20 3070 20 3100 {lab=trimpb4}
C {devices/lab_pin.sym} 20 3100 0 1 {name=l167 lab=trimpb4}
N 20 3040 100 3040 {lab=VDD}
C {devices/lab_pin.sym} 100 3040 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 3240 0 0 {name=MTIPN4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -20 3240 -60 3240 {lab=TRIMP[4]}
C {devices/lab_pin.sym} -60 3240 0 0 {name=l169 lab=TRIMP[4]}
N 20 3210 20 3180 {lab=trimpb4}
C {devices/lab_pin.sym} 20 3180 0 1 {name=l170 lab=trimpb4}
N 20 3270 20 3300 {lab=VSS}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l171 lab=VSS}
N 20 3240 100 3240 {lab=VSS}
C {devices/lab_pin.sym} 100 3240 0 1 {name=l172 lab=VSS}
T {bit 4} 400 2940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 3040 0 0 {name=MTCP4_0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 460 3040 420 3040 {lab=xp}
C {devices/lab_pin.sym} 420 3040 0 0 {name=l173 lab=xp}
N 500 3010 500 2980 {lab=trimpb4}
C {devices/lab_pin.sym} 500 2980 0 1 {name=l174 lab=trimpb4}
N 500 3070 500 3100 {lab=trimpb4}
C {devices/lab_pin.sym} 500 3100 0 1 {name=l175 lab=trimpb4}
N 500 3040 580 3040 {lab=VSS}
C {devices/lab_pin.sym} 580 3040 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 3040 0 0 {name=MTCP4_1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 780 3040 740 3040 {lab=xp}
C {devices/lab_pin.sym} 740 3040 0 0 {name=l177 lab=xp}
N 820 3010 820 2980 {lab=trimpb4}
C {devices/lab_pin.sym} 820 2980 0 1 {name=l178 lab=trimpb4}
N 820 3070 820 3100 {lab=trimpb4}
C {devices/lab_pin.sym} 820 3100 0 1 {name=l179 lab=trimpb4}
N 820 3040 900 3040 {lab=VSS}
C {devices/lab_pin.sym} 900 3040 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3040 0 0 {name=MTCP4_2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1100 3040 1060 3040 {lab=xp}
C {devices/lab_pin.sym} 1060 3040 0 0 {name=l181 lab=xp}
N 1140 3010 1140 2980 {lab=trimpb4}
C {devices/lab_pin.sym} 1140 2980 0 1 {name=l182 lab=trimpb4}
N 1140 3070 1140 3100 {lab=trimpb4}
C {devices/lab_pin.sym} 1140 3100 0 1 {name=l183 lab=trimpb4}
N 1140 3040 1220 3040 {lab=VSS}
C {devices/lab_pin.sym} 1220 3040 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3040 0 0 {name=MTCP4_3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1420 3040 1380 3040 {lab=xp}
C {devices/lab_pin.sym} 1380 3040 0 0 {name=l185 lab=xp}
N 1460 3010 1460 2980 {lab=trimpb4}
C {devices/lab_pin.sym} 1460 2980 0 1 {name=l186 lab=trimpb4}
N 1460 3070 1460 3100 {lab=trimpb4}
C {devices/lab_pin.sym} 1460 3100 0 1 {name=l187 lab=trimpb4}
N 1460 3040 1540 3040 {lab=VSS}
C {devices/lab_pin.sym} 1540 3040 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 3240 0 0 {name=MTCP4_4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 460 3240 420 3240 {lab=xp}
C {devices/lab_pin.sym} 420 3240 0 0 {name=l189 lab=xp}
N 500 3210 500 3180 {lab=trimpb4}
C {devices/lab_pin.sym} 500 3180 0 1 {name=l190 lab=trimpb4}
N 500 3270 500 3300 {lab=trimpb4}
C {devices/lab_pin.sym} 500 3300 0 1 {name=l191 lab=trimpb4}
N 500 3240 580 3240 {lab=VSS}
C {devices/lab_pin.sym} 580 3240 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 3240 0 0 {name=MTCP4_5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 780 3240 740 3240 {lab=xp}
C {devices/lab_pin.sym} 740 3240 0 0 {name=l193 lab=xp}
N 820 3210 820 3180 {lab=trimpb4}
C {devices/lab_pin.sym} 820 3180 0 1 {name=l194 lab=trimpb4}
N 820 3270 820 3300 {lab=trimpb4}
C {devices/lab_pin.sym} 820 3300 0 1 {name=l195 lab=trimpb4}
N 820 3240 900 3240 {lab=VSS}
C {devices/lab_pin.sym} 900 3240 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3240 0 0 {name=MTCP4_6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1100 3240 1060 3240 {lab=xp}
C {devices/lab_pin.sym} 1060 3240 0 0 {name=l197 lab=xp}
N 1140 3210 1140 3180 {lab=trimpb4}
C {devices/lab_pin.sym} 1140 3180 0 1 {name=l198 lab=trimpb4}
N 1140 3270 1140 3300 {lab=trimpb4}
C {devices/lab_pin.sym} 1140 3300 0 1 {name=l199 lab=trimpb4}
N 1140 3240 1220 3240 {lab=VSS}
C {devices/lab_pin.sym} 1220 3240 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3240 0 0 {name=MTCP4_7
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1420 3240 1380 3240 {lab=xp}
C {devices/lab_pin.sym} 1380 3240 0 0 {name=l201 lab=xp}
N 1460 3210 1460 3180 {lab=trimpb4}
C {devices/lab_pin.sym} 1460 3180 0 1 {name=l202 lab=trimpb4}
N 1460 3270 1460 3300 {lab=trimpb4}
C {devices/lab_pin.sym} 1460 3300 0 1 {name=l203 lab=trimpb4}
N 1460 3240 1540 3240 {lab=VSS}
C {devices/lab_pin.sym} 1540 3240 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 3440 0 0 {name=MTCP4_8
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 460 3440 420 3440 {lab=xp}
C {devices/lab_pin.sym} 420 3440 0 0 {name=l205 lab=xp}
N 500 3410 500 3380 {lab=trimpb4}
C {devices/lab_pin.sym} 500 3380 0 1 {name=l206 lab=trimpb4}
N 500 3470 500 3500 {lab=trimpb4}
C {devices/lab_pin.sym} 500 3500 0 1 {name=l207 lab=trimpb4}
N 500 3440 580 3440 {lab=VSS}
C {devices/lab_pin.sym} 580 3440 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 3440 0 0 {name=MTCP4_9
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 780 3440 740 3440 {lab=xp}
C {devices/lab_pin.sym} 740 3440 0 0 {name=l209 lab=xp}
N 820 3410 820 3380 {lab=trimpb4}
C {devices/lab_pin.sym} 820 3380 0 1 {name=l210 lab=trimpb4}
N 820 3470 820 3500 {lab=trimpb4}
C {devices/lab_pin.sym} 820 3500 0 1 {name=l211 lab=trimpb4}
N 820 3440 900 3440 {lab=VSS}
C {devices/lab_pin.sym} 900 3440 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3440 0 0 {name=MTCP4_10
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1100 3440 1060 3440 {lab=xp}
C {devices/lab_pin.sym} 1060 3440 0 0 {name=l213 lab=xp}
N 1140 3410 1140 3380 {lab=trimpb4}
C {devices/lab_pin.sym} 1140 3380 0 1 {name=l214 lab=trimpb4}
N 1140 3470 1140 3500 {lab=trimpb4}
C {devices/lab_pin.sym} 1140 3500 0 1 {name=l215 lab=trimpb4}
N 1140 3440 1220 3440 {lab=VSS}
C {devices/lab_pin.sym} 1220 3440 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3440 0 0 {name=MTCP4_11
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1420 3440 1380 3440 {lab=xp}
C {devices/lab_pin.sym} 1380 3440 0 0 {name=l217 lab=xp}
N 1460 3410 1460 3380 {lab=trimpb4}
C {devices/lab_pin.sym} 1460 3380 0 1 {name=l218 lab=trimpb4}
N 1460 3470 1460 3500 {lab=trimpb4}
C {devices/lab_pin.sym} 1460 3500 0 1 {name=l219 lab=trimpb4}
N 1460 3440 1540 3440 {lab=VSS}
C {devices/lab_pin.sym} 1540 3440 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 3640 0 0 {name=MTCP4_12
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 460 3640 420 3640 {lab=xp}
C {devices/lab_pin.sym} 420 3640 0 0 {name=l221 lab=xp}
N 500 3610 500 3580 {lab=trimpb4}
C {devices/lab_pin.sym} 500 3580 0 1 {name=l222 lab=trimpb4}
N 500 3670 500 3700 {lab=trimpb4}
C {devices/lab_pin.sym} 500 3700 0 1 {name=l223 lab=trimpb4}
N 500 3640 580 3640 {lab=VSS}
C {devices/lab_pin.sym} 580 3640 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 3640 0 0 {name=MTCP4_13
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 780 3640 740 3640 {lab=xp}
C {devices/lab_pin.sym} 740 3640 0 0 {name=l225 lab=xp}
N 820 3610 820 3580 {lab=trimpb4}
C {devices/lab_pin.sym} 820 3580 0 1 {name=l226 lab=trimpb4}
N 820 3670 820 3700 {lab=trimpb4}
C {devices/lab_pin.sym} 820 3700 0 1 {name=l227 lab=trimpb4}
N 820 3640 900 3640 {lab=VSS}
C {devices/lab_pin.sym} 900 3640 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3640 0 0 {name=MTCP4_14
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1100 3640 1060 3640 {lab=xp}
C {devices/lab_pin.sym} 1060 3640 0 0 {name=l229 lab=xp}
N 1140 3610 1140 3580 {lab=trimpb4}
C {devices/lab_pin.sym} 1140 3580 0 1 {name=l230 lab=trimpb4}
N 1140 3670 1140 3700 {lab=trimpb4}
C {devices/lab_pin.sym} 1140 3700 0 1 {name=l231 lab=trimpb4}
N 1140 3640 1220 3640 {lab=VSS}
C {devices/lab_pin.sym} 1220 3640 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3640 0 0 {name=MTCP4_15
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1420 3640 1380 3640 {lab=xp}
C {devices/lab_pin.sym} 1380 3640 0 0 {name=l233 lab=xp}
N 1460 3610 1460 3580 {lab=trimpb4}
C {devices/lab_pin.sym} 1460 3580 0 1 {name=l234 lab=trimpb4}
N 1460 3670 1460 3700 {lab=trimpb4}
C {devices/lab_pin.sym} 1460 3700 0 1 {name=l235 lab=trimpb4}
N 1460 3640 1540 3640 {lab=VSS}
C {devices/lab_pin.sym} 1540 3640 0 1 {name=l236 lab=VSS}
T {Offset trim on xm (TRIMN)} 2160 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 800 0 0 {name=MTIMP0
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2220 800 2180 800 {lab=TRIMN[0]}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l237 lab=TRIMN[0]}
N 2260 770 2260 740 {lab=VDD}
C {devices/lab_pin.sym} 2260 740 0 1 {name=l238 lab=VDD}
N 2260 830 2260 860 {lab=trimmb0}
C {devices/lab_pin.sym} 2260 860 0 1 {name=l239 lab=trimmb0}
N 2260 800 2340 800 {lab=VDD}
C {devices/lab_pin.sym} 2340 800 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1000 0 0 {name=MTIMN0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2220 1000 2180 1000 {lab=TRIMN[0]}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l241 lab=TRIMN[0]}
N 2260 970 2260 940 {lab=trimmb0}
C {devices/lab_pin.sym} 2260 940 0 1 {name=l242 lab=trimmb0}
N 2260 1030 2260 1060 {lab=VSS}
C {devices/lab_pin.sym} 2260 1060 0 1 {name=l243 lab=VSS}
N 2260 1000 2340 1000 {lab=VSS}
C {devices/lab_pin.sym} 2340 1000 0 1 {name=l244 lab=VSS}
T {bit 0} 2640 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 800 0 0 {name=MTCM0_0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2700 800 2660 800 {lab=xm}
C {devices/lab_pin.sym} 2660 800 0 0 {name=l245 lab=xm}
N 2740 770 2740 740 {lab=trimmb0}
C {devices/lab_pin.sym} 2740 740 0 1 {name=l246 lab=trimmb0}
N 2740 830 2740 860 {lab=trimmb0}
C {devices/lab_pin.sym} 2740 860 0 1 {name=l247 lab=trimmb0}
N 2740 800 2820 800 {lab=VSS}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1360 0 0 {name=MTIMP1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2220 1360 2180 1360 {lab=TRIMN[1]}
C {devices/lab_pin.sym} 2180 1360 0 0 {name=l249 lab=TRIMN[1]}
N 2260 1330 2260 1300 {lab=VDD}
C {devices/lab_pin.sym} 2260 1300 0 1 {name=l250 lab=VDD}
N 2260 1390 2260 1420 {lab=trimmb1}
C {devices/lab_pin.sym} 2260 1420 0 1 {name=l251 lab=trimmb1}
N 2260 1360 2340 1360 {lab=VDD}
C {devices/lab_pin.sym} 2340 1360 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1560 0 0 {name=MTIMN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2220 1560 2180 1560 {lab=TRIMN[1]}
C {devices/lab_pin.sym} 2180 1560 0 0 {name=l253 lab=TRIMN[1]}
N 2260 1530 2260 1500 {lab=trimmb1}
C {devices/lab_pin.sym} 2260 1500 0 1 {name=l254 lab=trimmb1}
N 2260 1590 2260 1620 {lab=VSS}
C {devices/lab_pin.sym} 2260 1620 0 1 {name=l255 lab=VSS}
N 2260 1560 2340 1560 {lab=VSS}
C {devices/lab_pin.sym} 2340 1560 0 1 {name=l256 lab=VSS}
T {bit 1} 2640 1260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1360 0 0 {name=MTCM1_0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2700 1360 2660 1360 {lab=xm}
C {devices/lab_pin.sym} 2660 1360 0 0 {name=l257 lab=xm}
N 2740 1330 2740 1300 {lab=trimmb1}
C {devices/lab_pin.sym} 2740 1300 0 1 {name=l258 lab=trimmb1}
N 2740 1390 2740 1420 {lab=trimmb1}
C {devices/lab_pin.sym} 2740 1420 0 1 {name=l259 lab=trimmb1}
N 2740 1360 2820 1360 {lab=VSS}
C {devices/lab_pin.sym} 2820 1360 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1360 0 0 {name=MTCM1_1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3020 1360 2980 1360 {lab=xm}
C {devices/lab_pin.sym} 2980 1360 0 0 {name=l261 lab=xm}
N 3060 1330 3060 1300 {lab=trimmb1}
C {devices/lab_pin.sym} 3060 1300 0 1 {name=l262 lab=trimmb1}
N 3060 1390 3060 1420 {lab=trimmb1}
C {devices/lab_pin.sym} 3060 1420 0 1 {name=l263 lab=trimmb1}
N 3060 1360 3140 1360 {lab=VSS}
C {devices/lab_pin.sym} 3140 1360 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1920 0 0 {name=MTIMP2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2220 1920 2180 1920 {lab=TRIMN[2]}
C {devices/lab_pin.sym} 2180 1920 0 0 {name=l265 lab=TRIMN[2]}
N 2260 1890 2260 1860 {lab=VDD}
C {devices/lab_pin.sym} 2260 1860 0 1 {name=l266 lab=VDD}
N 2260 1950 2260 1980 {lab=trimmb2}
C {devices/lab_pin.sym} 2260 1980 0 1 {name=l267 lab=trimmb2}
N 2260 1920 2340 1920 {lab=VDD}
C {devices/lab_pin.sym} 2340 1920 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2120 0 0 {name=MTIMN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2220 2120 2180 2120 {lab=TRIMN[2]}
C {devices/lab_pin.sym} 2180 2120 0 0 {name=l269 lab=TRIMN[2]}
N 2260 2090 2260 2060 {lab=trimmb2}
C {devices/lab_pin.sym} 2260 2060 0 1 {name=l270 lab=trimmb2}
N 2260 2150 2260 2180 {lab=VSS}
C {devices/lab_pin.sym} 2260 2180 0 1 {name=l271 lab=VSS}
N 2260 2120 2340 2120 {lab=VSS}
C {devices/lab_pin.sym} 2340 2120 0 1 {name=l272 lab=VSS}
T {bit 2} 2640 1820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1920 0 0 {name=MTCM2_0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2700 1920 2660 1920 {lab=xm}
C {devices/lab_pin.sym} 2660 1920 0 0 {name=l273 lab=xm}
N 2740 1890 2740 1860 {lab=trimmb2}
C {devices/lab_pin.sym} 2740 1860 0 1 {name=l274 lab=trimmb2}
N 2740 1950 2740 1980 {lab=trimmb2}
C {devices/lab_pin.sym} 2740 1980 0 1 {name=l275 lab=trimmb2}
N 2740 1920 2820 1920 {lab=VSS}
C {devices/lab_pin.sym} 2820 1920 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1920 0 0 {name=MTCM2_1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3020 1920 2980 1920 {lab=xm}
C {devices/lab_pin.sym} 2980 1920 0 0 {name=l277 lab=xm}
N 3060 1890 3060 1860 {lab=trimmb2}
C {devices/lab_pin.sym} 3060 1860 0 1 {name=l278 lab=trimmb2}
N 3060 1950 3060 1980 {lab=trimmb2}
C {devices/lab_pin.sym} 3060 1980 0 1 {name=l279 lab=trimmb2}
N 3060 1920 3140 1920 {lab=VSS}
C {devices/lab_pin.sym} 3140 1920 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1920 0 0 {name=MTCM2_2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3340 1920 3300 1920 {lab=xm}
C {devices/lab_pin.sym} 3300 1920 0 0 {name=l281 lab=xm}
N 3380 1890 3380 1860 {lab=trimmb2}
C {devices/lab_pin.sym} 3380 1860 0 1 {name=l282 lab=trimmb2}
N 3380 1950 3380 1980 {lab=trimmb2}
C {devices/lab_pin.sym} 3380 1980 0 1 {name=l283 lab=trimmb2}
N 3380 1920 3460 1920 {lab=VSS}
C {devices/lab_pin.sym} 3460 1920 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3680 1920 0 0 {name=MTCM2_3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3660 1920 3620 1920 {lab=xm}
C {devices/lab_pin.sym} 3620 1920 0 0 {name=l285 lab=xm}
N 3700 1890 3700 1860 {lab=trimmb2}
C {devices/lab_pin.sym} 3700 1860 0 1 {name=l286 lab=trimmb2}
N 3700 1950 3700 1980 {lab=trimmb2}
C {devices/lab_pin.sym} 3700 1980 0 1 {name=l287 lab=trimmb2}
N 3700 1920 3780 1920 {lab=VSS}
C {devices/lab_pin.sym} 3780 1920 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 2480 0 0 {name=MTIMP3
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2220 2480 2180 2480 {lab=TRIMN[3]}
C {devices/lab_pin.sym} 2180 2480 0 0 {name=l289 lab=TRIMN[3]}
N 2260 2450 2260 2420 {lab=VDD}
C {devices/lab_pin.sym} 2260 2420 0 1 {name=l290 lab=VDD}
N 2260 2510 2260 2540 {lab=trimmb3}
C {devices/lab_pin.sym} 2260 2540 0 1 {name=l291 lab=trimmb3}
N 2260 2480 2340 2480 {lab=VDD}
C {devices/lab_pin.sym} 2340 2480 0 1 {name=l292 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2680 0 0 {name=MTIMN3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2220 2680 2180 2680 {lab=TRIMN[3]}
C {devices/lab_pin.sym} 2180 2680 0 0 {name=l293 lab=TRIMN[3]}
N 2260 2650 2260 2620 {lab=trimmb3}
C {devices/lab_pin.sym} 2260 2620 0 1 {name=l294 lab=trimmb3}
N 2260 2710 2260 2740 {lab=VSS}
C {devices/lab_pin.sym} 2260 2740 0 1 {name=l295 lab=VSS}
N 2260 2680 2340 2680 {lab=VSS}
C {devices/lab_pin.sym} 2340 2680 0 1 {name=l296 lab=VSS}
T {bit 3} 2640 2380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 2480 0 0 {name=MTCM3_0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2700 2480 2660 2480 {lab=xm}
C {devices/lab_pin.sym} 2660 2480 0 0 {name=l297 lab=xm}
N 2740 2450 2740 2420 {lab=trimmb3}
C {devices/lab_pin.sym} 2740 2420 0 1 {name=l298 lab=trimmb3}
N 2740 2510 2740 2540 {lab=trimmb3}
C {devices/lab_pin.sym} 2740 2540 0 1 {name=l299 lab=trimmb3}
N 2740 2480 2820 2480 {lab=VSS}
C {devices/lab_pin.sym} 2820 2480 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3040 2480 0 0 {name=MTCM3_1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3020 2480 2980 2480 {lab=xm}
C {devices/lab_pin.sym} 2980 2480 0 0 {name=l301 lab=xm}
N 3060 2450 3060 2420 {lab=trimmb3}
C {devices/lab_pin.sym} 3060 2420 0 1 {name=l302 lab=trimmb3}
N 3060 2510 3060 2540 {lab=trimmb3}
C {devices/lab_pin.sym} 3060 2540 0 1 {name=l303 lab=trimmb3}
N 3060 2480 3140 2480 {lab=VSS}
C {devices/lab_pin.sym} 3140 2480 0 1 {name=l304 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3360 2480 0 0 {name=MTCM3_2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3340 2480 3300 2480 {lab=xm}
C {devices/lab_pin.sym} 3300 2480 0 0 {name=l305 lab=xm}
N 3380 2450 3380 2420 {lab=trimmb3}
C {devices/lab_pin.sym} 3380 2420 0 1 {name=l306 lab=trimmb3}
N 3380 2510 3380 2540 {lab=trimmb3}
C {devices/lab_pin.sym} 3380 2540 0 1 {name=l307 lab=trimmb3}
N 3380 2480 3460 2480 {lab=VSS}
C {devices/lab_pin.sym} 3460 2480 0 1 {name=l308 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3680 2480 0 0 {name=MTCM3_3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3660 2480 3620 2480 {lab=xm}
C {devices/lab_pin.sym} 3620 2480 0 0 {name=l309 lab=xm}
N 3700 2450 3700 2420 {lab=trimmb3}
C {devices/lab_pin.sym} 3700 2420 0 1 {name=l310 lab=trimmb3}
N 3700 2510 3700 2540 {lab=trimmb3}
C {devices/lab_pin.sym} 3700 2540 0 1 {name=l311 lab=trimmb3}
N 3700 2480 3780 2480 {lab=VSS}
C {devices/lab_pin.sym} 3780 2480 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 2680 0 0 {name=MTCM3_4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2700 2680 2660 2680 {lab=xm}
C {devices/lab_pin.sym} 2660 2680 0 0 {name=l313 lab=xm}
N 2740 2650 2740 2620 {lab=trimmb3}
C {devices/lab_pin.sym} 2740 2620 0 1 {name=l314 lab=trimmb3}
N 2740 2710 2740 2740 {lab=trimmb3}
C {devices/lab_pin.sym} 2740 2740 0 1 {name=l315 lab=trimmb3}
N 2740 2680 2820 2680 {lab=VSS}
C {devices/lab_pin.sym} 2820 2680 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3040 2680 0 0 {name=MTCM3_5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3020 2680 2980 2680 {lab=xm}
C {devices/lab_pin.sym} 2980 2680 0 0 {name=l317 lab=xm}
N 3060 2650 3060 2620 {lab=trimmb3}
C {devices/lab_pin.sym} 3060 2620 0 1 {name=l318 lab=trimmb3}
N 3060 2710 3060 2740 {lab=trimmb3}
C {devices/lab_pin.sym} 3060 2740 0 1 {name=l319 lab=trimmb3}
N 3060 2680 3140 2680 {lab=VSS}
C {devices/lab_pin.sym} 3140 2680 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3360 2680 0 0 {name=MTCM3_6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3340 2680 3300 2680 {lab=xm}
C {devices/lab_pin.sym} 3300 2680 0 0 {name=l321 lab=xm}
N 3380 2650 3380 2620 {lab=trimmb3}
C {devices/lab_pin.sym} 3380 2620 0 1 {name=l322 lab=trimmb3}
N 3380 2710 3380 2740 {lab=trimmb3}
C {devices/lab_pin.sym} 3380 2740 0 1 {name=l323 lab=trimmb3}
N 3380 2680 3460 2680 {lab=VSS}
C {devices/lab_pin.sym} 3460 2680 0 1 {name=l324 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3680 2680 0 0 {name=MTCM3_7
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3660 2680 3620 2680 {lab=xm}
C {devices/lab_pin.sym} 3620 2680 0 0 {name=l325 lab=xm}
N 3700 2650 3700 2620 {lab=trimmb3}
C {devices/lab_pin.sym} 3700 2620 0 1 {name=l326 lab=trimmb3}
N 3700 2710 3700 2740 {lab=trimmb3}
C {devices/lab_pin.sym} 3700 2740 0 1 {name=l327 lab=trimmb3}
N 3700 2680 3780 2680 {lab=VSS}
C {devices/lab_pin.sym} 3780 2680 0 1 {name=l328 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 3040 0 0 {name=MTIMP4
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2220 3040 2180 3040 {lab=TRIMN[4]}
C {devices/lab_pin.sym} 2180 3040 0 0 {name=l329 lab=TRIMN[4]}
N 2260 3010 2260 2980 {lab=VDD}
C {devices/lab_pin.sym} 2260 2980 0 1 {name=l330 lab=VDD}
N 2260 3070 2260 3100 {lab=trimmb4}
C {devices/lab_pin.sym} 2260 3100 0 1 {name=l331 lab=trimmb4}
N 2260 3040 2340 3040 {lab=VDD}
C {devices/lab_pin.sym} 2340 3040 0 1 {name=l332 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 3240 0 0 {name=MTIMN4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2220 3240 2180 3240 {lab=TRIMN[4]}
C {devices/lab_pin.sym} 2180 3240 0 0 {name=l333 lab=TRIMN[4]}
N 2260 3210 2260 3180 {lab=trimmb4}
C {devices/lab_pin.sym} 2260 3180 0 1 {name=l334 lab=trimmb4}
N 2260 3270 2260 3300 {lab=VSS}
C {devices/lab_pin.sym} 2260 3300 0 1 {name=l335 lab=VSS}
N 2260 3240 2340 3240 {lab=VSS}
C {devices/lab_pin.sym} 2340 3240 0 1 {name=l336 lab=VSS}
T {bit 4} 2640 2940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 3040 0 0 {name=MTCM4_0
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2700 3040 2660 3040 {lab=xm}
C {devices/lab_pin.sym} 2660 3040 0 0 {name=l337 lab=xm}
N 2740 3010 2740 2980 {lab=trimmb4}
C {devices/lab_pin.sym} 2740 2980 0 1 {name=l338 lab=trimmb4}
N 2740 3070 2740 3100 {lab=trimmb4}
C {devices/lab_pin.sym} 2740 3100 0 1 {name=l339 lab=trimmb4}
N 2740 3040 2820 3040 {lab=VSS}
C {devices/lab_pin.sym} 2820 3040 0 1 {name=l340 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3040 3040 0 0 {name=MTCM4_1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3020 3040 2980 3040 {lab=xm}
C {devices/lab_pin.sym} 2980 3040 0 0 {name=l341 lab=xm}
N 3060 3010 3060 2980 {lab=trimmb4}
C {devices/lab_pin.sym} 3060 2980 0 1 {name=l342 lab=trimmb4}
N 3060 3070 3060 3100 {lab=trimmb4}
C {devices/lab_pin.sym} 3060 3100 0 1 {name=l343 lab=trimmb4}
N 3060 3040 3140 3040 {lab=VSS}
C {devices/lab_pin.sym} 3140 3040 0 1 {name=l344 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3360 3040 0 0 {name=MTCM4_2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3340 3040 3300 3040 {lab=xm}
C {devices/lab_pin.sym} 3300 3040 0 0 {name=l345 lab=xm}
N 3380 3010 3380 2980 {lab=trimmb4}
C {devices/lab_pin.sym} 3380 2980 0 1 {name=l346 lab=trimmb4}
N 3380 3070 3380 3100 {lab=trimmb4}
C {devices/lab_pin.sym} 3380 3100 0 1 {name=l347 lab=trimmb4}
N 3380 3040 3460 3040 {lab=VSS}
C {devices/lab_pin.sym} 3460 3040 0 1 {name=l348 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3680 3040 0 0 {name=MTCM4_3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3660 3040 3620 3040 {lab=xm}
C {devices/lab_pin.sym} 3620 3040 0 0 {name=l349 lab=xm}
N 3700 3010 3700 2980 {lab=trimmb4}
C {devices/lab_pin.sym} 3700 2980 0 1 {name=l350 lab=trimmb4}
N 3700 3070 3700 3100 {lab=trimmb4}
C {devices/lab_pin.sym} 3700 3100 0 1 {name=l351 lab=trimmb4}
N 3700 3040 3780 3040 {lab=VSS}
C {devices/lab_pin.sym} 3780 3040 0 1 {name=l352 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 3240 0 0 {name=MTCM4_4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2700 3240 2660 3240 {lab=xm}
C {devices/lab_pin.sym} 2660 3240 0 0 {name=l353 lab=xm}
N 2740 3210 2740 3180 {lab=trimmb4}
C {devices/lab_pin.sym} 2740 3180 0 1 {name=l354 lab=trimmb4}
N 2740 3270 2740 3300 {lab=trimmb4}
C {devices/lab_pin.sym} 2740 3300 0 1 {name=l355 lab=trimmb4}
N 2740 3240 2820 3240 {lab=VSS}
C {devices/lab_pin.sym} 2820 3240 0 1 {name=l356 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3040 3240 0 0 {name=MTCM4_5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3020 3240 2980 3240 {lab=xm}
C {devices/lab_pin.sym} 2980 3240 0 0 {name=l357 lab=xm}
N 3060 3210 3060 3180 {lab=trimmb4}
C {devices/lab_pin.sym} 3060 3180 0 1 {name=l358 lab=trimmb4}
N 3060 3270 3060 3300 {lab=trimmb4}
C {devices/lab_pin.sym} 3060 3300 0 1 {name=l359 lab=trimmb4}
N 3060 3240 3140 3240 {lab=VSS}
C {devices/lab_pin.sym} 3140 3240 0 1 {name=l360 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3360 3240 0 0 {name=MTCM4_6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3340 3240 3300 3240 {lab=xm}
C {devices/lab_pin.sym} 3300 3240 0 0 {name=l361 lab=xm}
N 3380 3210 3380 3180 {lab=trimmb4}
C {devices/lab_pin.sym} 3380 3180 0 1 {name=l362 lab=trimmb4}
N 3380 3270 3380 3300 {lab=trimmb4}
C {devices/lab_pin.sym} 3380 3300 0 1 {name=l363 lab=trimmb4}
N 3380 3240 3460 3240 {lab=VSS}
C {devices/lab_pin.sym} 3460 3240 0 1 {name=l364 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3680 3240 0 0 {name=MTCM4_7
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3660 3240 3620 3240 {lab=xm}
C {devices/lab_pin.sym} 3620 3240 0 0 {name=l365 lab=xm}
N 3700 3210 3700 3180 {lab=trimmb4}
C {devices/lab_pin.sym} 3700 3180 0 1 {name=l366 lab=trimmb4}
N 3700 3270 3700 3300 {lab=trimmb4}
C {devices/lab_pin.sym} 3700 3300 0 1 {name=l367 lab=trimmb4}
N 3700 3240 3780 3240 {lab=VSS}
C {devices/lab_pin.sym} 3780 3240 0 1 {name=l368 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 3440 0 0 {name=MTCM4_8
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2700 3440 2660 3440 {lab=xm}
C {devices/lab_pin.sym} 2660 3440 0 0 {name=l369 lab=xm}
N 2740 3410 2740 3380 {lab=trimmb4}
C {devices/lab_pin.sym} 2740 3380 0 1 {name=l370 lab=trimmb4}
N 2740 3470 2740 3500 {lab=trimmb4}
C {devices/lab_pin.sym} 2740 3500 0 1 {name=l371 lab=trimmb4}
N 2740 3440 2820 3440 {lab=VSS}
C {devices/lab_pin.sym} 2820 3440 0 1 {name=l372 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3040 3440 0 0 {name=MTCM4_9
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3020 3440 2980 3440 {lab=xm}
C {devices/lab_pin.sym} 2980 3440 0 0 {name=l373 lab=xm}
N 3060 3410 3060 3380 {lab=trimmb4}
C {devices/lab_pin.sym} 3060 3380 0 1 {name=l374 lab=trimmb4}
N 3060 3470 3060 3500 {lab=trimmb4}
C {devices/lab_pin.sym} 3060 3500 0 1 {name=l375 lab=trimmb4}
N 3060 3440 3140 3440 {lab=VSS}
C {devices/lab_pin.sym} 3140 3440 0 1 {name=l376 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3360 3440 0 0 {name=MTCM4_10
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3340 3440 3300 3440 {lab=xm}
C {devices/lab_pin.sym} 3300 3440 0 0 {name=l377 lab=xm}
N 3380 3410 3380 3380 {lab=trimmb4}
C {devices/lab_pin.sym} 3380 3380 0 1 {name=l378 lab=trimmb4}
N 3380 3470 3380 3500 {lab=trimmb4}
C {devices/lab_pin.sym} 3380 3500 0 1 {name=l379 lab=trimmb4}
N 3380 3440 3460 3440 {lab=VSS}
C {devices/lab_pin.sym} 3460 3440 0 1 {name=l380 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3680 3440 0 0 {name=MTCM4_11
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3660 3440 3620 3440 {lab=xm}
C {devices/lab_pin.sym} 3620 3440 0 0 {name=l381 lab=xm}
N 3700 3410 3700 3380 {lab=trimmb4}
C {devices/lab_pin.sym} 3700 3380 0 1 {name=l382 lab=trimmb4}
N 3700 3470 3700 3500 {lab=trimmb4}
C {devices/lab_pin.sym} 3700 3500 0 1 {name=l383 lab=trimmb4}
N 3700 3440 3780 3440 {lab=VSS}
C {devices/lab_pin.sym} 3780 3440 0 1 {name=l384 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 3640 0 0 {name=MTCM4_12
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2700 3640 2660 3640 {lab=xm}
C {devices/lab_pin.sym} 2660 3640 0 0 {name=l385 lab=xm}
N 2740 3610 2740 3580 {lab=trimmb4}
C {devices/lab_pin.sym} 2740 3580 0 1 {name=l386 lab=trimmb4}
N 2740 3670 2740 3700 {lab=trimmb4}
C {devices/lab_pin.sym} 2740 3700 0 1 {name=l387 lab=trimmb4}
N 2740 3640 2820 3640 {lab=VSS}
C {devices/lab_pin.sym} 2820 3640 0 1 {name=l388 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3040 3640 0 0 {name=MTCM4_13
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3020 3640 2980 3640 {lab=xm}
C {devices/lab_pin.sym} 2980 3640 0 0 {name=l389 lab=xm}
N 3060 3610 3060 3580 {lab=trimmb4}
C {devices/lab_pin.sym} 3060 3580 0 1 {name=l390 lab=trimmb4}
N 3060 3670 3060 3700 {lab=trimmb4}
C {devices/lab_pin.sym} 3060 3700 0 1 {name=l391 lab=trimmb4}
N 3060 3640 3140 3640 {lab=VSS}
C {devices/lab_pin.sym} 3140 3640 0 1 {name=l392 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3360 3640 0 0 {name=MTCM4_14
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3340 3640 3300 3640 {lab=xm}
C {devices/lab_pin.sym} 3300 3640 0 0 {name=l393 lab=xm}
N 3380 3610 3380 3580 {lab=trimmb4}
C {devices/lab_pin.sym} 3380 3580 0 1 {name=l394 lab=trimmb4}
N 3380 3670 3380 3700 {lab=trimmb4}
C {devices/lab_pin.sym} 3380 3700 0 1 {name=l395 lab=trimmb4}
N 3380 3640 3460 3640 {lab=VSS}
C {devices/lab_pin.sym} 3460 3640 0 1 {name=l396 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3680 3640 0 0 {name=MTCM4_15
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3660 3640 3620 3640 {lab=xm}
C {devices/lab_pin.sym} 3620 3640 0 0 {name=l397 lab=xm}
N 3700 3610 3700 3580 {lab=trimmb4}
C {devices/lab_pin.sym} 3700 3580 0 1 {name=l398 lab=trimmb4}
N 3700 3670 3700 3700 {lab=trimmb4}
C {devices/lab_pin.sym} 3700 3700 0 1 {name=l399 lab=trimmb4}
N 3700 3640 3780 3640 {lab=VSS}
C {devices/lab_pin.sym} 3780 3640 0 1 {name=l400 lab=VSS}
