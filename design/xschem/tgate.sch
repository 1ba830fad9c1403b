v {xschem version=3.4.7 file_version=1.2 * Written by tclsh bin/valdra schematic from design/sizes.tcl. Do not edit.
}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate, written by tclsh bin/valdra schematic from design/sizes.tcl} -640 -360 0 0 0.6 0.6 {}
T {Ports} -640 -180 0 0 0.4 0.4 {}
C {devices/iopin.sym} -640 -40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -640 0 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -640 40 0 0 {name=p3 lab=A}
C {devices/iopin.sym} -640 80 0 0 {name=p4 lab=B}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=EN}
T {Switch, bodies on the rails} -80 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSWP
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -20 0 -60 0 {lab=enb}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 lab=enb}
N 20 -30 20 -60 {lab=B}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 lab=B}
N 20 30 20 60 {lab=A}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 lab=A}
N 20 0 100 0 {lab=VDD}
C {devices/lab_pin.sym} 100 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSWN
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -20 200 -60 200 {lab=EN}
C {devices/lab_pin.sym} -60 200 0 0 {name=l5 lab=EN}
N 20 170 20 140 {lab=A}
C {devices/lab_pin.sym} 20 140 0 1 {name=l6 lab=A}
N 20 230 20 260 {lab=B}
C {devices/lab_pin.sym} 20 260 0 1 {name=l7 lab=B}
N 20 200 100 200 {lab=VSS}
C {devices/lab_pin.sym} 100 200 0 1 {name=l8 lab=VSS}
T {Inverter} 240 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MINVP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 300 0 260 0 {lab=EN}
C {devices/lab_pin.sym} 260 0 0 0 {name=l9 lab=EN}
N 340 -30 340 -60 {lab=VDD}
C {devices/lab_pin.sym} 340 -60 0 1 {name=l10 lab=VDD}
N 340 30 340 60 {lab=enb}
C {devices/lab_pin.sym} 340 60 0 1 {name=l11 lab=enb}
N 340 0 420 0 {lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MINVN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 300 200 260 200 {lab=EN}
C {devices/lab_pin.sym} 260 200 0 0 {name=l13 lab=EN}
N 340 170 340 140 {lab=enb}
C {devices/lab_pin.sym} 340 140 0 1 {name=l14 lab=enb}
N 340 230 340 260 {lab=VSS}
C {devices/lab_pin.sym} 340 260 0 1 {name=l15 lab=VSS}
N 340 200 420 200 {lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
