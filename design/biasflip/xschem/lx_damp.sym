v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=LX dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=VP dir=inout}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
T {LX} -55 -6 0 0 0.2 0.2 {}
T {VP} 55 -26 0 1 0.2 0.2 {}
