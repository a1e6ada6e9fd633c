# Grid without temperatures

grid {
    mos {tt ss}
    hbt {typ wcs}
    res {typ}
    vdd {3.0 3.6}
}

points {
    nominal {mos tt hbt typ res typ vdd 3.3 temp 27}
}

follow {
    cap res
    lvmos mos
}
