v {xschem version=3.4.7 file_version=1.2 * Written by tclsh bin/valdra schematic from design/sizes.tcl. Do not edit.
}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampler, written by tclsh bin/valdra schematic from design/sizes.tcl} -640 -360 0 0 0.6 0.6 {}
T {Ports} -640 -180 0 0 0.4 0.4 {}
C {devices/iopin.sym} -640 -40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -640 0 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=VIP}
C {devices/ipin.sym} -400 80 0 0 {name=p4 lab=VIM}
C {devices/iopin.sym} -640 120 0 0 {name=p5 lab=VCP}
C {devices/iopin.sym} -640 160 0 0 {name=p6 lab=VCM}
C {devices/ipin.sym} -400 200 0 0 {name=p7 lab=SAMPLE}
T {Half p, VIP to VCP} -80 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSWITCH_P
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175
as=0.2175
pd=2.08
ps=2.08
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N -20 0 -60 0 {lab=gate_p}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 lab=gate_p}
N 20 -30 20 -60 {lab=VIP}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 lab=VIP}
N 20 30 20 60 {lab=VCP}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 lab=VCP}
N 20 0 100 0 {lab=VSS}
C {devices/lab_pin.sym} 100 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MFOLLOW_P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 300 0 260 0 {lab=gate_p}
C {devices/lab_pin.sym} 260 0 0 0 {name=l5 lab=gate_p}
N 340 -30 340 -60 {lab=VIP}
C {devices/lab_pin.sym} 340 -60 0 1 {name=l6 lab=VIP}
N 340 30 340 60 {lab=bottom_p}
C {devices/lab_pin.sym} 340 60 0 1 {name=l7 lab=bottom_p}
N 340 0 420 0 {lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MJOIN_P
W=1.0
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N 620 0 580 0 {lab=drive_p}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 lab=drive_p}
N 660 -30 660 -60 {lab=top_p}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l10 lab=top_p}
N 660 30 660 60 {lab=gate_p}
C {devices/lab_pin.sym} 660 60 0 1 {name=l11 lab=gate_p}
N 660 0 740 0 {lab=top_p}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=top_p}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MKEEP_P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 940 0 900 0 {lab=gate_p}
C {devices/lab_pin.sym} 900 0 0 0 {name=l13 lab=gate_p}
N 980 -30 980 -60 {lab=drive_p}
C {devices/lab_pin.sym} 980 -60 0 1 {name=l14 lab=drive_p}
N 980 30 980 60 {lab=bottom_p}
C {devices/lab_pin.sym} 980 60 0 1 {name=l15 lab=bottom_p}
N 980 0 1060 0 {lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MSTART_P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 1260 0 1220 0 {lab=sample_delayed}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l17 lab=sample_delayed}
N 1300 -30 1300 -60 {lab=drive_p}
C {devices/lab_pin.sym} 1300 -60 0 1 {name=l18 lab=drive_p}
N 1300 30 1300 60 {lab=bottom_p}
C {devices/lab_pin.sym} 1300 60 0 1 {name=l19 lab=bottom_p}
N 1300 0 1380 0 {lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MSTOP_P
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N 1580 0 1540 0 {lab=sample_delayed}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l21 lab=sample_delayed}
N 1620 -30 1620 -60 {lab=VDD}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l22 lab=VDD}
N 1620 30 1620 60 {lab=drive_p}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l23 lab=drive_p}
N 1620 0 1700 0 {lab=VDD}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MCHARGE_P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 1900 0 1860 0 {lab=boosted}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l25 lab=boosted}
N 1940 -30 1940 -60 {lab=VDD}
C {devices/lab_pin.sym} 1940 -60 0 1 {name=l26 lab=VDD}
N 1940 30 1940 60 {lab=top_p}
C {devices/lab_pin.sym} 1940 60 0 1 {name=l27 lab=top_p}
N 1940 0 2020 0 {lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MGROUND_P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 2220 0 2180 0 {lab=sample_bar}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l29 lab=sample_bar}
N 2260 -30 2260 -60 {lab=bottom_p}
C {devices/lab_pin.sym} 2260 -60 0 1 {name=l30 lab=bottom_p}
N 2260 30 2260 60 {lab=VSS}
C {devices/lab_pin.sym} 2260 60 0 1 {name=l31 lab=VSS}
N 2260 0 2340 0 {lab=VSS}
C {devices/lab_pin.sym} 2340 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=MCASCODE_P
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 2540 0 2500 0 {lab=VDD}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l33 lab=VDD}
N 2580 -30 2580 -60 {lab=gate_p}
C {devices/lab_pin.sym} 2580 -60 0 1 {name=l34 lab=gate_p}
N 2580 30 2580 60 {lab=middle_p}
C {devices/lab_pin.sym} 2580 60 0 1 {name=l35 lab=middle_p}
N 2580 0 2660 0 {lab=VSS}
C {devices/lab_pin.sym} 2660 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 0 0 0 {name=MRELEASE_P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 2860 0 2820 0 {lab=release}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l37 lab=release}
N 2900 -30 2900 -60 {lab=middle_p}
C {devices/lab_pin.sym} 2900 -60 0 1 {name=l38 lab=middle_p}
N 2900 30 2900 60 {lab=VSS}
C {devices/lab_pin.sym} 2900 60 0 1 {name=l39 lab=VSS}
N 2900 0 2980 0 {lab=VSS}
C {devices/lab_pin.sym} 2980 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=CBOOST_P
model=cap_mim_m3_1
W=4.16
L=4.16
MF=1
spiceprefix=X
}
N 0 210 0 180 {lab=top_p}
C {devices/lab_pin.sym} 0 180 0 1 {name=l41 lab=top_p}
N 0 270 0 300 {lab=bottom_p}
C {devices/lab_pin.sym} 0 300 0 1 {name=l42 lab=bottom_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 240 0 0 {name=CBOTTOM_P
model=cap_mim_m3_1
W=5.0
L=5.0
MF=1
spiceprefix=X
}
N 320 210 320 180 {lab=bottom_p}
C {devices/lab_pin.sym} 320 180 0 1 {name=l43 lab=bottom_p}
N 320 270 320 300 {lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l44 lab=VSS}
T {Half m, VIM to VCM} -80 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=MSWITCH_M
W=0.75
L=0.15
nf=1
mult=1
ad=0.2175
as=0.2175
pd=2.08
ps=2.08
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N -20 680 -60 680 {lab=gate_m}
C {devices/lab_pin.sym} -60 680 0 0 {name=l45 lab=gate_m}
N 20 650 20 620 {lab=VIM}
C {devices/lab_pin.sym} 20 620 0 1 {name=l46 lab=VIM}
N 20 710 20 740 {lab=VCM}
C {devices/lab_pin.sym} 20 740 0 1 {name=l47 lab=VCM}
N 20 680 100 680 {lab=VSS}
C {devices/lab_pin.sym} 100 680 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 680 0 0 {name=MFOLLOW_M
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 300 680 260 680 {lab=gate_m}
C {devices/lab_pin.sym} 260 680 0 0 {name=l49 lab=gate_m}
N 340 650 340 620 {lab=VIM}
C {devices/lab_pin.sym} 340 620 0 1 {name=l50 lab=VIM}
N 340 710 340 740 {lab=bottom_m}
C {devices/lab_pin.sym} 340 740 0 1 {name=l51 lab=bottom_m}
N 340 680 420 680 {lab=VSS}
C {devices/lab_pin.sym} 420 680 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 680 0 0 {name=MJOIN_M
W=1.0
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N 620 680 580 680 {lab=drive_m}
C {devices/lab_pin.sym} 580 680 0 0 {name=l53 lab=drive_m}
N 660 650 660 620 {lab=top_m}
C {devices/lab_pin.sym} 660 620 0 1 {name=l54 lab=top_m}
N 660 710 660 740 {lab=gate_m}
C {devices/lab_pin.sym} 660 740 0 1 {name=l55 lab=gate_m}
N 660 680 740 680 {lab=top_m}
C {devices/lab_pin.sym} 740 680 0 1 {name=l56 lab=top_m}
C {sky130_fd_pr/nfet_01v8.sym} 960 680 0 0 {name=MKEEP_M
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 940 680 900 680 {lab=gate_m}
C {devices/lab_pin.sym} 900 680 0 0 {name=l57 lab=gate_m}
N 980 650 980 620 {lab=drive_m}
C {devices/lab_pin.sym} 980 620 0 1 {name=l58 lab=drive_m}
N 980 710 980 740 {lab=bottom_m}
C {devices/lab_pin.sym} 980 740 0 1 {name=l59 lab=bottom_m}
N 980 680 1060 680 {lab=VSS}
C {devices/lab_pin.sym} 1060 680 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 680 0 0 {name=MSTART_M
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 1260 680 1220 680 {lab=sample_delayed}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l61 lab=sample_delayed}
N 1300 650 1300 620 {lab=drive_m}
C {devices/lab_pin.sym} 1300 620 0 1 {name=l62 lab=drive_m}
N 1300 710 1300 740 {lab=bottom_m}
C {devices/lab_pin.sym} 1300 740 0 1 {name=l63 lab=bottom_m}
N 1300 680 1380 680 {lab=VSS}
C {devices/lab_pin.sym} 1380 680 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 680 0 0 {name=MSTOP_M
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N 1580 680 1540 680 {lab=sample_delayed}
C {devices/lab_pin.sym} 1540 680 0 0 {name=l65 lab=sample_delayed}
N 1620 650 1620 620 {lab=VDD}
C {devices/lab_pin.sym} 1620 620 0 1 {name=l66 lab=VDD}
N 1620 710 1620 740 {lab=drive_m}
C {devices/lab_pin.sym} 1620 740 0 1 {name=l67 lab=drive_m}
N 1620 680 1700 680 {lab=VDD}
C {devices/lab_pin.sym} 1700 680 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 680 0 0 {name=MCHARGE_M
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 1900 680 1860 680 {lab=boosted}
C {devices/lab_pin.sym} 1860 680 0 0 {name=l69 lab=boosted}
N 1940 650 1940 620 {lab=VDD}
C {devices/lab_pin.sym} 1940 620 0 1 {name=l70 lab=VDD}
N 1940 710 1940 740 {lab=top_m}
C {devices/lab_pin.sym} 1940 740 0 1 {name=l71 lab=top_m}
N 1940 680 2020 680 {lab=VSS}
C {devices/lab_pin.sym} 2020 680 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 680 0 0 {name=MGROUND_M
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 2220 680 2180 680 {lab=sample_bar}
C {devices/lab_pin.sym} 2180 680 0 0 {name=l73 lab=sample_bar}
N 2260 650 2260 620 {lab=bottom_m}
C {devices/lab_pin.sym} 2260 620 0 1 {name=l74 lab=bottom_m}
N 2260 710 2260 740 {lab=VSS}
C {devices/lab_pin.sym} 2260 740 0 1 {name=l75 lab=VSS}
N 2260 680 2340 680 {lab=VSS}
C {devices/lab_pin.sym} 2340 680 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 680 0 0 {name=MCASCODE_M
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 2540 680 2500 680 {lab=VDD}
C {devices/lab_pin.sym} 2500 680 0 0 {name=l77 lab=VDD}
N 2580 650 2580 620 {lab=gate_m}
C {devices/lab_pin.sym} 2580 620 0 1 {name=l78 lab=gate_m}
N 2580 710 2580 740 {lab=middle_m}
C {devices/lab_pin.sym} 2580 740 0 1 {name=l79 lab=middle_m}
N 2580 680 2660 680 {lab=VSS}
C {devices/lab_pin.sym} 2660 680 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 680 0 0 {name=MRELEASE_M
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 2860 680 2820 680 {lab=release}
C {devices/lab_pin.sym} 2820 680 0 0 {name=l81 lab=release}
N 2900 650 2900 620 {lab=middle_m}
C {devices/lab_pin.sym} 2900 620 0 1 {name=l82 lab=middle_m}
N 2900 710 2900 740 {lab=VSS}
C {devices/lab_pin.sym} 2900 740 0 1 {name=l83 lab=VSS}
N 2900 680 2980 680 {lab=VSS}
C {devices/lab_pin.sym} 2980 680 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 920 0 0 {name=CBOOST_M
model=cap_mim_m3_1
W=4.16
L=4.16
MF=1
spiceprefix=X
}
N 0 890 0 860 {lab=top_m}
C {devices/lab_pin.sym} 0 860 0 1 {name=l85 lab=top_m}
N 0 950 0 980 {lab=bottom_m}
C {devices/lab_pin.sym} 0 980 0 1 {name=l86 lab=bottom_m}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 920 0 0 {name=CBOTTOM_M
model=cap_mim_m3_1
W=5.0
L=5.0
MF=1
spiceprefix=X
}
N 320 890 320 860 {lab=bottom_m}
C {devices/lab_pin.sym} 320 860 0 1 {name=l87 lab=bottom_m}
N 320 950 320 980 {lab=VSS}
C {devices/lab_pin.sym} 320 980 0 1 {name=l88 lab=VSS}
T {Control} -80 1180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1360 0 0 {name=MDELAY1_P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N -20 1360 -60 1360 {lab=SAMPLE}
C {devices/lab_pin.sym} -60 1360 0 0 {name=l89 lab=SAMPLE}
N 20 1330 20 1300 {lab=VDD}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l90 lab=VDD}
N 20 1390 20 1420 {lab=delay_1}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l91 lab=delay_1}
N 20 1360 100 1360 {lab=VDD}
C {devices/lab_pin.sym} 100 1360 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 1360 0 0 {name=MDELAY1_N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 300 1360 260 1360 {lab=SAMPLE}
C {devices/lab_pin.sym} 260 1360 0 0 {name=l93 lab=SAMPLE}
N 340 1330 340 1300 {lab=delay_1}
C {devices/lab_pin.sym} 340 1300 0 1 {name=l94 lab=delay_1}
N 340 1390 340 1420 {lab=VSS}
C {devices/lab_pin.sym} 340 1420 0 1 {name=l95 lab=VSS}
N 340 1360 420 1360 {lab=VSS}
C {devices/lab_pin.sym} 420 1360 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 1360 0 0 {name=MDELAY2_P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N 620 1360 580 1360 {lab=delay_1}
C {devices/lab_pin.sym} 580 1360 0 0 {name=l97 lab=delay_1}
N 660 1330 660 1300 {lab=VDD}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l98 lab=VDD}
N 660 1390 660 1420 {lab=delay_2}
C {devices/lab_pin.sym} 660 1420 0 1 {name=l99 lab=delay_2}
N 660 1360 740 1360 {lab=VDD}
C {devices/lab_pin.sym} 740 1360 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 1360 0 0 {name=MDELAY2_N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 940 1360 900 1360 {lab=delay_1}
C {devices/lab_pin.sym} 900 1360 0 0 {name=l101 lab=delay_1}
N 980 1330 980 1300 {lab=delay_2}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l102 lab=delay_2}
N 980 1390 980 1420 {lab=VSS}
C {devices/lab_pin.sym} 980 1420 0 1 {name=l103 lab=VSS}
N 980 1360 1060 1360 {lab=VSS}
C {devices/lab_pin.sym} 1060 1360 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1360 0 0 {name=MDELAY3_P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N 1260 1360 1220 1360 {lab=delay_2}
C {devices/lab_pin.sym} 1220 1360 0 0 {name=l105 lab=delay_2}
N 1300 1330 1300 1300 {lab=VDD}
C {devices/lab_pin.sym} 1300 1300 0 1 {name=l106 lab=VDD}
N 1300 1390 1300 1420 {lab=delay_3}
C {devices/lab_pin.sym} 1300 1420 0 1 {name=l107 lab=delay_3}
N 1300 1360 1380 1360 {lab=VDD}
C {devices/lab_pin.sym} 1380 1360 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1360 0 0 {name=MDELAY3_N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 1580 1360 1540 1360 {lab=delay_2}
C {devices/lab_pin.sym} 1540 1360 0 0 {name=l109 lab=delay_2}
N 1620 1330 1620 1300 {lab=delay_3}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l110 lab=delay_3}
N 1620 1390 1620 1420 {lab=VSS}
C {devices/lab_pin.sym} 1620 1420 0 1 {name=l111 lab=VSS}
N 1620 1360 1700 1360 {lab=VSS}
C {devices/lab_pin.sym} 1700 1360 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1360 0 0 {name=MDELAY4_P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N 1900 1360 1860 1360 {lab=delay_3}
C {devices/lab_pin.sym} 1860 1360 0 0 {name=l113 lab=delay_3}
N 1940 1330 1940 1300 {lab=VDD}
C {devices/lab_pin.sym} 1940 1300 0 1 {name=l114 lab=VDD}
N 1940 1390 1940 1420 {lab=sample_delayed}
C {devices/lab_pin.sym} 1940 1420 0 1 {name=l115 lab=sample_delayed}
N 1940 1360 2020 1360 {lab=VDD}
C {devices/lab_pin.sym} 2020 1360 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1360 0 0 {name=MDELAY4_N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 2220 1360 2180 1360 {lab=delay_3}
C {devices/lab_pin.sym} 2180 1360 0 0 {name=l117 lab=delay_3}
N 2260 1330 2260 1300 {lab=sample_delayed}
C {devices/lab_pin.sym} 2260 1300 0 1 {name=l118 lab=sample_delayed}
N 2260 1390 2260 1420 {lab=VSS}
C {devices/lab_pin.sym} 2260 1420 0 1 {name=l119 lab=VSS}
N 2260 1360 2340 1360 {lab=VSS}
C {devices/lab_pin.sym} 2340 1360 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1360 0 0 {name=MDELAY5_P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N 2540 1360 2500 1360 {lab=sample_delayed}
C {devices/lab_pin.sym} 2500 1360 0 0 {name=l121 lab=sample_delayed}
N 2580 1330 2580 1300 {lab=VDD}
C {devices/lab_pin.sym} 2580 1300 0 1 {name=l122 lab=VDD}
N 2580 1390 2580 1420 {lab=delay_5}
C {devices/lab_pin.sym} 2580 1420 0 1 {name=l123 lab=delay_5}
N 2580 1360 2660 1360 {lab=VDD}
C {devices/lab_pin.sym} 2660 1360 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1360 0 0 {name=MDELAY5_N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 2860 1360 2820 1360 {lab=sample_delayed}
C {devices/lab_pin.sym} 2820 1360 0 0 {name=l125 lab=sample_delayed}
N 2900 1330 2900 1300 {lab=delay_5}
C {devices/lab_pin.sym} 2900 1300 0 1 {name=l126 lab=delay_5}
N 2900 1390 2900 1420 {lab=VSS}
C {devices/lab_pin.sym} 2900 1420 0 1 {name=l127 lab=VSS}
N 2900 1360 2980 1360 {lab=VSS}
C {devices/lab_pin.sym} 2980 1360 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MDELAY6_P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N -20 1600 -60 1600 {lab=delay_5}
C {devices/lab_pin.sym} -60 1600 0 0 {name=l129 lab=delay_5}
N 20 1570 20 1540 {lab=VDD}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l130 lab=VDD}
N 20 1630 20 1660 {lab=sample_late}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l131 lab=sample_late}
N 20 1600 100 1600 {lab=VDD}
C {devices/lab_pin.sym} 100 1600 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 1600 0 0 {name=MDELAY6_N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 300 1600 260 1600 {lab=delay_5}
C {devices/lab_pin.sym} 260 1600 0 0 {name=l133 lab=delay_5}
N 340 1570 340 1540 {lab=sample_late}
C {devices/lab_pin.sym} 340 1540 0 1 {name=l134 lab=sample_late}
N 340 1630 340 1660 {lab=VSS}
C {devices/lab_pin.sym} 340 1660 0 1 {name=l135 lab=VSS}
N 340 1600 420 1600 {lab=VSS}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 1600 0 0 {name=MNAND_PA
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N 620 1600 580 1600 {lab=SAMPLE}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l137 lab=SAMPLE}
N 660 1570 660 1540 {lab=VDD}
C {devices/lab_pin.sym} 660 1540 0 1 {name=l138 lab=VDD}
N 660 1630 660 1660 {lab=sample_bar}
C {devices/lab_pin.sym} 660 1660 0 1 {name=l139 lab=sample_bar}
N 660 1600 740 1600 {lab=VDD}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 1600 0 0 {name=MNAND_PB
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N 940 1600 900 1600 {lab=sample_late}
C {devices/lab_pin.sym} 900 1600 0 0 {name=l141 lab=sample_late}
N 980 1570 980 1540 {lab=VDD}
C {devices/lab_pin.sym} 980 1540 0 1 {name=l142 lab=VDD}
N 980 1630 980 1660 {lab=sample_bar}
C {devices/lab_pin.sym} 980 1660 0 1 {name=l143 lab=sample_bar}
N 980 1600 1060 1600 {lab=VDD}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1600 0 0 {name=MNAND_NA
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 1260 1600 1220 1600 {lab=sample_late}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l145 lab=sample_late}
N 1300 1570 1300 1540 {lab=sample_bar}
C {devices/lab_pin.sym} 1300 1540 0 1 {name=l146 lab=sample_bar}
N 1300 1630 1300 1660 {lab=nand_middle}
C {devices/lab_pin.sym} 1300 1660 0 1 {name=l147 lab=nand_middle}
N 1300 1600 1380 1600 {lab=VSS}
C {devices/lab_pin.sym} 1380 1600 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MNAND_NB
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 1580 1600 1540 1600 {lab=SAMPLE}
C {devices/lab_pin.sym} 1540 1600 0 0 {name=l149 lab=SAMPLE}
N 1620 1570 1620 1540 {lab=nand_middle}
C {devices/lab_pin.sym} 1620 1540 0 1 {name=l150 lab=nand_middle}
N 1620 1630 1620 1660 {lab=VSS}
C {devices/lab_pin.sym} 1620 1660 0 1 {name=l151 lab=VSS}
N 1620 1600 1700 1600 {lab=VSS}
C {devices/lab_pin.sym} 1700 1600 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1600 0 0 {name=MNOR_PA
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N 1900 1600 1860 1600 {lab=SAMPLE}
C {devices/lab_pin.sym} 1860 1600 0 0 {name=l153 lab=SAMPLE}
N 1940 1570 1940 1540 {lab=VDD}
C {devices/lab_pin.sym} 1940 1540 0 1 {name=l154 lab=VDD}
N 1940 1630 1940 1660 {lab=nor_middle}
C {devices/lab_pin.sym} 1940 1660 0 1 {name=l155 lab=nor_middle}
N 1940 1600 2020 1600 {lab=VDD}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1600 0 0 {name=MNOR_PB
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N 2220 1600 2180 1600 {lab=sample_delayed}
C {devices/lab_pin.sym} 2180 1600 0 0 {name=l157 lab=sample_delayed}
N 2260 1570 2260 1540 {lab=nor_middle}
C {devices/lab_pin.sym} 2260 1540 0 1 {name=l158 lab=nor_middle}
N 2260 1630 2260 1660 {lab=release}
C {devices/lab_pin.sym} 2260 1660 0 1 {name=l159 lab=release}
N 2260 1600 2340 1600 {lab=VDD}
C {devices/lab_pin.sym} 2340 1600 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1600 0 0 {name=MNOR_NA
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 2540 1600 2500 1600 {lab=SAMPLE}
C {devices/lab_pin.sym} 2500 1600 0 0 {name=l161 lab=SAMPLE}
N 2580 1570 2580 1540 {lab=release}
C {devices/lab_pin.sym} 2580 1540 0 1 {name=l162 lab=release}
N 2580 1630 2580 1660 {lab=VSS}
C {devices/lab_pin.sym} 2580 1660 0 1 {name=l163 lab=VSS}
N 2580 1600 2660 1600 {lab=VSS}
C {devices/lab_pin.sym} 2660 1600 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1600 0 0 {name=MNOR_NB
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 2860 1600 2820 1600 {lab=sample_delayed}
C {devices/lab_pin.sym} 2820 1600 0 0 {name=l165 lab=sample_delayed}
N 2900 1570 2900 1540 {lab=release}
C {devices/lab_pin.sym} 2900 1540 0 1 {name=l166 lab=release}
N 2900 1630 2900 1660 {lab=VSS}
C {devices/lab_pin.sym} 2900 1660 0 1 {name=l167 lab=VSS}
N 2900 1600 2980 1600 {lab=VSS}
C {devices/lab_pin.sym} 2980 1600 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1840 0 0 {name=MRELEASE_BAR_P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N -20 1840 -60 1840 {lab=release}
C {devices/lab_pin.sym} -60 1840 0 0 {name=l169 lab=release}
N 20 1810 20 1780 {lab=VDD}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l170 lab=VDD}
N 20 1870 20 1900 {lab=release_bar}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l171 lab=release_bar}
N 20 1840 100 1840 {lab=VDD}
C {devices/lab_pin.sym} 100 1840 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 1840 0 0 {name=MRELEASE_BAR_N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 300 1840 260 1840 {lab=release}
C {devices/lab_pin.sym} 260 1840 0 0 {name=l173 lab=release}
N 340 1810 340 1780 {lab=release_bar}
C {devices/lab_pin.sym} 340 1780 0 1 {name=l174 lab=release_bar}
N 340 1870 340 1900 {lab=VSS}
C {devices/lab_pin.sym} 340 1900 0 1 {name=l175 lab=VSS}
N 340 1840 420 1840 {lab=VSS}
C {devices/lab_pin.sym} 420 1840 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 1840 0 0 {name=MRELEASE_LATE_P
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=pfet_01v8
spiceprefix=X
}
N 620 1840 580 1840 {lab=release_bar}
C {devices/lab_pin.sym} 580 1840 0 0 {name=l177 lab=release_bar}
N 660 1810 660 1780 {lab=VDD}
C {devices/lab_pin.sym} 660 1780 0 1 {name=l178 lab=VDD}
N 660 1870 660 1900 {lab=release_late}
C {devices/lab_pin.sym} 660 1900 0 1 {name=l179 lab=release_late}
N 660 1840 740 1840 {lab=VDD}
C {devices/lab_pin.sym} 740 1840 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 1840 0 0 {name=MRELEASE_LATE_N
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 940 1840 900 1840 {lab=release_bar}
C {devices/lab_pin.sym} 900 1840 0 0 {name=l181 lab=release_bar}
N 980 1810 980 1780 {lab=release_late}
C {devices/lab_pin.sym} 980 1780 0 1 {name=l182 lab=release_late}
N 980 1870 980 1900 {lab=VSS}
C {devices/lab_pin.sym} 980 1900 0 1 {name=l183 lab=VSS}
N 980 1840 1060 1840 {lab=VSS}
C {devices/lab_pin.sym} 1060 1840 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1840 0 0 {name=MPRIME_A
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 1260 1840 1220 1840 {lab=VDD}
C {devices/lab_pin.sym} 1220 1840 0 0 {name=l185 lab=VDD}
N 1300 1810 1300 1780 {lab=VDD}
C {devices/lab_pin.sym} 1300 1780 0 1 {name=l186 lab=VDD}
N 1300 1870 1300 1900 {lab=boosted}
C {devices/lab_pin.sym} 1300 1900 0 1 {name=l187 lab=boosted}
N 1300 1840 1380 1840 {lab=VSS}
C {devices/lab_pin.sym} 1380 1840 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1840 0 0 {name=MPRIME_B
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 1580 1840 1540 1840 {lab=VDD}
C {devices/lab_pin.sym} 1540 1840 0 0 {name=l189 lab=VDD}
N 1620 1810 1620 1780 {lab=VDD}
C {devices/lab_pin.sym} 1620 1780 0 1 {name=l190 lab=VDD}
N 1620 1870 1620 1900 {lab=boosted_bar}
C {devices/lab_pin.sym} 1620 1900 0 1 {name=l191 lab=boosted_bar}
N 1620 1840 1700 1840 {lab=VSS}
C {devices/lab_pin.sym} 1700 1840 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 1840 0 0 {name=CLOAD_DELAY_1
model=cap_mim_m3_1
W=1.5
L=1.5
MF=1
spiceprefix=X
}
N 1920 1810 1920 1780 {lab=delay_1}
C {devices/lab_pin.sym} 1920 1780 0 1 {name=l193 lab=delay_1}
N 1920 1870 1920 1900 {lab=VSS}
C {devices/lab_pin.sym} 1920 1900 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1840 0 0 {name=CLOAD_DELAY_2
model=cap_mim_m3_1
W=1.5
L=1.5
MF=1
spiceprefix=X
}
N 2240 1810 2240 1780 {lab=delay_2}
C {devices/lab_pin.sym} 2240 1780 0 1 {name=l195 lab=delay_2}
N 2240 1870 2240 1900 {lab=VSS}
C {devices/lab_pin.sym} 2240 1900 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 1840 0 0 {name=CLOAD_DELAY_3
model=cap_mim_m3_1
W=1.5
L=1.5
MF=1
spiceprefix=X
}
N 2560 1810 2560 1780 {lab=delay_3}
C {devices/lab_pin.sym} 2560 1780 0 1 {name=l197 lab=delay_3}
N 2560 1870 2560 1900 {lab=VSS}
C {devices/lab_pin.sym} 2560 1900 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 1840 0 0 {name=CLOAD_SAMPLE_DELAYED
model=cap_mim_m3_1
W=1.5
L=1.5
MF=1
spiceprefix=X
}
N 2880 1810 2880 1780 {lab=sample_delayed}
C {devices/lab_pin.sym} 2880 1780 0 1 {name=l199 lab=sample_delayed}
N 2880 1870 2880 1900 {lab=VSS}
C {devices/lab_pin.sym} 2880 1900 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2080 0 0 {name=CLOAD_DELAY_5
model=cap_mim_m3_1
W=1.5
L=1.5
MF=1
spiceprefix=X
}
N 0 2050 0 2020 {lab=delay_5}
C {devices/lab_pin.sym} 0 2020 0 1 {name=l201 lab=delay_5}
N 0 2110 0 2140 {lab=VSS}
C {devices/lab_pin.sym} 0 2140 0 1 {name=l202 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 2080 0 0 {name=CLOAD_SAMPLE_LATE
model=cap_mim_m3_1
W=1.5
L=1.5
MF=1
spiceprefix=X
}
N 320 2050 320 2020 {lab=sample_late}
C {devices/lab_pin.sym} 320 2020 0 1 {name=l203 lab=sample_late}
N 320 2110 320 2140 {lab=VSS}
C {devices/lab_pin.sym} 320 2140 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 2080 0 0 {name=CLOAD_SAMPLE_BAR
model=cap_mim_m3_1
W=1.5
L=1.5
MF=1
spiceprefix=X
}
N 640 2050 640 2020 {lab=sample_bar}
C {devices/lab_pin.sym} 640 2020 0 1 {name=l205 lab=sample_bar}
N 640 2110 640 2140 {lab=VSS}
C {devices/lab_pin.sym} 640 2140 0 1 {name=l206 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 2080 0 0 {name=CLOAD_RELEASE_BAR
model=cap_mim_m3_1
W=1.5
L=1.5
MF=1
spiceprefix=X
}
N 960 2050 960 2020 {lab=release_bar}
C {devices/lab_pin.sym} 960 2020 0 1 {name=l207 lab=release_bar}
N 960 2110 960 2140 {lab=VSS}
C {devices/lab_pin.sym} 960 2140 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 2080 0 0 {name=CLOAD_RELEASE_LATE
model=cap_mim_m3_1
W=1.5
L=1.5
MF=1
spiceprefix=X
}
N 1280 2050 1280 2020 {lab=release_late}
C {devices/lab_pin.sym} 1280 2020 0 1 {name=l209 lab=release_late}
N 1280 2110 1280 2140 {lab=VSS}
C {devices/lab_pin.sym} 1280 2140 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2080 0 0 {name=CRELEASE
model=cap_mim_m3_1
W=3.0
L=3.0
MF=1
spiceprefix=X
}
N 1600 2050 1600 2020 {lab=release}
C {devices/lab_pin.sym} 1600 2020 0 1 {name=l211 lab=release}
N 1600 2110 1600 2140 {lab=VSS}
C {devices/lab_pin.sym} 1600 2140 0 1 {name=l212 lab=VSS}
T {Clock doubler} -80 2340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2520 0 0 {name=MDOUBLER_A
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N -20 2520 -60 2520 {lab=boosted_bar}
C {devices/lab_pin.sym} -60 2520 0 0 {name=l213 lab=boosted_bar}
N 20 2490 20 2460 {lab=VDD}
C {devices/lab_pin.sym} 20 2460 0 1 {name=l214 lab=VDD}
N 20 2550 20 2580 {lab=boosted}
C {devices/lab_pin.sym} 20 2580 0 1 {name=l215 lab=boosted}
N 20 2520 100 2520 {lab=VSS}
C {devices/lab_pin.sym} 100 2520 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 2520 0 0 {name=MDOUBLER_B
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
model=nfet_01v8
spiceprefix=X
}
N 300 2520 260 2520 {lab=boosted}
C {devices/lab_pin.sym} 260 2520 0 0 {name=l217 lab=boosted}
N 340 2490 340 2460 {lab=VDD}
C {devices/lab_pin.sym} 340 2460 0 1 {name=l218 lab=VDD}
N 340 2550 340 2580 {lab=boosted_bar}
C {devices/lab_pin.sym} 340 2580 0 1 {name=l219 lab=boosted_bar}
N 340 2520 420 2520 {lab=VSS}
C {devices/lab_pin.sym} 420 2520 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 2520 0 0 {name=CDOUBLER_A
model=cap_mim_m3_1
W=3.2
L=3.2
MF=1
spiceprefix=X
}
N 640 2490 640 2460 {lab=boosted}
C {devices/lab_pin.sym} 640 2460 0 1 {name=l221 lab=boosted}
N 640 2550 640 2580 {lab=release_late}
C {devices/lab_pin.sym} 640 2580 0 1 {name=l222 lab=release_late}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 2520 0 0 {name=CDOUBLER_B
model=cap_mim_m3_1
W=3.2
L=3.2
MF=1
spiceprefix=X
}
N 960 2490 960 2460 {lab=boosted_bar}
C {devices/lab_pin.sym} 960 2460 0 1 {name=l223 lab=boosted_bar}
N 960 2550 960 2580 {lab=release_bar}
C {devices/lab_pin.sym} 960 2580 0 1 {name=l224 lab=release_bar}
