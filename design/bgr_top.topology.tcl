# Branch topology of bgr_top

cell bgr_top

# Bench connections of the ports
ports {
    VDD supply
    VSS ground
    VREF output
    IOUT0 output
    IOUT1 output
    IOUT2 output
    IOUT3 output
    IOUT4 output
    IOUT5 output
    IOUT6 output
    IOUT7 output
}

# Every output held at 0.5 V, below the node of the consumer on the 1.08 V rail at any corner
drives {
    IOUT0 {voltage 0.5}
    IOUT1 {voltage 0.5}
    IOUT2 {voltage 0.5}
    IOUT3 {voltage 0.5}
    IOUT4 {voltage 0.5}
    IOUT5 {voltage 0.5}
    IOUT6 {voltage 0.5}
    IOUT7 {voltage 0.5}
}

# The core and the distributor by their instances in bgr_top, each with the top net on each of its ports
parts {
    xcore {topology bgr.topology.tcl nets {VDD VDD VSS VSS VREF VREF}}
    xdist {
        topology bias_dist.topology.tcl
        nets {
            VDD VDD VSS VSS VREF VREF IOUT0 IOUT0 IOUT1 IOUT1 IOUT2 IOUT2 IOUT3 IOUT3
            IOUT4 IOUT4 IOUT5 IOUT5 IOUT6 IOUT6 IOUT7 IOUT7
        }
    }
}
