# Corner set with a top-level key the reader does not know

grid {
    mos {tt ss}
    hbt {typ wcs}
    res {typ}
    vdd {3.0 3.6}
    temp {-40 125}
}

points {
    nominal {mos tt hbt typ res typ vdd 3.3 temp 27}
}

seeds {1 2 3}

follow {
    cap res
    lvmos mos
}
