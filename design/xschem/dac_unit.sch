v {xschem version=3.4.7 file_version=1.2 * Written by tclsh bin/valdra schematic from design/sizes.tcl. Do not edit.
}
G {}
K {}
V {}
S {}
E {}
T {DAC unit, written by tclsh bin/valdra schematic from design/sizes.tcl} -640 -360 0 0 0.6 0.6 {}
T {Ports} -640 -180 0 0 0.4 0.4 {}
C {devices/iopin.sym} -640 -40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -640 0 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -640 40 0 0 {name=p3 lab=VCP}
C {devices/iopin.sym} -640 80 0 0 {name=p4 lab=VCM}
C {devices/iopin.sym} -640 120 0 0 {name=p5 lab=INA}
C {devices/iopin.sym} -640 160 0 0 {name=p6 lab=INB}
C {devices/iopin.sym} -640 200 0 0 {name=p7 lab=NA}
C {devices/iopin.sym} -640 240 0 0 {name=p8 lab=NB}
C {devices/iopin.sym} -640 280 0 0 {name=p9 lab=PA}
C {devices/iopin.sym} -640 320 0 0 {name=p10 lab=PB}
C {devices/ipin.sym} -400 360 0 0 {name=p11 lab=LD}
C {devices/ipin.sym} -400 400 0 0 {name=p12 lab=SAD}
C {devices/ipin.sym} -400 440 0 0 {name=p13 lab=SAC}
C {devices/ipin.sym} -400 480 0 0 {name=p14 lab=RS}
T {Unit capacitor halves} -80 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CPA
model=cap_mim_m3_1
W=4.18
L=4.18
MF=1
spiceprefix=X
}
N 0 -30 0 -60 {lab=PA}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l1 lab=PA}
N 0 30 0 60 {lab=PB}
C {devices/lab_pin.sym} 0 60 0 1 {name=l2 lab=PB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=CPB
model=cap_mim_m3_1
W=4.18
L=4.18
MF=1
spiceprefix=X
}
N 160 -30 160 -60 {lab=PB}
C {devices/lab_pin.sym} 160 -60 0 1 {name=l3 lab=PB}
N 160 30 160 60 {lab=PA}
C {devices/lab_pin.sym} 160 60 0 1 {name=l4 lab=PA}
T {Switches on plate PA} 400 -180 0 0 0.4 0.4 {}
T {LD, reference size} 400 -110 0 0 0.3 0.3 {}
C {tgate.sym} 480 0 0 0 {name=XLDA}
N 480 -50 480 -80 {lab=VDD}
C {devices/lab_pin.sym} 480 -80 0 1 {name=l5 lab=VDD}
N 480 50 480 80 {lab=VSS}
C {devices/lab_pin.sym} 480 80 0 1 {name=l6 lab=VSS}
N 380 -10 340 -10 {lab=INA}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l7 lab=INA}
N 580 -10 620 -10 {lab=PA}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l8 lab=PA}
N 380 10 340 10 {lab=LD}
C {devices/lab_pin.sym} 340 10 0 0 {name=l9 lab=LD}
T {SAD, rail size} 760 -110 0 0 0.3 0.3 {}
C {tgate.sym} 840 0 0 0 {name=XSADA}
N 840 -50 840 -80 {lab=VDD}
C {devices/lab_pin.sym} 840 -80 0 1 {name=l10 lab=VDD}
N 840 50 840 80 {lab=VSS}
C {devices/lab_pin.sym} 840 80 0 1 {name=l11 lab=VSS}
N 740 -10 700 -10 {lab=PA}
C {devices/lab_pin.sym} 700 -10 0 0 {name=l12 lab=PA}
N 940 -10 980 -10 {lab=VCP}
C {devices/lab_pin.sym} 980 -10 0 1 {name=l13 lab=VCP}
N 740 10 700 10 {lab=SAD}
C {devices/lab_pin.sym} 700 10 0 0 {name=l14 lab=SAD}
T {SAC, rail size} 1120 -110 0 0 0.3 0.3 {}
C {tgate.sym} 1200 0 0 0 {name=XSACA}
N 1200 -50 1200 -80 {lab=VDD}
C {devices/lab_pin.sym} 1200 -80 0 1 {name=l15 lab=VDD}
N 1200 50 1200 80 {lab=VSS}
C {devices/lab_pin.sym} 1200 80 0 1 {name=l16 lab=VSS}
N 1100 -10 1060 -10 {lab=PA}
C {devices/lab_pin.sym} 1060 -10 0 0 {name=l17 lab=PA}
N 1300 -10 1340 -10 {lab=VCM}
C {devices/lab_pin.sym} 1340 -10 0 1 {name=l18 lab=VCM}
N 1100 10 1060 10 {lab=SAC}
C {devices/lab_pin.sym} 1060 10 0 0 {name=l19 lab=SAC}
T {RS, sharing size} 1480 -110 0 0 0.3 0.3 {}
C {tgate.sym} 1560 0 0 0 {name=XRSA}
N 1560 -50 1560 -80 {lab=VDD}
C {devices/lab_pin.sym} 1560 -80 0 1 {name=l20 lab=VDD}
N 1560 50 1560 80 {lab=VSS}
C {devices/lab_pin.sym} 1560 80 0 1 {name=l21 lab=VSS}
N 1460 -10 1420 -10 {lab=PA}
C {devices/lab_pin.sym} 1420 -10 0 0 {name=l22 lab=PA}
N 1660 -10 1700 -10 {lab=NA}
C {devices/lab_pin.sym} 1700 -10 0 1 {name=l23 lab=NA}
N 1460 10 1420 10 {lab=RS}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l24 lab=RS}
T {Switches on plate PB} 400 180 0 0 0.4 0.4 {}
T {LD, reference size} 400 250 0 0 0.3 0.3 {}
C {tgate.sym} 480 360 0 0 {name=XLDB}
N 480 310 480 280 {lab=VDD}
C {devices/lab_pin.sym} 480 280 0 1 {name=l25 lab=VDD}
N 480 410 480 440 {lab=VSS}
C {devices/lab_pin.sym} 480 440 0 1 {name=l26 lab=VSS}
N 380 350 340 350 {lab=INB}
C {devices/lab_pin.sym} 340 350 0 0 {name=l27 lab=INB}
N 580 350 620 350 {lab=PB}
C {devices/lab_pin.sym} 620 350 0 1 {name=l28 lab=PB}
N 380 370 340 370 {lab=LD}
C {devices/lab_pin.sym} 340 370 0 0 {name=l29 lab=LD}
T {SAD, rail size} 760 250 0 0 0.3 0.3 {}
C {tgate.sym} 840 360 0 0 {name=XSADB}
N 840 310 840 280 {lab=VDD}
C {devices/lab_pin.sym} 840 280 0 1 {name=l30 lab=VDD}
N 840 410 840 440 {lab=VSS}
C {devices/lab_pin.sym} 840 440 0 1 {name=l31 lab=VSS}
N 740 350 700 350 {lab=PB}
C {devices/lab_pin.sym} 700 350 0 0 {name=l32 lab=PB}
N 940 350 980 350 {lab=VCM}
C {devices/lab_pin.sym} 980 350 0 1 {name=l33 lab=VCM}
N 740 370 700 370 {lab=SAD}
C {devices/lab_pin.sym} 700 370 0 0 {name=l34 lab=SAD}
T {SAC, rail size} 1120 250 0 0 0.3 0.3 {}
C {tgate.sym} 1200 360 0 0 {name=XSACB}
N 1200 310 1200 280 {lab=VDD}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l35 lab=VDD}
N 1200 410 1200 440 {lab=VSS}
C {devices/lab_pin.sym} 1200 440 0 1 {name=l36 lab=VSS}
N 1100 350 1060 350 {lab=PB}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l37 lab=PB}
N 1300 350 1340 350 {lab=VCP}
C {devices/lab_pin.sym} 1340 350 0 1 {name=l38 lab=VCP}
N 1100 370 1060 370 {lab=SAC}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l39 lab=SAC}
T {RS, sharing size} 1480 250 0 0 0.3 0.3 {}
C {tgate.sym} 1560 360 0 0 {name=XRSB}
N 1560 310 1560 280 {lab=VDD}
C {devices/lab_pin.sym} 1560 280 0 1 {name=l40 lab=VDD}
N 1560 410 1560 440 {lab=VSS}
C {devices/lab_pin.sym} 1560 440 0 1 {name=l41 lab=VSS}
N 1460 350 1420 350 {lab=PB}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l42 lab=PB}
N 1660 350 1700 350 {lab=NB}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l43 lab=NB}
N 1460 370 1420 370 {lab=RS}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l44 lab=RS}
