# Branch topology of the cascoded NMOS mirror

cell cascode_mirror

ports {
    VDD supply
    VSS ground
    IREF input
    OUT output
}

# The bench forces the reference current into IREF
drives {
    IREF {current 10e-6}
}

started {
    OUT {1.0 3.6}
}

devices {
    M1 {role mirror model sg13_hv_nmos d NR g NR s VSS b VSS group mirror}
    M2 {role mirror model sg13_hv_nmos d NO g NR s VSS b VSS group mirror}
    MC1 {role cascode model sg13_hv_nmos d IREF g IREF s NR b VSS group cascode}
    MC2 {role cascode model sg13_hv_nmos d OUT g IREF s NO b VSS group cascode}
    MP {role load model sg13_hv_pmos d OUT g OUT s VDD b VDD}
}

branches {
    reference {MC1 M1}
    output {MP MC2 M2}
}
