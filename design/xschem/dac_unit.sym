v {xschem version=3.4.7 file_version=1.2 * Written by tclsh bin/valdra schematic from design/sizes.tcl. Do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -80 -70 80 -70 80 70 -80 70 -80 -70 {}
T {@symname} 0 95 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -115 0 0 0.25 0.25 {hcenter=true}
L 4 0 -90 0 -70 {}
T {VDD} 0 -65 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
L 4 0 90 0 70 {}
T {VSS} 0 50 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
L 4 80 -50 100 -50 {}
T {VCP} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=VCP dir=inout}
L 4 80 -30 100 -30 {}
T {VCM} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VCM dir=inout}
L 4 -100 -50 -80 -50 {}
T {INA} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INA dir=inout}
L 4 -100 -30 -80 -30 {}
T {INB} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INB dir=inout}
L 4 80 -10 100 -10 {}
T {NA} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=NA dir=inout}
L 4 80 10 100 10 {}
T {NB} 75 4 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=NB dir=inout}
L 4 80 30 100 30 {}
T {PA} 75 24 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=PA dir=inout}
L 4 80 50 100 50 {}
T {PB} 75 44 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=PB dir=inout}
L 4 -100 -10 -80 -10 {}
T {LD} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=LD dir=in}
L 4 -100 10 -80 10 {}
T {SAD} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=SAD dir=in}
L 4 -100 30 -80 30 {}
T {SAC} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=SAC dir=in}
L 4 -100 50 -80 50 {}
T {RS} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=RS dir=in}
