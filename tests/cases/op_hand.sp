* bgr_top operating point for the hand checks of VREF and the supply current
* benches.test adds the consumers of design/bgr.benches.tcl after Xdut
Xdut vdd 0 vref iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 bgr_top
Vdd vdd 0 dc {vdd}

.option rshunt=1e13 reltol=1e-5

.control
set num_threads=1
op

* Nodes of the bandgap equation
print v(vref)
print v(xdut.xcore.b)
print v(xdut.xcore.d2)
print v(xdut.xcore.b3)
print v(xdut.xcore.c3)
.endc
.end
