# Grid that gives one supply as 3 and as 3.0

grid {
    mos {tt ss}
    hbt {typ wcs}
    res {typ}
    vdd {3 3.6 3.0}
    temp {-40 125}
}

points {
    nominal {mos tt hbt typ res typ vdd 3.3 temp 27}
}

follow {
    cap res
    lvmos mos
}
