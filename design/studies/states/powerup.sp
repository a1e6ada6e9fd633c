bgr core power-up from 0 V

* load corner and solver settings
.include run.sp
.include core.spice

* ramp the supply in 1 us
* The transient starts from the PWL value at t = 0, so every node starts at 0 V.
VDD vdd 0 DC {vdd} PWL(0 0 1u {vdd})
xdut vdd 0 vref bgr_core

.tran 10n 100u 0 50n

.control
set num_threads=1
run

* read the last point
* An aborted run keeps the points up to its stop, so the last point shows where it stopped.
let last = length(time) - 1
let tend = time[last]
let vrefend = v(vref)[last]
let pcend = v(xdut.pc)[last]
let pbend = v(xdut.pb)[last]
let nbend = v(xdut.nb)[last]
let vrefpeak = vecmax(v(vref))
echo "figure t_stop 100e-6"
echo "figure t_end $&tend"
echo "figure vref_peak $&vrefpeak"
echo "figure vref_end $&vrefend"
echo "figure pc_end $&pcend"
echo "figure pb_end $&pbend"
echo "figure nb_end $&nbend"
.endc

.end
