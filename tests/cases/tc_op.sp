* bgr_top VREF from the operating point at the temperature of the header
* benches.test adds the consumers of design/bgr.benches.tcl after Xdut
Xdut vdd 0 vref iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 bgr_top
Vdd vdd 0 dc {vdd}

* Go straight to gmin stepping. The plain Newton iteration fails at every temperature of ss_cold anyway,
* and a run that tried it first took 10 s at 95 C, against 1 s with the stepping alone.
.option rshunt=1e13 reltol=1e-5 noopiter

.control
set num_threads=1
set numdgt=12
op
print v(vref)
.endc
.end
