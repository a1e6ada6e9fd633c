# Tool corner set of the bgr block

# Full grid of process, passive, supply and temperature corners
grid {
    mos {tt ss ff sf fs}
    hbt {typ bcs wcs}
    res {typ bcs wcs}
    vdd {3.0 3.6}
    temp {-40 27 125}
}

# Nominal point outside the grid
points {
    tt_typ_typ_3v3_27 {mos tt hbt typ res typ vdd 3.3 temp 27}
}

# The MIM capacitor follows the resistor corner, and the thin-oxide MOS the thick-oxide one
follow {
    cap res
    lvmos mos
}
