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
