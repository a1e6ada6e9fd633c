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
L 4 -80 -220 80 -220 {}
L 4 80 -220 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -220 {}
L 4 -100 -180 -80 -180 {}
L 4 -100 180 -80 180 {}
L 4 80 -180 100 -180 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
L 4 80 140 100 140 {}
L 4 80 180 100 180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=VDD dir=inout}
B 5 -102.5 177.5 -97.5 182.5 {name=VSS dir=inout}
B 5 97.5 -182.5 102.5 -177.5 {name=VREF dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=IOUT0 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=IOUT1 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=IOUT2 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=IOUT3 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=IOUT4 dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=IOUT5 dir=inout}
B 5 97.5 137.5 102.5 142.5 {name=IOUT6 dir=inout}
B 5 97.5 177.5 102.5 182.5 {name=IOUT7 dir=inout}
T {VDD} -75 -185 0 0 0.2 0.2 {}
T {VSS} -75 175 0 0 0.2 0.2 {}
T {VREF} 75 -185 0 1 0.2 0.2 {}
T {IOUT0} 75 -105 0 1 0.2 0.2 {}
T {IOUT1} 75 -65 0 1 0.2 0.2 {}
T {IOUT2} 75 -25 0 1 0.2 0.2 {}
T {IOUT3} 75 15 0 1 0.2 0.2 {}
T {IOUT4} 75 55 0 1 0.2 0.2 {}
T {IOUT5} 75 95 0 1 0.2 0.2 {}
T {IOUT6} 75 135 0 1 0.2 0.2 {}
T {IOUT7} 75 175 0 1 0.2 0.2 {}
T {@symname} -40 -240 0 0 0.25 0.25 {}
T {@name} -40 225 0 0 0.25 0.25 {}
