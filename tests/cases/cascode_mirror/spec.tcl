# Design specification of the cascoded NMOS mirror

cell cascode_mirror

supply {min 3.0 nominal 3.3 max 3.6}
temperature {min -40 nominal 27 max 125}

# Reference current, which the topology's bench drive forces into IREF
current 10e-6

margin 0.05
stack_tolerance 0.15
density_tolerance 0.05
area_shift 0.010

sizing_corner tt_typ_typ_3v3_27
width_grid 0.1e-6
finger 5e-6

branches {
    reference 1
    output 1
}

groups {
    mirror {ic 10 l 5e-6}
    cascode {ic 10 l 5e-6}
}

devices {
    MP {ic 20 l 2e-6}
}
