v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=P dir=inout}
L 7 -80 0 -60 0 {}
T {P} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=KICK dir=inout}
L 7 -80 20 -60 20 {}
T {KICK} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
L 7 -80 40 -60 40 {}
T {VDD} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
L 7 -80 60 -60 60 {}
T {VSS} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VBN dir=inout}
L 7 -80 80 -60 80 {}
T {VBN} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VBP dir=inout}
L 7 -80 100 -60 100 {}
T {VBP} -55 94 0 0 0.2 0.2 {}
T {@symname} -55 125 0 0 0.25 0.25 {}
T {@name} -55 -35 0 0 0.25 0.25 {}
