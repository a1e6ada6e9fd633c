v {xschem version=3.4.4 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VREF dir=inout}
T {VDD} -75 -45 0 0 0.2 0.2 {}
T {VSS} -75 35 0 0 0.2 0.2 {}
T {VREF} 75 -5 0 1 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.25 0.25 {}
