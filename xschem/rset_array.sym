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
L 4 -30 -40 30 -40 {}
L 4 30 -40 30 40 {}
L 4 30 40 -30 40 {}
L 4 -30 40 -30 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VS dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VS} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 22 0 0 0.2 0.2 {hcenter=true}
T {@symname} 40 -25 0 0 0.25 0.25 {}
T {@name} 40 0 0 0 0.25 0.25 {}
