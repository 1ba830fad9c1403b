v {xschem version=3.4.7 file_version=1.2 * Written by tclsh bin/valdra schematic from design/sizes.tcl. Do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -80 -30 80 -30 80 30 -80 30 -80 -30 {}
T {@symname} 0 55 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -75 0 0 0.25 0.25 {hcenter=true}
L 4 0 -50 0 -30 {}
T {VDD} 0 -25 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
L 4 0 50 0 30 {}
T {VSS} 0 10 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
L 4 -100 -10 -80 -10 {}
T {A} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=A dir=inout}
L 4 80 -10 100 -10 {}
T {B} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=B dir=inout}
L 4 -100 10 -80 10 {}
T {EN} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=EN dir=in}
