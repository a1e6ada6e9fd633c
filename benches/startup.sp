* bgr_core start-up: VDD ramps from 0 V in tramp, and VREF must settle within 1 % of its .op value
* Written by gangmargin cace from design/bgr.benches.tcl, with the CACE testbench cace/templates/startup.sch
Xdut vdd 0 vref bgr_core

* DC value for the .op, ramp for the transient, which starts from the PWL value at t = 0
Vdd vdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})

.option rshunt=1e13 reltol=1e-5

* Run 100 us past the ramp, twice the specification's time. The step is held to 10 ns on a fast ramp,
* because a 50 ns step stopped with "Timestep too small" in the power-up study, and grows to 1 us on a slow one.
.csparam tramp={tramp}
.csparam tstop={tramp + 100u}
.csparam tmax={min(10n + tramp / 1000, 1u)}

.control
set num_threads=1

* Final value from the .op of the same deck, with the ramp and stop time for the reader
op
let vref_op = v(vref)
echo "$&vref_op $&tramp $&tstop" > op.txt

* Power up from 0 V
tran $&tmax $&tstop 0 $&tmax
wrdata startup.txt v(vref)
.endc
.end
