# Sizes file without the bgr_core section

hbt_array {
    units 1
}

res_array {
    unit {w 0.5e-6 l 20.7e-6}
    R1 {units 1}
    R2 {units 7}
    RC {units 4}
    R3A {units 28}
    R3B {units 188}
}
