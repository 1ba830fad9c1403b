v {xschem version=3.4.7 file_version=1.2 * Written by tclsh bin/valdra schematic from design/sizes.tcl. Do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
T {@symname} 0 65 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -85 0 0 0.25 0.25 {hcenter=true}
L 4 0 -60 0 -40 {}
T {VDD} 0 -35 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 60 0 40 {}
T {VSS} 0 20 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 -100 -20 -80 -20 {}
T {VIP} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VIP dir=in}
L 4 -100 0 -80 0 {}
T {VIM} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VIM dir=in}
L 4 80 -20 100 -20 {}
T {VCP} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VCP dir=inout}
L 4 80 0 100 0 {}
T {VCM} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VCM dir=inout}
L 4 -100 20 -80 20 {}
T {SAMPLE} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SAMPLE dir=in}
