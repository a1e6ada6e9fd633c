* bgr_core operating point for the hand checks of VREF and the supply current
Xdut vdd 0 vref bgr_core
Vdd vdd 0 dc {vdd}

.option rshunt=1e13 reltol=1e-5

.control
set num_threads=1
op

* Nodes of the bandgap equation
print v(vref)
print v(xdut.b)
print v(xdut.d2)
print v(xdut.b3)
print v(xdut.c3)

* Currents of the PMOS devices with their source on VDD
print @n.xdut.xm1.nsg13_hv_pmos[ids]
print @n.xdut.xm2.nsg13_hv_pmos[ids]
print @n.xdut.xm3.nsg13_hv_pmos[ids]
print @n.xdut.xm12.nsg13_hv_pmos[ids]
print @n.xdut.xm14.nsg13_hv_pmos[ids]
print @n.xdut.xm7.nsg13_hv_pmos[ids]
print @n.xdut.xm8.nsg13_hv_pmos[ids]
print @n.xdut.xm11.nsg13_hv_pmos[ids]
.endc
.end
