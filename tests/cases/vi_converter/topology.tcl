# Voltage-to-current converter for the reader's tests

cell vi_converter

ports {
    VDD supply
    VSS ground
    VIN input
    OUT output
}

drives {
    VIN {voltage 1.0}
    OUT {voltage 2.0}
}

started {
    S {0.8 1.2}
}

devices {
    MP {role mirror model sg13_hv_pmos d D g D s VDD b VDD}
    MF {role bias model sg13_hv_nmos d D g G s S b VSS}
    RT {role resistor model rppd ends {S M}}
    RB {role resistor model rppd ends {M VSS}}
    MO {role mirror model sg13_hv_nmos d OUT g M s VSS b VSS}
}

branches {
    set {MP MF RT RB}
    out {MO}
}

loop G
