v {xschem version=3.4.7 file_version=1.2 * Written by tclsh bin/valdra schematic from design/sizes.tcl. Do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {@symname} 0 85 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -105 0 0 0.25 0.25 {hcenter=true}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
L 4 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} 0 40 0 0 0.2 0.2 {hcenter=true}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VIP dir=in}
T {VIP} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VIM dir=in}
T {VIM} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLKC dir=in}
T {CLKC} -75 -6 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
T {OUTP} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTM dir=out}
T {OUTM} 75 14 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIMP[4:0] dir=in}
T {TRIMP[4:0]} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIMN[4:0] dir=in}
T {TRIMN[4:0]} -75 34 0 0 0.2 0.2 {}
