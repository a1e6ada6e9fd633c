# Device sizes of the bgr block
# First-cut sizes, until the equation sizer writes this file

hbt_array {
    units 1
}

# First-cut unit counts picked for the plan's budget, kept until the sizer writes this file:
# R1 about 11 kohm, R2 about 75 kohm, RC about 35 to 43 kohm, R3A about 300 kohm,
# R3B about 2 Mohm, multiplier about 1.15
res_array {
    unit {
        w 0.5e-6
        l 20.7e-6
    }
    R1 {units 1}
    R2 {units 7}
    RC {units 4}
    R3A {units 28}
    R3B {units 188}
}

# First-cut MOS and MIM capacitor sizes of bgr_core, in metres, with ng the finger count
bgr_core {
    M1 {w 10e-6 l 5e-6 ng 2}
    M2 {w 10e-6 l 5e-6 ng 2}
    M3 {w 10e-6 l 5e-6 ng 2}
    M12 {w 10e-6 l 5e-6 ng 2}
    M1C {w 10e-6 l 1e-6 ng 2}
    M2C {w 10e-6 l 1e-6 ng 2}
    M3C {w 10e-6 l 1e-6 ng 2}
    M14 {w 1e-6 l 10e-6 ng 1}
    M15 {w 5e-6 l 2e-6 ng 1}
    M13 {w 10e-6 l 2e-6 ng 2}
    M4 {w 10e-6 l 2e-6 ng 2}
    M5 {w 20e-6 l 2e-6 ng 4}
    M6 {w 20e-6 l 2e-6 ng 4}
    M7 {w 10e-6 l 5e-6 ng 2}
    M8 {w 10e-6 l 5e-6 ng 2}
    M9 {w 1e-6 l 1e-6 ng 1}
    M10 {w 2e-6 l 1e-6 ng 1}
    M11 {w 0.3e-6 l 10e-6 ng 1}
    CC {w 26e-6 l 26e-6}
}
