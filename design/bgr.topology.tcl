# Branch topology of bgr_core

cell bgr_core

# Sizes file that gangmargin size writes, whose nodeset every op deck of the cell starts from
sizes sizes.tcl

# Bench connections of the ports
ports {
    VDD supply
    VSS ground
    VREF output
}

# Window of the started core, checked at every corner
started {
    VREF {1.0 1.4}
}

devices {
    M1 {role mirror model sg13_hv_pmos d N1 g PB s VDD b VDD group mirror}
    M2 {role mirror model sg13_hv_pmos d N2 g PB s VDD b VDD group mirror}
    M3 {role mirror model sg13_hv_pmos d N3 g PB s VDD b VDD group mirror}
    M12 {role mirror model sg13_hv_pmos d NB g PB s VDD b VDD group mirror}
    M1C {role cascode model sg13_hv_pmos d A g PC s N1 b VDD group cascode}
    M2C {role cascode model sg13_hv_pmos d B g PC s N2 b VDD group cascode}
    M3C {role cascode model sg13_hv_pmos d VREF g PC s N3 b VDD group cascode}
    M14 {role bias model sg13_hv_pmos d PC g PC s VDD b VDD}
    M15 {role bias model sg13_hv_nmos d PC g NB s VSS b VSS}
    M13 {role tail model sg13_hv_nmos d NB g NB s VSS b VSS group tail}
    M4 {role tail model sg13_hv_nmos d TAIL g NB s VSS b VSS group tail}
    M5 {role input model sg13_hv_nmos d PB g A s TAIL b VSS group pair}
    M6 {role input model sg13_hv_nmos d PL g B s TAIL b VSS group pair}
    M7 {role load model sg13_hv_pmos d PL g PL s VDD b VDD group load}
    M8 {role load model sg13_hv_pmos d PB g PL s VDD b VDD group load}
    M9 {role switch model sg13_hv_nmos d PB g SU s VSS b VSS}
    M10 {role switch model sg13_hv_nmos d SU g VREF s VSS b VSS}
    M11 {role switch model sg13_hv_pmos d SU g VREF s VDD b VDD}
    Q1 {role hbt model npn13G2 c A b A e E12 group pair_hbt}
    Q2 {role hbt model npn13G2 c D2 b D2 e E12 group pair_hbt}
    Q3 {role hbt model npn13G2 c C3 b B3 e VSS}
    R1 {role resistor model rppd ends {B D2}}
    R2 {role resistor model rppd ends {VREF C3}}
    RC {role resistor model rppd ends {E12 VSS}}
    R3A {role resistor model rppd ends {C3 B3}}
    R3B {role resistor model rppd ends {B3 VSS}}
}

# Current paths from VDD to VSS, top first
branches {
    a {M1 M1C Q1 RC}
    b {M2 M2C R1 Q2 RC}
    output {M3 M3C R2 Q3}
    multiplier {M3 M3C R2 R3A R3B}
    tail_bias {M12 M13}
    amplifier_a {M8 M5 M4}
    amplifier_b {M7 M6 M4}
    cascode_bias {M14 M15}
    startup_sense {M11 M10}
    startup_kick {M8 M9}
}

# Cells of the core drawn from the sizes, with the core net on each of their ports
arrays {
    hbt {cell hbt_array dummy QD ports {D1 A D2 D2 E12 E12 C3 C3 B3 B3 VSS VSS}}
    resistor {cell res_array ports {B B D2 D2 VREF VREF C3 C3 B3 B3 E12 E12 VSS VSS}}
}

# Parts of the bandgap: the HBT pair with the larger second, the PTAT resistor, the common lift, the
# resistor that carries I R2 into the output, and the divider of the VBE multiplier
bandgap {
    pair {Q1 Q2}
    ptat R1
    lift RC
    output R2
    multiplier {R3A R3B}
}

# Net where the loop breaks for the loop-gain runs
loop PB
