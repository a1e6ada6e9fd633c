# Branch topology of bias_dist

cell bias_dist

# Sizes file that gangmargin size writes, whose nodeset every op deck of the cell starts from
sizes bias_dist.sizes.tcl

# Bench connections of the ports
ports {
    VDD supply
    VSS ground
    VREF input
    IOUT0 output
    IOUT1 output
    IOUT2 output
    IOUT3 output
    IOUT4 output
    IOUT5 output
    IOUT6 output
    IOUT7 output
}

# VREF at the core's value at tt, and every output held at 0.5 V, below the node of the consumer on the
# 1.08 V rail at any corner, so that the outputs are sized at the bottom of their compliance
drives {
    VREF {voltage 1.185}
    IOUT0 {voltage 0.5}
    IOUT1 {voltage 0.5}
    IOUT2 {voltage 0.5}
    IOUT3 {voltage 0.5}
    IOUT4 {voltage 0.5}
    IOUT5 {voltage 0.5}
    IOUT6 {voltage 0.5}
    IOUT7 {voltage 0.5}
}

# Window of the running distributor, whose loop holds VS at VREF
started {
    VS {1.1 1.3}
}

devices {
    MPD {role mirror model sg13_hv_pmos d PD g PD s VDD b VDD group source}
    MPR {role mirror model sg13_hv_pmos d NG g PD s VDD b VDD group source}
    MPB {role mirror model sg13_hv_pmos d VCN g PD s VDD b VDD group source}
    MF {role bias model sg13_hv_nmos d PD g OUT s VS b VSS}
    RSET {role resistor model rppd ends {VS VSS}}
    ML1 {role load model sg13_hv_pmos d OD g OD s VDD b VDD group load}
    ML2 {role load model sg13_hv_pmos d OUT g OD s VDD b VDD group load}
    MI1 {role input model sg13_hv_nmos d OD g VREF s TAIL b VSS group pair}
    MI2 {role input model sg13_hv_nmos d OUT g VS s TAIL b VSS group pair}
    MT {role tail model sg13_hv_nmos d TAIL g NG s VSS b VSS group sink}
    MRC {role cascode model sg13_hv_nmos d NG g VCN s NR b VSS}
    MR {role mirror model sg13_hv_nmos d NR g NG s VSS b VSS group sink}
    MCB {role bias model sg13_hv_nmos d VCN g VCN s VSS b VSS}
    MOC0 {role cascode model sg13_hv_nmos d IOUT0 g VCN s NO0 b VSS}
    MO0 {role mirror model sg13_hv_nmos d NO0 g NG s VSS b VSS group sink}
    MOC1 {role cascode model sg13_hv_nmos d IOUT1 g VCN s NO1 b VSS}
    MO1 {role mirror model sg13_hv_nmos d NO1 g NG s VSS b VSS group sink}
    MOC2 {role cascode model sg13_hv_nmos d IOUT2 g VCN s NO2 b VSS}
    MO2 {role mirror model sg13_hv_nmos d NO2 g NG s VSS b VSS group sink}
    MOC3 {role cascode model sg13_hv_nmos d IOUT3 g VCN s NO3 b VSS}
    MO3 {role mirror model sg13_hv_nmos d NO3 g NG s VSS b VSS group sink}
    MOC4 {role cascode model sg13_hv_nmos d IOUT4 g VCN s NO4 b VSS}
    MO4 {role mirror model sg13_hv_nmos d NO4 g NG s VSS b VSS group sink}
    MOC5 {role cascode model sg13_hv_nmos d IOUT5 g VCN s NO5 b VSS}
    MO5 {role mirror model sg13_hv_nmos d NO5 g NG s VSS b VSS group sink}
    MOC6 {role cascode model sg13_hv_nmos d IOUT6 g VCN s NO6 b VSS}
    MO6 {role mirror model sg13_hv_nmos d NO6 g NG s VSS b VSS group sink}
    MOC7 {role cascode model sg13_hv_nmos d IOUT7 g VCN s NO7 b VSS}
    MO7 {role mirror model sg13_hv_nmos d NO7 g NG s VSS b VSS group sink}
    MSP {role switch model sg13_hv_pmos d SU g PD s VDD b VDD}
    MSN {role switch model sg13_hv_nmos d SU g VREF s VSS b VSS}
    MSK {role switch model sg13_hv_pmos d NG g SU s VDD b VDD}
}

# Current paths from VDD or a held output to VSS, top first
branches {
    set {MPD MF RSET}
    amplifier_a {ML1 MI1 MT}
    amplifier_b {ML2 MI2 MT}
    reference {MPR MRC MR}
    cascode_bias {MPB MCB}
    out0 {MOC0 MO0}
    out1 {MOC1 MO1}
    out2 {MOC2 MO2}
    out3 {MOC3 MO3}
    out4 {MOC4 MO4}
    out5 {MOC5 MO5}
    out6 {MOC6 MO6}
    out7 {MOC7 MO7}
    startup_sense {MSP MSN}
    startup_kick {MSK MRC MR}
}

# RSET drawn from the sizes as a chain of rppd units
arrays {
    resistor {cell rset_array ports {VS VS VSS VSS}}
}

# Net where the loop of the amplifier and the follower breaks for the loop-gain runs
loop OUT
