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
L 4 -300 -80 300 -80 {}
L 4 300 -80 300 80 {}
L 4 300 80 -300 80 {}
L 4 -300 80 -300 -80 {}
L 4 -240 -100 -240 -80 {}
L 4 0 -100 0 -80 {}
L 4 -120 -100 -120 -80 {}
L 4 240 -100 240 -80 {}
L 4 300 -20 320 -20 {}
L 4 240 80 240 100 {}
B 5 -242.5 -102.5 -237.5 -97.5 {name=D1 dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=D2 dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=E12 dir=inout}
B 5 237.5 -102.5 242.5 -97.5 {name=C3 dir=inout}
B 5 317.5 -22.5 322.5 -17.5 {name=B3 dir=inout}
B 5 237.5 97.5 242.5 102.5 {name=VSS dir=inout}
T {D1} -235 -75 0 0 0.2 0.2 {}
T {E12} -115 -75 0 0 0.2 0.2 {}
T {D2} 5 -75 0 0 0.2 0.2 {}
T {C3} 245 -75 0 0 0.2 0.2 {}
T {B3} 295 -25 0 1 0.2 0.2 {}
T {VSS} 245 60 0 0 0.2 0.2 {}
T {Q1, diode} -275 -30 0 0 0.2 0.2 {layer=13}
T {Q1 and Q2 emitters} -155 10 0 0 0.2 0.2 {layer=13}
T {Q2, diode} -35 -30 0 0 0.2 0.2 {layer=13}
T {Q3} 205 -30 0 0 0.2 0.2 {layer=13}
T {@symname} -290 85 0 0 0.25 0.25 {}
T {@name} -120 85 0 0 0.25 0.25 {}
