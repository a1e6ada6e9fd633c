# Point with a supply above 5 V

grid {
    mos {tt ss}
    hbt {typ wcs}
    res {typ}
    vdd {3.0 3.6}
    temp {-40 125}
}

points {
    nominal {mos tt hbt typ res typ vdd 5.5 temp 27}
}

follow {
    cap res
    lvmos mos
}
