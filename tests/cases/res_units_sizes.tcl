# Resistor sizes of the res_units cases

res_array {
    unit {
        w 1e-6
        l 10.4e-6
    }
    RA {units 3}
    RB {units 2}
}
