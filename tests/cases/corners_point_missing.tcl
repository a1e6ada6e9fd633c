# Point without a temperature

grid {
    mos {tt ss}
    hbt {typ wcs}
    res {typ}
    vdd {3.0 3.6}
    temp {-40 125}
}

points {
    nominal {mos tt hbt typ res typ vdd 3.3}
}

follow {
    cap res
    lvmos mos
}
