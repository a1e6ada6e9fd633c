# HBT corner outside the kit

grid {
    mos {tt ss}
    hbt {typ fast}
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
