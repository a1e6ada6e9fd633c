bgr core kick on PB

* load corner
.include run.sp
.include core.spice

* hold the supply
VDD vdd 0 {vdd}
xdut vdd 0 vref bgr_core

* pull PB down from 1 us to 3 us
* The source is ideal, which suits this study deck only. Naming xdut.pb joins it to PB inside the instance.
Ikick xdut.pb 0 PULSE(0 200u 1u 10n 10n 2u)

.control
set num_threads=1

* solve the operating point without nodesets
op
let m1 = @n.xdut.xm1.nsg13_hv_pmos[ids] * 1e6
let m7 = @n.xdut.xm7.nsg13_hv_pmos[ids] * 1e6
let m5 = @n.xdut.xm5.nsg13_hv_nmos[vds] - @n.xdut.xm5.nsg13_hv_nmos[vdss]
let m6 = @n.xdut.xm6.nsg13_hv_nmos[vds] - @n.xdut.xm6.nsg13_hv_nmos[vdss]
echo "figure vref_op $&v(vref)"
echo "figure pl_op $&v(xdut.pl)"
echo "figure tail_op $&v(xdut.tail)"
echo "figure m1_ua $&m1"
echo "figure m7_ua $&m7"
echo "figure m5_margin $&m5"
echo "figure m6_margin $&m6"

* run 30 us from the operating point
tran 10n 30u 0 10n

* read the start, the extremes and the last point
let last = length(time) - 1
let tend = time[last]
let vrefstart = v(vref)[0]
let vrefend = v(vref)[last]
let pcend = v(xdut.pc)[last]
let pbend = v(xdut.pb)[last]
let nbend = v(xdut.nb)[last]
let vrefpeak = vecmax(v(vref))
let vreflow = vecmin(v(vref))
echo "figure t_stop 30e-6"
echo "figure t_end $&tend"
echo "figure vref_start $&vrefstart"
echo "figure vref_peak $&vrefpeak"
echo "figure vref_low $&vreflow"
echo "figure vref_end $&vrefend"
echo "figure pc_end $&pcend"
echo "figure pb_end $&pbend"
echo "figure nb_end $&nbend"
.endc

.end
