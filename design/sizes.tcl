# Device sizes of bgr_core
# Written by gangmargin size from design/bgr.spec.tcl; change the specification and run the sizer again

hbt_array {
    units 12
}

res_array {
    unit {
        w 1e-6
        l 10.4e-6
    }
    R1 {units 4}
    RC {units 14}
    R2 {units 33}
    R3A {units 34}
    R3B {units 228}
}

# MOS and MIM capacitor sizes of bgr_core, in metres, with ng the finger count
bgr_core {
    M1 {w 9e-6 l 5e-6 ng 2}
    M2 {w 9e-6 l 5e-6 ng 2}
    M3 {w 9e-6 l 5e-6 ng 2}
    M12 {w 9e-6 l 5e-6 ng 2}
    M1C {w 26.1e-6 l 3e-6 ng 6}
    M2C {w 26.1e-6 l 3e-6 ng 6}
    M3C {w 26.1e-6 l 3e-6 ng 6}
    M14 {w 1.4e-6 l 10e-6 ng 1}
    M15 {w 14.4e-6 l 5e-6 ng 3}
    M13 {w 28.8e-6 l 5e-6 ng 6}
    M4 {w 28.8e-6 l 5e-6 ng 6}
    M5 {w 90.7e-6 l 10e-6 ng 19}
    M6 {w 90.7e-6 l 10e-6 ng 19}
    M7 {w 9e-6 l 5e-6 ng 2}
    M8 {w 9e-6 l 5e-6 ng 2}
    M9 {w 1e-6 l 1e-6 ng 1}
    M10 {w 2e-6 l 1e-6 ng 1}
    M11 {w 0.3e-6 l 10e-6 ng 1}
    CC {w 40e-6 l 40e-6}
}

# Hand voltages of the nets of bgr_core that follow the supply, in volts from it at the sizing corner,
# from which every op deck of the cell starts
nodeset {
    PL {VDD -0.9593}
    PC {VDD -1.8475}
    N1 {VDD -0.7057}
    N2 {VDD -0.7057}
    N3 {VDD -0.7057}
    PB {VDD -1.0939}
}
