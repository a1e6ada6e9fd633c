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

# Each output loaded by its consumer, a diode-connected 10/1 um sg13_lv_pmos on the 1.2 V domain's rail, at the
# rail's low end unless the command gives another
loads {
    rail 1.08
    device {model sg13_lv_pmos w 10e-6 l 1e-6}
    ports {IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7}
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
