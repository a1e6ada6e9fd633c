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
L 4 -280 -80 180 -80 {}
L 4 180 -80 180 80 {}
L 4 180 80 -280 80 {}
L 4 -280 80 -280 -80 {}
L 4 -120 -100 -120 -80 {}
L 4 -120 80 -120 100 {}
L 4 120 -100 120 -80 {}
L 4 120 80 120 100 {}
L 4 180 -40 200 -40 {}
L 4 180 40 200 40 {}
L 4 -240 80 -240 100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=B dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=D2 dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=VREF dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=C3 dir=inout}
B 5 197.5 37.5 202.5 42.5 {name=B3 dir=inout}
B 5 -242.5 97.5 -237.5 102.5 {name=E12 dir=inout}
B 5 197.5 -42.5 202.5 -37.5 {name=VSS dir=inout}
T {B} -115 -75 0 0 0.2 0.2 {}
T {D2} -115 60 0 0 0.2 0.2 {}
T {VREF} 125 -75 0 0 0.2 0.2 {}
T {C3} 125 60 0 0 0.2 0.2 {}
T {VSS} 175 -45 0 1 0.2 0.2 {}
T {B3} 175 35 0 1 0.2 0.2 {}
T {E12} -235 60 0 0 0.2 0.2 {}
T {R1} -115 -10 0 0 0.2 0.2 {layer=13}
T {R2} 55 -10 0 0 0.2 0.2 {layer=13}
T {RC to VSS} -270 20 0 0 0.2 0.2 {layer=13}
T {R3A C3 to B3
R3B B3 to VSS} 20 20 0 0 0.2 0.2 {layer=13}
T {@symname} -270 -110 0 0 0.25 0.25 {}
T {@name} 200 85 0 0 0.25 0.25 {}
