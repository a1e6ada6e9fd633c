# Device sizes of bias_dist
# Written by gangmargin size from design/bias_dist.spec.tcl; change the specification and run the sizer again

rset_array {
    unit {
        w 1e-6
        l 10.4e-6
    }
    RSET {units 87}
}

# MOS and MIM capacitor sizes of bias_dist, in metres, with ng the finger count
bias_dist {
    MPD {w 18.4e-6 l 10e-6 ng 4}
    MPR {w 18.4e-6 l 10e-6 ng 4}
    MPB {w 7.4e-6 l 10e-6 ng 2}
    MF {w 9.2e-6 l 2e-6 ng 2}
    ML1 {w 4.5e-6 l 5e-6 ng 1}
    ML2 {w 4.5e-6 l 5e-6 ng 1}
    MI1 {w 10.1e-6 l 4e-6 ng 3}
    MI2 {w 10.1e-6 l 4e-6 ng 3}
    MT {w 85.6e-6 l 5e-6 ng 18}
    MRC {w 66e-6 l 2e-6 ng 14}
    MR {w 85.6e-6 l 5e-6 ng 18}
    MCB {w 5.4e-6 l 10e-6 ng 2}
    MOC0 {w 132e-6 l 2e-6 ng 27}
    MO0 {w 171.3e-6 l 5e-6 ng 35}
    MOC1 {w 132e-6 l 2e-6 ng 27}
    MO1 {w 171.3e-6 l 5e-6 ng 35}
    MOC2 {w 132e-6 l 2e-6 ng 27}
    MO2 {w 171.3e-6 l 5e-6 ng 35}
    MOC3 {w 132e-6 l 2e-6 ng 27}
    MO3 {w 171.3e-6 l 5e-6 ng 35}
    MOC4 {w 132e-6 l 2e-6 ng 27}
    MO4 {w 171.3e-6 l 5e-6 ng 35}
    MOC5 {w 132e-6 l 2e-6 ng 27}
    MO5 {w 171.3e-6 l 5e-6 ng 35}
    MOC6 {w 132e-6 l 2e-6 ng 27}
    MO6 {w 171.3e-6 l 5e-6 ng 35}
    MOC7 {w 132e-6 l 2e-6 ng 27}
    MO7 {w 171.3e-6 l 5e-6 ng 35}
    MSP {w 1e-6 l 5e-6 ng 1}
    MSN {w 0.3e-6 l 20e-6 ng 1}
    MSK {w 1e-6 l 4e-6 ng 1}
    CD {w 12e-6 l 12e-6}
}

# Hand voltages of the nets of bias_dist that follow the supply, in volts from it at the sizing corner,
# from which every op deck of the cell starts
nodeset {
    PD {VDD -1.0908}
    OD {VDD -1.0910}
}
