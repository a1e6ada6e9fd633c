# Device with a model the tool does not know

cell pair

ports {
    VDD supply
    VSS ground
    OUT output
}

started {
    OUT {0.5 2.5}
}

devices {
    M1 {role load model sg13_hv_pmos d OUT g OUT s VDD b VDD group load}
    M2 {role tail model sg13_hv_nmos d OUT g BIAS s VSS b VSS}
    R1 {role resistor model rpoly ends {VDD BIAS}}
    Q1 {role hbt model npn13G2 c BIAS b BIAS e VSS}
}

branches {
    out {M1 M2}
    bias {R1 Q1}
}
