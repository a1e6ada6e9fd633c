** hbt_array netlist with a cut line, for the generator's error path
.subckt hbt_array D1 D2 E12 C3 B3 VSS
XQ1_1 D1 D1 E12 VSS npn13G2 Nx=1
XQ2_1 D2 D2 E12
.ends
.end
