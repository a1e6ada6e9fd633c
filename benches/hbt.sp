* hbt_array bench: PTAT voltage of the 1:8 pair and VBE of Q3
.param ibranch=5u

Xdut d1 d2 0 c3 c3 0 hbt_array

* Branch currents from the supply into the diodes
Vdd vdd 0 dc {vdd}
Ia vdd d1 dc {ibranch}
Ib vdd d2 dc {ibranch}
I3 vdd c3 dc {ibranch}

* Thermal voltage times ln 8 at the run temperature
Bideal ideal 0 V = 8.617333e-5 * (temper + 273.15) * ln(8)

.control
set num_threads=1
op
let dvbe = v(d1) - v(d2)
let ratio = dvbe / v(ideal)
let dvbe_mv = dvbe * 1000
let vbe3_mv = v(c3) * 1000
echo "dvbe_mv = $&dvbe_mv"
echo "ptat_ratio = $&ratio"
echo "vbe3_mv = $&vbe3_mv"
.endc
.end
