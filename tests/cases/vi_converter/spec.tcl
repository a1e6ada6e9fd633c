# Specification of the voltage-to-current converter for the reader's tests

cell vi_converter

supply {min 3.0 nominal 3.3 max 3.6}
temperature {min -40 nominal 27 max 125}
current 5e-6

margin 0.05
stack_tolerance 0.15
density_tolerance 0.05
area_shift 0.010

sizing_corner tt_typ_typ_3v3_27
width_grid 0.1e-6
finger 5e-6

branches {
    set 1
    out 1
}

devices {
    MP {ic 10 l 5e-6}
    MF {ic 5 l 2e-6}
    MO {ic 5 l 2e-6}
}

resistors {
    unit {w 1e-6 l 10.4e-6}
    RT {ratio 1}
    RB {across VIN}
}
