# Grid that lists one MOS corner twice

grid {
    mos {tt ss tt}
    hbt {typ wcs}
    res {typ}
    vdd {3.0 3.6}
    temp {-40 125}
}

points {
    nominal {mos tt hbt typ res typ vdd 3.3 temp 27}
}

follow {
    cap res
    lvmos mos
}
