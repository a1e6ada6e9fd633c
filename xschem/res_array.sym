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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 60 100 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=B dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D2 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=C3 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=B3 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=E12 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
T {B} -75 -65 0 0 0.2 0.2 {}
T {D2} -75 -25 0 0 0.2 0.2 {}
T {VREF} -75 15 0 0 0.2 0.2 {}
T {C3} -75 55 0 0 0.2 0.2 {}
T {B3} 75 -65 0 1 0.2 0.2 {}
T {E12} 75 -25 0 1 0.2 0.2 {}
T {VSS} 75 55 0 1 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.25 0.25 {}
