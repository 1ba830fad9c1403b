v {xschem version=3.4.7 file_version=1.2 * Written by tclsh bin/valdra bench. Do not edit.
}
G {}
K {type=primitive
format="@name @pinlist prs_fsm"
template="name=xfsm"}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 60 -80 60 -80 -100 {}
T {@name} 0 -125 0 0 0.25 0.25 {hcenter=true}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=CLK dir=in}
T {CLK} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=OUTP dir=in}
T {OUTP} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=OUTM dir=in}
T {OUTM} -75 -46 0 0 0.2 0.2 {}
L 4 100 -80 80 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=SAMPLE dir=out}
T {SAMPLE} 75 -86 0 1 0.2 0.2 {}
L 4 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=SCMP dir=out}
T {SCMP} 75 -66 0 1 0.2 0.2 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=SAD[6:0] dir=out}
T {SAD[6:0]} 75 -46 0 1 0.2 0.2 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=SAC[6:0] dir=out}
T {SAC[6:0]} 75 -26 0 1 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=RS[5:0] dir=out}
T {RS[5:0]} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=CLKC dir=out}
T {CLKC} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=B[7:0] dir=out}
T {B[7:0]} 75 34 0 1 0.2 0.2 {}
