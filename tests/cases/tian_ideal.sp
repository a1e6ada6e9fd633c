* Ideal loop: G1 draws gm v(x) out of y, which the probe joins back to x, so T = gm (Rx || Ry || Cy)
Rx x 0 1k
Ry y 0 1k
Cy y 0 1n
G1 y 0 x 0 10m
