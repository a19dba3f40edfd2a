v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 160 80 160 {}
L 4 -80 -160 -80 160 {}
L 4 80 -160 80 160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IBIAS dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=KICK dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=OUT1 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT2 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT3 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUT4 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=OUT5 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=OUT6 dir=out}
T {VDD} 5 -157 0 0 0.2 0.2 {}
T {VSS} 5 140 0 0 0.2 0.2 {}
T {IBIAS} -75 -47 0 0 0.2 0.2 {}
T {KICK} -75 33 0 0 0.2 0.2 {}
T {OUT1} 75 -107 0 1 0.2 0.2 {}
T {OUT2} 75 -67 0 1 0.2 0.2 {}
T {OUT3} 75 -27 0 1 0.2 0.2 {}
T {OUT4} 75 13 0 1 0.2 0.2 {}
T {OUT5} 75 53 0 1 0.2 0.2 {}
T {OUT6} 75 93 0 1 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} -40 -190 0 0 0.2 0.2 {}
