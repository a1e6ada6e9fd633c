bgr core supply step

* load corner and step size
.include run.sp
.include core.spice

* step the supply by dvdd at 1 us
VDD vdd 0 DC {vdd} PWL(0 {vdd} 1u {vdd} 1.01u {vdd + dvdd})
xdut vdd 0 vref bgr_core

.control
set num_threads=1

* solve the operating point without nodesets
op
echo "figure vref_op $&v(vref)"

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
