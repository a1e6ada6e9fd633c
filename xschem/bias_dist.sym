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
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 140 -80 140 {}
L 4 -100 0 -80 0 {}
L 4 80 -140 100 -140 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
L 4 80 140 100 140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VDD dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=inout}
B 5 97.5 -142.5 102.5 -137.5 {name=IOUT0 dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=IOUT1 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=IOUT2 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=IOUT3 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=IOUT4 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=IOUT5 dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=IOUT6 dir=inout}
B 5 97.5 137.5 102.5 142.5 {name=IOUT7 dir=inout}
T {VDD} -75 -145 0 0 0.2 0.2 {}
T {VSS} -75 135 0 0 0.2 0.2 {}
T {VREF} -75 -5 0 0 0.2 0.2 {}
T {IOUT0} 75 -145 0 1 0.2 0.2 {}
T {IOUT1} 75 -105 0 1 0.2 0.2 {}
T {IOUT2} 75 -65 0 1 0.2 0.2 {}
T {IOUT3} 75 -25 0 1 0.2 0.2 {}
T {IOUT4} 75 15 0 1 0.2 0.2 {}
T {IOUT5} 75 55 0 1 0.2 0.2 {}
T {IOUT6} 75 95 0 1 0.2 0.2 {}
T {IOUT7} 75 135 0 1 0.2 0.2 {}
T {@symname} -40 -180 0 0 0.25 0.25 {}
T {@name} -40 165 0 0 0.25 0.25 {}
