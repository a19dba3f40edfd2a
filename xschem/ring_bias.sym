v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IBIAS dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=SENSE dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=VB dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=VB1 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=NB dir=out}
B 5 97.5 37.5 102.5 42.5 {name=PB dir=out}
B 5 97.5 77.5 102.5 82.5 {name=VINT dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {IBIAS} -75 -47 0 0 0.2 0.2 {}
T {SENSE} -75 33 0 0 0.2 0.2 {}
T {VB} 75 -87 0 1 0.2 0.2 {}
T {VB1} 75 -47 0 1 0.2 0.2 {}
T {NB} 75 -7 0 1 0.2 0.2 {}
T {PB} 75 33 0 1 0.2 0.2 {}
T {VINT} 75 73 0 1 0.2 0.2 {}
T {VDD} 5 -117 0 0 0.2 0.2 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} -40 -150 0 0 0.2 0.2 {}
