# Point that takes the name of a grid corner

grid {
    mos {tt ss}
    hbt {typ wcs}
    res {typ}
    vdd {3.0 3.6}
    temp {-40 125}
}

points {
    ss_wcs_typ_3v0_m40 {mos tt hbt typ res typ vdd 3.3 temp 27}
}

follow {
    cap res
    lvmos mos
}
